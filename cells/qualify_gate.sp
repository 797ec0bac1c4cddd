.subckt qualify_gate a ready y vddp vss
* AND of an access request with READY, ahead of its flop or latch

* NAND2
xp1 yb a vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp2 yb ready vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* series pair at twice the unit width
xn1 yb a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.176 pd=2.26 ps=1.26
xn2 mid ready vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.176 as=0.244 pd=1.26 ps=2.26

* INVERTER
* drives one flop or latch input
xp3 y yb vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn3 y yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends qualify_gate

.subckt precharge_sense rbl pre_n sle sleb guard rd vddp vss

* PRECHARGE
xpre rbl pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, refills 25 fF in about 1 ns at slow, within the 4 ns of precharge

* SENSE INVERTER
* The kit's thresholds hold the trip near half supply at slow whatever the ratio, so the
* skew is bought only with PMOS width; a long or stacked NMOS would add its gate to rbl.
xsensep so rbl vddp vddp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3.6 times the NMOS, raises the trip
xsensen so rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, only resets so during precharge

* OUTPUT LATCH
* sle rises only once the replica column has resolved, so the latch never passes the
* precharged state and RD moves only when the data does.
xpassn so sle latch vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, passes the falling so into one gate pair
xpassp so sleb latch vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, passes the rising so, the read 1 path, into one gate pair
xholdp1 holdp rdb vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26 $ minimum, feedback only
xholdp2 latch sle holdp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0 pd=1.42 ps=0 $ off while the latch is transparent
xholdn2 latch sleb holdn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26 $ off while the latch is transparent
xholdn1 holdn rdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ minimum, feedback only

* GUARD GATE
* The gate closes the latch loop too. While GUARD is low rdb is high and the feedback
* holds the latch at 0, so RD reads 0 from a release until the first read.
xnandpa rdb latch vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches the series NMOS pair
xnandpg rdb guard vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches the series NMOS pair
xnandna rdb latch guardfoot vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.265 pd=3.1 ps=0.42 $ read 1 edge, latch on the output side
xnandng guardfoot guard vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0 as=0.365 pd=0 ps=3.1 $ guard is static during a read

* RD DRIVER
xrdp rd rdb vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ raises 10 fF and the clamp drain in about 0.3 ns at slow, within the read access budget
xrdn rd rdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the PMOS
.ends

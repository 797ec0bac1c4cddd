.subckt input_flop d ck ckb q qb vddp vss
* master-slave flop, capturing at the rise of ck

* MASTER INPUT
* A clocked inverter, so the pin lands on gates alone. A pin on a transmission gate
* would forward-bias its PMOS junction into the well of a collapsed VDDP.
xp1d mp d vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.088 as=0.122 pd=0.42 ps=1.42 $ minimum, the master has the low phase to settle
xp1c m ck mp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0 pd=1.42 ps=0 $ minimum, clock device inside the pair
xn1c m ckb mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=0.42 $ minimum, clock device inside the pair
xn1d mn d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ minimum, the pin on the rail side

* MASTER
xp2 mb m vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit
xn2 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
xp3 mf mb vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, feedback only
xn3 mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, feedback only
xp4 m ckb mf vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, feedback only
xn4 m ck mf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, feedback only

* SLAVE
* The master input inverts, so s follows d. The slave's own inverters drive the outputs,
* qb from the forward inverter and q from the feedback inverter.
xp5 s ckb mb vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the feedback is off while it drives
xn5 s ck mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xp6 qb s vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit, a write-driver gate pair, or two predecode gate inputs and up to 15 fF of wire
xn6 qb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
xp7 q qb vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit, as qb
xn7 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
xp8 s ck q vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, feedback only
xn8 s ckb q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, feedback only
.ends input_flop

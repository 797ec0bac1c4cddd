.subckt input_latch d g gb q qb vddp vss
* transparent while g is high

* INPUT STAGE
* A clocked inverter, so the pin lands on gates alone. A pin on a transmission gate
* would forward-bias its PMOS junction into the well of a collapsed VDDP.
xp1d xp d vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.176 as=0.244 pd=0.42 ps=2.26 $ unit in a series pair, so the literals settle as fast as before
xp1c x gb xp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0 pd=2.26 ps=0 $ series pair, clock device inside
xn1c x g xn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=0.42 $ minimum, clock device inside the pair
xn1d xn d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ minimum, the pin on the rail side

* STORAGE LOOP
xp2 xb x vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit
xn2 xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
xp3 fb xb vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, feedback only
xn3 fb xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, feedback only
xp4 x g fb vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, feedback only
xn4 x gb fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, feedback only

* LITERAL BUFFERS
* The input stage inverts, so q is taken from x.
xp5 q x vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two predecode pull-downs and the drawn 7 to 9 fF of literal, about 14 fF
xn5 q x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half the PMOS
xp6 qb xb vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as q
xn6 qb xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as q
.ends input_latch

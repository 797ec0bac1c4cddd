.subckt aon_buffer a y vddao vss
* Every PMOS here is 0.25 um long. At ff and 85 C the 0.15 um pfet leaks about 44 nA/um
* and the 0.25 um one about 0.3 pA/um, and these buffers stay powered through sleep.

* INPUT STAGE
* small, so a kit cell output drives it
xp1 ab a vddao vddao sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 ab a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT STAGE
* fanout about 4 into up to 50 fF of clamp or gating gates and wire
xp2 y ab vddao vddao sky130_fd_pr__pfet_01v8 w=4.0 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 y ab vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
.ends aon_buffer

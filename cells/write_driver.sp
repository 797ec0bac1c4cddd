.subckt write_driver d db wde wbl wblb vddp vss

* CROSS-COUPLED PULL-UP
xpbl wbl wblb vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, so the pull-down stack overpowers it
xpblb wblb wbl vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, so the pull-down stack overpowers it

* PULL-DOWN STACKS
xnbl wbl db footbl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=2.42 $ stack of two about three times the pull-up
xnblen footbl wde vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0 as=0.29 pd=0 ps=2.58 $ same as its data device
xnblb wblb d footblb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=2.42 $ stack of two about three times the pull-up
xnblben footblb wde vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0 as=0.29 pd=0 ps=2.58 $ same as its data device
.ends

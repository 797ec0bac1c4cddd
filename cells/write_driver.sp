.subckt write_driver d db wde wbl wblb vddp vss

* CROSS-COUPLED PULL-UP
* Each pull-up is cut by its own line's data, so the pull-down never fights it and the
* pair drives only the line that stays high.
xpbl wbl wblb pbl vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=0.42 $ series pair at minimum, the write phase leaves the rising line time, and each line's own junction and the other side's gate are its load
xpbld pbl db vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ off while d is 0
xpblb wblb wbl pblb vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=0.42 $ as for wbl
xpblbd pblb d vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ off while d is 1

* PULL-DOWN
* Only one side conducts at a time, so both data devices share one enable device and
* wde sees a single gate in each column.
xnbl wbl db foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=2.42 $ stack of two, with no pull-up to fight
xnblb wblb d foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=2.42 $ as for wbl
xnen foot wde vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as a data device
.ends

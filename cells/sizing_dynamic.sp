.subckt sizing_dynamic a b ph pre_n y vddp vss

* PRECHARGE AND KEEPER
xpre y pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ five nanoseconds to precharge, so minimum width
xkeep y hold vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, a few percent of one pull-down branch
xhn hold y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum keeper feedback
xhp hold y vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum keeper feedback

* MISMATCH PULL-DOWN
xna y a foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.176 pd=2.26 ps=0.42 $ two in series with the foot, twice the unit NMOS
xnb y b foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0 pd=2.26 ps=0 $ parallel branch, shares the foot diffusion
xfoot foot ph vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0 as=0.244 pd=0 ps=2.26 $ matches one data device
.ends sizing_dynamic

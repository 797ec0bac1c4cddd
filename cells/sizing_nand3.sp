.subckt sizing_nand3 a b c y vddp vss

* PULL-DOWN STACK
xnc y c mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.265 pd=3.10 ps=0.42 $ three in series, three times the unit NMOS
xnb mid2 b mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0 as=0.265 pd=0 ps=0.42 $ three in series
xna mid1 a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0 as=0.365 pd=0 ps=3.10 $ three in series

* PULL-UP
xpa y a vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit PMOS, one on is enough
xpb y b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit PMOS
xpc y c vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit PMOS
.ends sizing_nand3

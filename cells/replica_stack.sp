.subckt replica_stack rwl rbl vddao vss
xra rbl rwl mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26 $ the bitcell's read access device
xrd mid vddao vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ data gate tied to the cell rail, as a stored 1 drives it
.ends replica_stack

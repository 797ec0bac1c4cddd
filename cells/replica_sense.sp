.subckt replica_sense rbl pre_n done vddp vss

* PRECHARGE
xpre rbl pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in precharge_sense

* SENSE INVERTER
xsensep done rbl vddp vddp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as in precharge_sense, the same trip
xsensen done rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in precharge_sense
.ends replica_sense

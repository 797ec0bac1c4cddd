.subckt replica_sense rbl pre_n done vddp vss

* PRECHARGE
xpre rbl pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as in precharge_sense

* SENSE INVERTER
xsensep done rbl vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in precharge_sense, the same trip
xsensen done rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in precharge_sense
.ends replica_sense

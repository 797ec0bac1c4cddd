.subckt replica_column rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_n done vddp vss

* REPLICA CELLS
* One read stack a row, as in the bitcell, with its data gate tied on, so the replica
* bitline falls on every read through the very wordline that the read raises.
xra0 rbl rwl0 mid0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26 $ the bitcell's read access device
xrd0 mid0 vddp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ data gate tied on, shares its drain with the access device
xra1 rbl rwl1 mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26 $ as row 0
xrd1 mid1 vddp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ as row 0
xra2 rbl rwl2 mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26 $ as row 0
xrd2 mid2 vddp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ as row 0
xra3 rbl rwl3 mid3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26 $ as row 0
xrd3 mid3 vddp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ as row 0
xra4 rbl rwl4 mid4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26 $ as row 0
xrd4 mid4 vddp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ as row 0
xra5 rbl rwl5 mid5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26 $ as row 0
xrd5 mid5 vddp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ as row 0
xra6 rbl rwl6 mid6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26 $ as row 0
xrd6 mid6 vddp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ as row 0
xra7 rbl rwl7 mid7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26 $ as row 0
xrd7 mid7 vddp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ as row 0
xra8 rbl rwl8 mid8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26 $ as row 0
xrd8 mid8 vddp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ as row 0
xra9 rbl rwl9 mid9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26 $ as row 0
xrd9 mid9 vddp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ as row 0
xra10 rbl rwl10 mid10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26 $ as row 0
xrd10 mid10 vddp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ as row 0
xra11 rbl rwl11 mid11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26 $ as row 0
xrd11 mid11 vddp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ as row 0
xra12 rbl rwl12 mid12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26 $ as row 0
xrd12 mid12 vddp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ as row 0
xra13 rbl rwl13 mid13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26 $ as row 0
xrd13 mid13 vddp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ as row 0
xra14 rbl rwl14 mid14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26 $ as row 0
xrd14 mid14 vddp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ as row 0
xra15 rbl rwl15 mid15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26 $ as row 0
xrd15 mid15 vddp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ as row 0
cw_rbl rbl vss 5f $ the wire estimate of a data bitline

* PRECHARGE
xpre rbl pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as in precharge_sense

* SENSE INVERTER
xsensep done rbl vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as in precharge_sense, the same trip
xsensen done rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in precharge_sense
.ends replica_column

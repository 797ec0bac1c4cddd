Read bitline block, selected read wordline to the slowest column's sense output, on the extracted array

* SUPPLIES AND SOURCES
vsupply vddp 0 {vdd}
varray vddao 0 {vddao}
* The precharge ends at 1 ns and the row enable rises at 1.5 ns, through inverters as the periphery drives them.
vprecharge precharge_source 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rprecharge precharge_source precharge_in 1k
venable enable_source 0 pwl(0 0 1.5n 0 1.6n {vdd})
renable enable_source enable_in 1k
vselect select_source 0 {vdd}
rselect select_source select 1k
vdeselect deselect_source 0 0
rdeselect deselect_source deselect 1k
vclamp clamp_source 0 0
rclamp clamp_source clamp 1k
vlatch latch_source 0 {vdd}
rlatch latch_source sle 1k
vlatch_b latch_b_source 0 0
rlatch_b latch_b_source sleb 1k
vguard guard_source 0 {vdd}
rguard guard_source guard 1k

.include cells/rdecoder.sp
.include cells/precharge_sense.sp
.include cells/replica_sense.sp

.subckt bench_inverter a y vddp vss n=0.42 p=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={n} l=0.15 ad={n*0.29} as={n*0.29} pd={2*(n+0.29)} ps={2*(n+0.29)}
xp y a vddp vddp sky130_fd_pr__pfet_01v8 w={p} l=0.15 ad={p*0.29} as={p*0.29} pd={2*(p+0.29)} ps={2*(p+0.29)}
.ends bench_inverter

* PRECHARGE AND ROW ENABLE DRIVERS
xprecharge precharge_in pre_n vddp 0 bench_inverter n=1.0 p=2.0 $ 17 precharge gates of 0.84 um
xenable_b enable_in enable_b vddp 0 bench_inverter n=1.0 p=2.0
xenable enable_b wlen vddp 0 bench_inverter n=5.53 p=11.07 $ the drawn wlen_driver

* READ ROWS
* Row 15 is read. The other rows see one predecode line low, as the decoder leaves them, and every row has its clamp.
xrow0 deselect select wlen rwl0 vddp 0 row_driver
xrow1 deselect select wlen rwl1 vddp 0 row_driver
xrow2 deselect select wlen rwl2 vddp 0 row_driver
xrow3 deselect select wlen rwl3 vddp 0 row_driver
xrow4 deselect select wlen rwl4 vddp 0 row_driver
xrow5 deselect select wlen rwl5 vddp 0 row_driver
xrow6 deselect select wlen rwl6 vddp 0 row_driver
xrow7 deselect select wlen rwl7 vddp 0 row_driver
xrow8 deselect select wlen rwl8 vddp 0 row_driver
xrow9 deselect select wlen rwl9 vddp 0 row_driver
xrow10 deselect select wlen rwl10 vddp 0 row_driver
xrow11 deselect select wlen rwl11 vddp 0 row_driver
xrow12 deselect select wlen rwl12 vddp 0 row_driver
xrow13 deselect select wlen rwl13 vddp 0 row_driver
xrow14 deselect select wlen rwl14 vddp 0 row_driver
xrow15 select select wlen rwl15 vddp 0 row_driver
xclamp0 rwl0 clamp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp1 rwl1 clamp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp2 rwl2 clamp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp3 rwl3 clamp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp4 rwl4 clamp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp5 rwl5 clamp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp6 rwl6 clamp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp7 rwl7 clamp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp8 rwl8 clamp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp9 rwl9 clamp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp10 rwl10 clamp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp11 rwl11 clamp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp12 rwl12 clamp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp13 rwl13 clamp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp14 rwl14 clamp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp15 rwl15 clamp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ARRAY
xarray wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rbl_replica vddao 0 array
* Write wordlines held low by their drivers, write bitlines high as the write drivers leave them.
rwwl0 wwl0 0 1k
rwwl1 wwl1 0 1k
rwwl2 wwl2 0 1k
rwwl3 wwl3 0 1k
rwwl4 wwl4 0 1k
rwwl5 wwl5 0 1k
rwwl6 wwl6 0 1k
rwwl7 wwl7 0 1k
rwwl8 wwl8 0 1k
rwwl9 wwl9 0 1k
rwwl10 wwl10 0 1k
rwwl11 wwl11 0 1k
rwwl12 wwl12 0 1k
rwwl13 wwl13 0 1k
rwwl14 wwl14 0 1k
rwwl15 wwl15 0 1k
rwbl0 wbl0 vddp 1k
rwblb0 wblb0 vddp 1k
rwbl1 wbl1 vddp 1k
rwblb1 wblb1 vddp 1k
rwbl2 wbl2 vddp 1k
rwblb2 wblb2 vddp 1k
rwbl3 wbl3 vddp 1k
rwblb3 wblb3 vddp 1k
rwbl4 wbl4 vddp 1k
rwblb4 wblb4 vddp 1k
rwbl5 wbl5 vddp 1k
rwblb5 wblb5 vddp 1k
rwbl6 wbl6 vddp 1k
rwblb6 wblb6 vddp 1k
rwbl7 wbl7 vddp 1k
rwblb7 wblb7 vddp 1k
rwbl8 wbl8 vddp 1k
rwblb8 wblb8 vddp 1k
rwbl9 wbl9 vddp 1k
rwblb9 wblb9 vddp 1k
rwbl10 wbl10 vddp 1k
rwblb10 wblb10 vddp 1k
rwbl11 wbl11 vddp 1k
rwblb11 wblb11 vddp 1k
rwbl12 wbl12 vddp 1k
rwblb12 wblb12 vddp 1k
rwbl13 wbl13 vddp 1k
rwblb13 wblb13 vddp 1k
rwbl14 wbl14 vddp 1k
rwblb14 wblb14 vddp 1k
rwbl15 wbl15 vddp 1k
rwblb15 wblb15 vddp 1k

* COLUMNS
* Each RD carries the 10 fF that its driver is sized for.
xsense0 rbl0 pre_n sle sleb guard rd0 vddp 0 precharge_sense
cload0 rd0 0 10f
xsense1 rbl1 pre_n sle sleb guard rd1 vddp 0 precharge_sense
cload1 rd1 0 10f
xsense2 rbl2 pre_n sle sleb guard rd2 vddp 0 precharge_sense
cload2 rd2 0 10f
xsense3 rbl3 pre_n sle sleb guard rd3 vddp 0 precharge_sense
cload3 rd3 0 10f
xsense4 rbl4 pre_n sle sleb guard rd4 vddp 0 precharge_sense
cload4 rd4 0 10f
xsense5 rbl5 pre_n sle sleb guard rd5 vddp 0 precharge_sense
cload5 rd5 0 10f
xsense6 rbl6 pre_n sle sleb guard rd6 vddp 0 precharge_sense
cload6 rd6 0 10f
xsense7 rbl7 pre_n sle sleb guard rd7 vddp 0 precharge_sense
cload7 rd7 0 10f
xsense8 rbl8 pre_n sle sleb guard rd8 vddp 0 precharge_sense
cload8 rd8 0 10f
xsense9 rbl9 pre_n sle sleb guard rd9 vddp 0 precharge_sense
cload9 rd9 0 10f
xsense10 rbl10 pre_n sle sleb guard rd10 vddp 0 precharge_sense
cload10 rd10 0 10f
xsense11 rbl11 pre_n sle sleb guard rd11 vddp 0 precharge_sense
cload11 rd11 0 10f
xsense12 rbl12 pre_n sle sleb guard rd12 vddp 0 precharge_sense
cload12 rd12 0 10f
xsense13 rbl13 pre_n sle sleb guard rd13 vddp 0 precharge_sense
cload13 rd13 0 10f
xsense14 rbl14 pre_n sle sleb guard rd14 vddp 0 precharge_sense
cload14 rd14 0 10f
xsense15 rbl15 pre_n sle sleb guard rd15 vddp 0 precharge_sense
cload15 rd15 0 10f
xreplica rbl_replica pre_n done vddp 0 replica_sense

* CELL STATES
* Row 15 holds a 1 in every column and every other row a 0.
.ic v(xarray.xcell_0_0_q)=0 v(xarray.xcell_0_0_qb)={vddao}
.ic v(xarray.xcell_0_1_q)=0 v(xarray.xcell_0_1_qb)={vddao}
.ic v(xarray.xcell_0_2_q)=0 v(xarray.xcell_0_2_qb)={vddao}
.ic v(xarray.xcell_0_3_q)=0 v(xarray.xcell_0_3_qb)={vddao}
.ic v(xarray.xcell_0_4_q)=0 v(xarray.xcell_0_4_qb)={vddao}
.ic v(xarray.xcell_0_5_q)=0 v(xarray.xcell_0_5_qb)={vddao}
.ic v(xarray.xcell_0_6_q)=0 v(xarray.xcell_0_6_qb)={vddao}
.ic v(xarray.xcell_0_7_q)=0 v(xarray.xcell_0_7_qb)={vddao}
.ic v(xarray.xcell_0_8_q)=0 v(xarray.xcell_0_8_qb)={vddao}
.ic v(xarray.xcell_0_9_q)=0 v(xarray.xcell_0_9_qb)={vddao}
.ic v(xarray.xcell_0_10_q)=0 v(xarray.xcell_0_10_qb)={vddao}
.ic v(xarray.xcell_0_11_q)=0 v(xarray.xcell_0_11_qb)={vddao}
.ic v(xarray.xcell_0_12_q)=0 v(xarray.xcell_0_12_qb)={vddao}
.ic v(xarray.xcell_0_13_q)=0 v(xarray.xcell_0_13_qb)={vddao}
.ic v(xarray.xcell_0_14_q)=0 v(xarray.xcell_0_14_qb)={vddao}
.ic v(xarray.xcell_0_15_q)=0 v(xarray.xcell_0_15_qb)={vddao}
.ic v(xarray.xcell_1_0_q)=0 v(xarray.xcell_1_0_qb)={vddao}
.ic v(xarray.xcell_1_1_q)=0 v(xarray.xcell_1_1_qb)={vddao}
.ic v(xarray.xcell_1_2_q)=0 v(xarray.xcell_1_2_qb)={vddao}
.ic v(xarray.xcell_1_3_q)=0 v(xarray.xcell_1_3_qb)={vddao}
.ic v(xarray.xcell_1_4_q)=0 v(xarray.xcell_1_4_qb)={vddao}
.ic v(xarray.xcell_1_5_q)=0 v(xarray.xcell_1_5_qb)={vddao}
.ic v(xarray.xcell_1_6_q)=0 v(xarray.xcell_1_6_qb)={vddao}
.ic v(xarray.xcell_1_7_q)=0 v(xarray.xcell_1_7_qb)={vddao}
.ic v(xarray.xcell_1_8_q)=0 v(xarray.xcell_1_8_qb)={vddao}
.ic v(xarray.xcell_1_9_q)=0 v(xarray.xcell_1_9_qb)={vddao}
.ic v(xarray.xcell_1_10_q)=0 v(xarray.xcell_1_10_qb)={vddao}
.ic v(xarray.xcell_1_11_q)=0 v(xarray.xcell_1_11_qb)={vddao}
.ic v(xarray.xcell_1_12_q)=0 v(xarray.xcell_1_12_qb)={vddao}
.ic v(xarray.xcell_1_13_q)=0 v(xarray.xcell_1_13_qb)={vddao}
.ic v(xarray.xcell_1_14_q)=0 v(xarray.xcell_1_14_qb)={vddao}
.ic v(xarray.xcell_1_15_q)=0 v(xarray.xcell_1_15_qb)={vddao}
.ic v(xarray.xcell_2_0_q)=0 v(xarray.xcell_2_0_qb)={vddao}
.ic v(xarray.xcell_2_1_q)=0 v(xarray.xcell_2_1_qb)={vddao}
.ic v(xarray.xcell_2_2_q)=0 v(xarray.xcell_2_2_qb)={vddao}
.ic v(xarray.xcell_2_3_q)=0 v(xarray.xcell_2_3_qb)={vddao}
.ic v(xarray.xcell_2_4_q)=0 v(xarray.xcell_2_4_qb)={vddao}
.ic v(xarray.xcell_2_5_q)=0 v(xarray.xcell_2_5_qb)={vddao}
.ic v(xarray.xcell_2_6_q)=0 v(xarray.xcell_2_6_qb)={vddao}
.ic v(xarray.xcell_2_7_q)=0 v(xarray.xcell_2_7_qb)={vddao}
.ic v(xarray.xcell_2_8_q)=0 v(xarray.xcell_2_8_qb)={vddao}
.ic v(xarray.xcell_2_9_q)=0 v(xarray.xcell_2_9_qb)={vddao}
.ic v(xarray.xcell_2_10_q)=0 v(xarray.xcell_2_10_qb)={vddao}
.ic v(xarray.xcell_2_11_q)=0 v(xarray.xcell_2_11_qb)={vddao}
.ic v(xarray.xcell_2_12_q)=0 v(xarray.xcell_2_12_qb)={vddao}
.ic v(xarray.xcell_2_13_q)=0 v(xarray.xcell_2_13_qb)={vddao}
.ic v(xarray.xcell_2_14_q)=0 v(xarray.xcell_2_14_qb)={vddao}
.ic v(xarray.xcell_2_15_q)=0 v(xarray.xcell_2_15_qb)={vddao}
.ic v(xarray.xcell_3_0_q)=0 v(xarray.xcell_3_0_qb)={vddao}
.ic v(xarray.xcell_3_1_q)=0 v(xarray.xcell_3_1_qb)={vddao}
.ic v(xarray.xcell_3_2_q)=0 v(xarray.xcell_3_2_qb)={vddao}
.ic v(xarray.xcell_3_3_q)=0 v(xarray.xcell_3_3_qb)={vddao}
.ic v(xarray.xcell_3_4_q)=0 v(xarray.xcell_3_4_qb)={vddao}
.ic v(xarray.xcell_3_5_q)=0 v(xarray.xcell_3_5_qb)={vddao}
.ic v(xarray.xcell_3_6_q)=0 v(xarray.xcell_3_6_qb)={vddao}
.ic v(xarray.xcell_3_7_q)=0 v(xarray.xcell_3_7_qb)={vddao}
.ic v(xarray.xcell_3_8_q)=0 v(xarray.xcell_3_8_qb)={vddao}
.ic v(xarray.xcell_3_9_q)=0 v(xarray.xcell_3_9_qb)={vddao}
.ic v(xarray.xcell_3_10_q)=0 v(xarray.xcell_3_10_qb)={vddao}
.ic v(xarray.xcell_3_11_q)=0 v(xarray.xcell_3_11_qb)={vddao}
.ic v(xarray.xcell_3_12_q)=0 v(xarray.xcell_3_12_qb)={vddao}
.ic v(xarray.xcell_3_13_q)=0 v(xarray.xcell_3_13_qb)={vddao}
.ic v(xarray.xcell_3_14_q)=0 v(xarray.xcell_3_14_qb)={vddao}
.ic v(xarray.xcell_3_15_q)=0 v(xarray.xcell_3_15_qb)={vddao}
.ic v(xarray.xcell_4_0_q)=0 v(xarray.xcell_4_0_qb)={vddao}
.ic v(xarray.xcell_4_1_q)=0 v(xarray.xcell_4_1_qb)={vddao}
.ic v(xarray.xcell_4_2_q)=0 v(xarray.xcell_4_2_qb)={vddao}
.ic v(xarray.xcell_4_3_q)=0 v(xarray.xcell_4_3_qb)={vddao}
.ic v(xarray.xcell_4_4_q)=0 v(xarray.xcell_4_4_qb)={vddao}
.ic v(xarray.xcell_4_5_q)=0 v(xarray.xcell_4_5_qb)={vddao}
.ic v(xarray.xcell_4_6_q)=0 v(xarray.xcell_4_6_qb)={vddao}
.ic v(xarray.xcell_4_7_q)=0 v(xarray.xcell_4_7_qb)={vddao}
.ic v(xarray.xcell_4_8_q)=0 v(xarray.xcell_4_8_qb)={vddao}
.ic v(xarray.xcell_4_9_q)=0 v(xarray.xcell_4_9_qb)={vddao}
.ic v(xarray.xcell_4_10_q)=0 v(xarray.xcell_4_10_qb)={vddao}
.ic v(xarray.xcell_4_11_q)=0 v(xarray.xcell_4_11_qb)={vddao}
.ic v(xarray.xcell_4_12_q)=0 v(xarray.xcell_4_12_qb)={vddao}
.ic v(xarray.xcell_4_13_q)=0 v(xarray.xcell_4_13_qb)={vddao}
.ic v(xarray.xcell_4_14_q)=0 v(xarray.xcell_4_14_qb)={vddao}
.ic v(xarray.xcell_4_15_q)=0 v(xarray.xcell_4_15_qb)={vddao}
.ic v(xarray.xcell_5_0_q)=0 v(xarray.xcell_5_0_qb)={vddao}
.ic v(xarray.xcell_5_1_q)=0 v(xarray.xcell_5_1_qb)={vddao}
.ic v(xarray.xcell_5_2_q)=0 v(xarray.xcell_5_2_qb)={vddao}
.ic v(xarray.xcell_5_3_q)=0 v(xarray.xcell_5_3_qb)={vddao}
.ic v(xarray.xcell_5_4_q)=0 v(xarray.xcell_5_4_qb)={vddao}
.ic v(xarray.xcell_5_5_q)=0 v(xarray.xcell_5_5_qb)={vddao}
.ic v(xarray.xcell_5_6_q)=0 v(xarray.xcell_5_6_qb)={vddao}
.ic v(xarray.xcell_5_7_q)=0 v(xarray.xcell_5_7_qb)={vddao}
.ic v(xarray.xcell_5_8_q)=0 v(xarray.xcell_5_8_qb)={vddao}
.ic v(xarray.xcell_5_9_q)=0 v(xarray.xcell_5_9_qb)={vddao}
.ic v(xarray.xcell_5_10_q)=0 v(xarray.xcell_5_10_qb)={vddao}
.ic v(xarray.xcell_5_11_q)=0 v(xarray.xcell_5_11_qb)={vddao}
.ic v(xarray.xcell_5_12_q)=0 v(xarray.xcell_5_12_qb)={vddao}
.ic v(xarray.xcell_5_13_q)=0 v(xarray.xcell_5_13_qb)={vddao}
.ic v(xarray.xcell_5_14_q)=0 v(xarray.xcell_5_14_qb)={vddao}
.ic v(xarray.xcell_5_15_q)=0 v(xarray.xcell_5_15_qb)={vddao}
.ic v(xarray.xcell_6_0_q)=0 v(xarray.xcell_6_0_qb)={vddao}
.ic v(xarray.xcell_6_1_q)=0 v(xarray.xcell_6_1_qb)={vddao}
.ic v(xarray.xcell_6_2_q)=0 v(xarray.xcell_6_2_qb)={vddao}
.ic v(xarray.xcell_6_3_q)=0 v(xarray.xcell_6_3_qb)={vddao}
.ic v(xarray.xcell_6_4_q)=0 v(xarray.xcell_6_4_qb)={vddao}
.ic v(xarray.xcell_6_5_q)=0 v(xarray.xcell_6_5_qb)={vddao}
.ic v(xarray.xcell_6_6_q)=0 v(xarray.xcell_6_6_qb)={vddao}
.ic v(xarray.xcell_6_7_q)=0 v(xarray.xcell_6_7_qb)={vddao}
.ic v(xarray.xcell_6_8_q)=0 v(xarray.xcell_6_8_qb)={vddao}
.ic v(xarray.xcell_6_9_q)=0 v(xarray.xcell_6_9_qb)={vddao}
.ic v(xarray.xcell_6_10_q)=0 v(xarray.xcell_6_10_qb)={vddao}
.ic v(xarray.xcell_6_11_q)=0 v(xarray.xcell_6_11_qb)={vddao}
.ic v(xarray.xcell_6_12_q)=0 v(xarray.xcell_6_12_qb)={vddao}
.ic v(xarray.xcell_6_13_q)=0 v(xarray.xcell_6_13_qb)={vddao}
.ic v(xarray.xcell_6_14_q)=0 v(xarray.xcell_6_14_qb)={vddao}
.ic v(xarray.xcell_6_15_q)=0 v(xarray.xcell_6_15_qb)={vddao}
.ic v(xarray.xcell_7_0_q)=0 v(xarray.xcell_7_0_qb)={vddao}
.ic v(xarray.xcell_7_1_q)=0 v(xarray.xcell_7_1_qb)={vddao}
.ic v(xarray.xcell_7_2_q)=0 v(xarray.xcell_7_2_qb)={vddao}
.ic v(xarray.xcell_7_3_q)=0 v(xarray.xcell_7_3_qb)={vddao}
.ic v(xarray.xcell_7_4_q)=0 v(xarray.xcell_7_4_qb)={vddao}
.ic v(xarray.xcell_7_5_q)=0 v(xarray.xcell_7_5_qb)={vddao}
.ic v(xarray.xcell_7_6_q)=0 v(xarray.xcell_7_6_qb)={vddao}
.ic v(xarray.xcell_7_7_q)=0 v(xarray.xcell_7_7_qb)={vddao}
.ic v(xarray.xcell_7_8_q)=0 v(xarray.xcell_7_8_qb)={vddao}
.ic v(xarray.xcell_7_9_q)=0 v(xarray.xcell_7_9_qb)={vddao}
.ic v(xarray.xcell_7_10_q)=0 v(xarray.xcell_7_10_qb)={vddao}
.ic v(xarray.xcell_7_11_q)=0 v(xarray.xcell_7_11_qb)={vddao}
.ic v(xarray.xcell_7_12_q)=0 v(xarray.xcell_7_12_qb)={vddao}
.ic v(xarray.xcell_7_13_q)=0 v(xarray.xcell_7_13_qb)={vddao}
.ic v(xarray.xcell_7_14_q)=0 v(xarray.xcell_7_14_qb)={vddao}
.ic v(xarray.xcell_7_15_q)=0 v(xarray.xcell_7_15_qb)={vddao}
.ic v(xarray.xcell_8_0_q)=0 v(xarray.xcell_8_0_qb)={vddao}
.ic v(xarray.xcell_8_1_q)=0 v(xarray.xcell_8_1_qb)={vddao}
.ic v(xarray.xcell_8_2_q)=0 v(xarray.xcell_8_2_qb)={vddao}
.ic v(xarray.xcell_8_3_q)=0 v(xarray.xcell_8_3_qb)={vddao}
.ic v(xarray.xcell_8_4_q)=0 v(xarray.xcell_8_4_qb)={vddao}
.ic v(xarray.xcell_8_5_q)=0 v(xarray.xcell_8_5_qb)={vddao}
.ic v(xarray.xcell_8_6_q)=0 v(xarray.xcell_8_6_qb)={vddao}
.ic v(xarray.xcell_8_7_q)=0 v(xarray.xcell_8_7_qb)={vddao}
.ic v(xarray.xcell_8_8_q)=0 v(xarray.xcell_8_8_qb)={vddao}
.ic v(xarray.xcell_8_9_q)=0 v(xarray.xcell_8_9_qb)={vddao}
.ic v(xarray.xcell_8_10_q)=0 v(xarray.xcell_8_10_qb)={vddao}
.ic v(xarray.xcell_8_11_q)=0 v(xarray.xcell_8_11_qb)={vddao}
.ic v(xarray.xcell_8_12_q)=0 v(xarray.xcell_8_12_qb)={vddao}
.ic v(xarray.xcell_8_13_q)=0 v(xarray.xcell_8_13_qb)={vddao}
.ic v(xarray.xcell_8_14_q)=0 v(xarray.xcell_8_14_qb)={vddao}
.ic v(xarray.xcell_8_15_q)=0 v(xarray.xcell_8_15_qb)={vddao}
.ic v(xarray.xcell_9_0_q)=0 v(xarray.xcell_9_0_qb)={vddao}
.ic v(xarray.xcell_9_1_q)=0 v(xarray.xcell_9_1_qb)={vddao}
.ic v(xarray.xcell_9_2_q)=0 v(xarray.xcell_9_2_qb)={vddao}
.ic v(xarray.xcell_9_3_q)=0 v(xarray.xcell_9_3_qb)={vddao}
.ic v(xarray.xcell_9_4_q)=0 v(xarray.xcell_9_4_qb)={vddao}
.ic v(xarray.xcell_9_5_q)=0 v(xarray.xcell_9_5_qb)={vddao}
.ic v(xarray.xcell_9_6_q)=0 v(xarray.xcell_9_6_qb)={vddao}
.ic v(xarray.xcell_9_7_q)=0 v(xarray.xcell_9_7_qb)={vddao}
.ic v(xarray.xcell_9_8_q)=0 v(xarray.xcell_9_8_qb)={vddao}
.ic v(xarray.xcell_9_9_q)=0 v(xarray.xcell_9_9_qb)={vddao}
.ic v(xarray.xcell_9_10_q)=0 v(xarray.xcell_9_10_qb)={vddao}
.ic v(xarray.xcell_9_11_q)=0 v(xarray.xcell_9_11_qb)={vddao}
.ic v(xarray.xcell_9_12_q)=0 v(xarray.xcell_9_12_qb)={vddao}
.ic v(xarray.xcell_9_13_q)=0 v(xarray.xcell_9_13_qb)={vddao}
.ic v(xarray.xcell_9_14_q)=0 v(xarray.xcell_9_14_qb)={vddao}
.ic v(xarray.xcell_9_15_q)=0 v(xarray.xcell_9_15_qb)={vddao}
.ic v(xarray.xcell_10_0_q)=0 v(xarray.xcell_10_0_qb)={vddao}
.ic v(xarray.xcell_10_1_q)=0 v(xarray.xcell_10_1_qb)={vddao}
.ic v(xarray.xcell_10_2_q)=0 v(xarray.xcell_10_2_qb)={vddao}
.ic v(xarray.xcell_10_3_q)=0 v(xarray.xcell_10_3_qb)={vddao}
.ic v(xarray.xcell_10_4_q)=0 v(xarray.xcell_10_4_qb)={vddao}
.ic v(xarray.xcell_10_5_q)=0 v(xarray.xcell_10_5_qb)={vddao}
.ic v(xarray.xcell_10_6_q)=0 v(xarray.xcell_10_6_qb)={vddao}
.ic v(xarray.xcell_10_7_q)=0 v(xarray.xcell_10_7_qb)={vddao}
.ic v(xarray.xcell_10_8_q)=0 v(xarray.xcell_10_8_qb)={vddao}
.ic v(xarray.xcell_10_9_q)=0 v(xarray.xcell_10_9_qb)={vddao}
.ic v(xarray.xcell_10_10_q)=0 v(xarray.xcell_10_10_qb)={vddao}
.ic v(xarray.xcell_10_11_q)=0 v(xarray.xcell_10_11_qb)={vddao}
.ic v(xarray.xcell_10_12_q)=0 v(xarray.xcell_10_12_qb)={vddao}
.ic v(xarray.xcell_10_13_q)=0 v(xarray.xcell_10_13_qb)={vddao}
.ic v(xarray.xcell_10_14_q)=0 v(xarray.xcell_10_14_qb)={vddao}
.ic v(xarray.xcell_10_15_q)=0 v(xarray.xcell_10_15_qb)={vddao}
.ic v(xarray.xcell_11_0_q)=0 v(xarray.xcell_11_0_qb)={vddao}
.ic v(xarray.xcell_11_1_q)=0 v(xarray.xcell_11_1_qb)={vddao}
.ic v(xarray.xcell_11_2_q)=0 v(xarray.xcell_11_2_qb)={vddao}
.ic v(xarray.xcell_11_3_q)=0 v(xarray.xcell_11_3_qb)={vddao}
.ic v(xarray.xcell_11_4_q)=0 v(xarray.xcell_11_4_qb)={vddao}
.ic v(xarray.xcell_11_5_q)=0 v(xarray.xcell_11_5_qb)={vddao}
.ic v(xarray.xcell_11_6_q)=0 v(xarray.xcell_11_6_qb)={vddao}
.ic v(xarray.xcell_11_7_q)=0 v(xarray.xcell_11_7_qb)={vddao}
.ic v(xarray.xcell_11_8_q)=0 v(xarray.xcell_11_8_qb)={vddao}
.ic v(xarray.xcell_11_9_q)=0 v(xarray.xcell_11_9_qb)={vddao}
.ic v(xarray.xcell_11_10_q)=0 v(xarray.xcell_11_10_qb)={vddao}
.ic v(xarray.xcell_11_11_q)=0 v(xarray.xcell_11_11_qb)={vddao}
.ic v(xarray.xcell_11_12_q)=0 v(xarray.xcell_11_12_qb)={vddao}
.ic v(xarray.xcell_11_13_q)=0 v(xarray.xcell_11_13_qb)={vddao}
.ic v(xarray.xcell_11_14_q)=0 v(xarray.xcell_11_14_qb)={vddao}
.ic v(xarray.xcell_11_15_q)=0 v(xarray.xcell_11_15_qb)={vddao}
.ic v(xarray.xcell_12_0_q)=0 v(xarray.xcell_12_0_qb)={vddao}
.ic v(xarray.xcell_12_1_q)=0 v(xarray.xcell_12_1_qb)={vddao}
.ic v(xarray.xcell_12_2_q)=0 v(xarray.xcell_12_2_qb)={vddao}
.ic v(xarray.xcell_12_3_q)=0 v(xarray.xcell_12_3_qb)={vddao}
.ic v(xarray.xcell_12_4_q)=0 v(xarray.xcell_12_4_qb)={vddao}
.ic v(xarray.xcell_12_5_q)=0 v(xarray.xcell_12_5_qb)={vddao}
.ic v(xarray.xcell_12_6_q)=0 v(xarray.xcell_12_6_qb)={vddao}
.ic v(xarray.xcell_12_7_q)=0 v(xarray.xcell_12_7_qb)={vddao}
.ic v(xarray.xcell_12_8_q)=0 v(xarray.xcell_12_8_qb)={vddao}
.ic v(xarray.xcell_12_9_q)=0 v(xarray.xcell_12_9_qb)={vddao}
.ic v(xarray.xcell_12_10_q)=0 v(xarray.xcell_12_10_qb)={vddao}
.ic v(xarray.xcell_12_11_q)=0 v(xarray.xcell_12_11_qb)={vddao}
.ic v(xarray.xcell_12_12_q)=0 v(xarray.xcell_12_12_qb)={vddao}
.ic v(xarray.xcell_12_13_q)=0 v(xarray.xcell_12_13_qb)={vddao}
.ic v(xarray.xcell_12_14_q)=0 v(xarray.xcell_12_14_qb)={vddao}
.ic v(xarray.xcell_12_15_q)=0 v(xarray.xcell_12_15_qb)={vddao}
.ic v(xarray.xcell_13_0_q)=0 v(xarray.xcell_13_0_qb)={vddao}
.ic v(xarray.xcell_13_1_q)=0 v(xarray.xcell_13_1_qb)={vddao}
.ic v(xarray.xcell_13_2_q)=0 v(xarray.xcell_13_2_qb)={vddao}
.ic v(xarray.xcell_13_3_q)=0 v(xarray.xcell_13_3_qb)={vddao}
.ic v(xarray.xcell_13_4_q)=0 v(xarray.xcell_13_4_qb)={vddao}
.ic v(xarray.xcell_13_5_q)=0 v(xarray.xcell_13_5_qb)={vddao}
.ic v(xarray.xcell_13_6_q)=0 v(xarray.xcell_13_6_qb)={vddao}
.ic v(xarray.xcell_13_7_q)=0 v(xarray.xcell_13_7_qb)={vddao}
.ic v(xarray.xcell_13_8_q)=0 v(xarray.xcell_13_8_qb)={vddao}
.ic v(xarray.xcell_13_9_q)=0 v(xarray.xcell_13_9_qb)={vddao}
.ic v(xarray.xcell_13_10_q)=0 v(xarray.xcell_13_10_qb)={vddao}
.ic v(xarray.xcell_13_11_q)=0 v(xarray.xcell_13_11_qb)={vddao}
.ic v(xarray.xcell_13_12_q)=0 v(xarray.xcell_13_12_qb)={vddao}
.ic v(xarray.xcell_13_13_q)=0 v(xarray.xcell_13_13_qb)={vddao}
.ic v(xarray.xcell_13_14_q)=0 v(xarray.xcell_13_14_qb)={vddao}
.ic v(xarray.xcell_13_15_q)=0 v(xarray.xcell_13_15_qb)={vddao}
.ic v(xarray.xcell_14_0_q)=0 v(xarray.xcell_14_0_qb)={vddao}
.ic v(xarray.xcell_14_1_q)=0 v(xarray.xcell_14_1_qb)={vddao}
.ic v(xarray.xcell_14_2_q)=0 v(xarray.xcell_14_2_qb)={vddao}
.ic v(xarray.xcell_14_3_q)=0 v(xarray.xcell_14_3_qb)={vddao}
.ic v(xarray.xcell_14_4_q)=0 v(xarray.xcell_14_4_qb)={vddao}
.ic v(xarray.xcell_14_5_q)=0 v(xarray.xcell_14_5_qb)={vddao}
.ic v(xarray.xcell_14_6_q)=0 v(xarray.xcell_14_6_qb)={vddao}
.ic v(xarray.xcell_14_7_q)=0 v(xarray.xcell_14_7_qb)={vddao}
.ic v(xarray.xcell_14_8_q)=0 v(xarray.xcell_14_8_qb)={vddao}
.ic v(xarray.xcell_14_9_q)=0 v(xarray.xcell_14_9_qb)={vddao}
.ic v(xarray.xcell_14_10_q)=0 v(xarray.xcell_14_10_qb)={vddao}
.ic v(xarray.xcell_14_11_q)=0 v(xarray.xcell_14_11_qb)={vddao}
.ic v(xarray.xcell_14_12_q)=0 v(xarray.xcell_14_12_qb)={vddao}
.ic v(xarray.xcell_14_13_q)=0 v(xarray.xcell_14_13_qb)={vddao}
.ic v(xarray.xcell_14_14_q)=0 v(xarray.xcell_14_14_qb)={vddao}
.ic v(xarray.xcell_14_15_q)=0 v(xarray.xcell_14_15_qb)={vddao}
.ic v(xarray.xcell_15_0_q)={vddao} v(xarray.xcell_15_0_qb)=0
.ic v(xarray.xcell_15_1_q)={vddao} v(xarray.xcell_15_1_qb)=0
.ic v(xarray.xcell_15_2_q)={vddao} v(xarray.xcell_15_2_qb)=0
.ic v(xarray.xcell_15_3_q)={vddao} v(xarray.xcell_15_3_qb)=0
.ic v(xarray.xcell_15_4_q)={vddao} v(xarray.xcell_15_4_qb)=0
.ic v(xarray.xcell_15_5_q)={vddao} v(xarray.xcell_15_5_qb)=0
.ic v(xarray.xcell_15_6_q)={vddao} v(xarray.xcell_15_6_qb)=0
.ic v(xarray.xcell_15_7_q)={vddao} v(xarray.xcell_15_7_qb)=0
.ic v(xarray.xcell_15_8_q)={vddao} v(xarray.xcell_15_8_qb)=0
.ic v(xarray.xcell_15_9_q)={vddao} v(xarray.xcell_15_9_qb)=0
.ic v(xarray.xcell_15_10_q)={vddao} v(xarray.xcell_15_10_qb)=0
.ic v(xarray.xcell_15_11_q)={vddao} v(xarray.xcell_15_11_qb)=0
.ic v(xarray.xcell_15_12_q)={vddao} v(xarray.xcell_15_12_qb)=0
.ic v(xarray.xcell_15_13_q)={vddao} v(xarray.xcell_15_13_qb)=0
.ic v(xarray.xcell_15_14_q)={vddao} v(xarray.xcell_15_14_qb)=0
.ic v(xarray.xcell_15_15_q)={vddao} v(xarray.xcell_15_15_qb)=0

.control
set num_threads=1
save vddao rwl15 pre_n xsense0.so xsense1.so xsense2.so xsense3.so xsense4.so xsense5.so xsense6.so xsense7.so xsense8.so xsense9.so xsense10.so xsense11.so xsense12.so xsense13.so xsense14.so xsense15.so
save xarray.xcell_0_0_q xarray.xcell_0_1_q xarray.xcell_0_2_q xarray.xcell_0_3_q xarray.xcell_0_4_q xarray.xcell_0_5_q xarray.xcell_0_6_q xarray.xcell_0_7_q xarray.xcell_0_8_q xarray.xcell_0_9_q xarray.xcell_0_10_q xarray.xcell_0_11_q xarray.xcell_0_12_q xarray.xcell_0_13_q xarray.xcell_0_14_q xarray.xcell_0_15_q
save xarray.xcell_1_0_q xarray.xcell_1_1_q xarray.xcell_1_2_q xarray.xcell_1_3_q xarray.xcell_1_4_q xarray.xcell_1_5_q xarray.xcell_1_6_q xarray.xcell_1_7_q xarray.xcell_1_8_q xarray.xcell_1_9_q xarray.xcell_1_10_q xarray.xcell_1_11_q xarray.xcell_1_12_q xarray.xcell_1_13_q xarray.xcell_1_14_q xarray.xcell_1_15_q
save xarray.xcell_2_0_q xarray.xcell_2_1_q xarray.xcell_2_2_q xarray.xcell_2_3_q xarray.xcell_2_4_q xarray.xcell_2_5_q xarray.xcell_2_6_q xarray.xcell_2_7_q xarray.xcell_2_8_q xarray.xcell_2_9_q xarray.xcell_2_10_q xarray.xcell_2_11_q xarray.xcell_2_12_q xarray.xcell_2_13_q xarray.xcell_2_14_q xarray.xcell_2_15_q
save xarray.xcell_3_0_q xarray.xcell_3_1_q xarray.xcell_3_2_q xarray.xcell_3_3_q xarray.xcell_3_4_q xarray.xcell_3_5_q xarray.xcell_3_6_q xarray.xcell_3_7_q xarray.xcell_3_8_q xarray.xcell_3_9_q xarray.xcell_3_10_q xarray.xcell_3_11_q xarray.xcell_3_12_q xarray.xcell_3_13_q xarray.xcell_3_14_q xarray.xcell_3_15_q
save xarray.xcell_4_0_q xarray.xcell_4_1_q xarray.xcell_4_2_q xarray.xcell_4_3_q xarray.xcell_4_4_q xarray.xcell_4_5_q xarray.xcell_4_6_q xarray.xcell_4_7_q xarray.xcell_4_8_q xarray.xcell_4_9_q xarray.xcell_4_10_q xarray.xcell_4_11_q xarray.xcell_4_12_q xarray.xcell_4_13_q xarray.xcell_4_14_q xarray.xcell_4_15_q
save xarray.xcell_5_0_q xarray.xcell_5_1_q xarray.xcell_5_2_q xarray.xcell_5_3_q xarray.xcell_5_4_q xarray.xcell_5_5_q xarray.xcell_5_6_q xarray.xcell_5_7_q xarray.xcell_5_8_q xarray.xcell_5_9_q xarray.xcell_5_10_q xarray.xcell_5_11_q xarray.xcell_5_12_q xarray.xcell_5_13_q xarray.xcell_5_14_q xarray.xcell_5_15_q
save xarray.xcell_6_0_q xarray.xcell_6_1_q xarray.xcell_6_2_q xarray.xcell_6_3_q xarray.xcell_6_4_q xarray.xcell_6_5_q xarray.xcell_6_6_q xarray.xcell_6_7_q xarray.xcell_6_8_q xarray.xcell_6_9_q xarray.xcell_6_10_q xarray.xcell_6_11_q xarray.xcell_6_12_q xarray.xcell_6_13_q xarray.xcell_6_14_q xarray.xcell_6_15_q
save xarray.xcell_7_0_q xarray.xcell_7_1_q xarray.xcell_7_2_q xarray.xcell_7_3_q xarray.xcell_7_4_q xarray.xcell_7_5_q xarray.xcell_7_6_q xarray.xcell_7_7_q xarray.xcell_7_8_q xarray.xcell_7_9_q xarray.xcell_7_10_q xarray.xcell_7_11_q xarray.xcell_7_12_q xarray.xcell_7_13_q xarray.xcell_7_14_q xarray.xcell_7_15_q
save xarray.xcell_8_0_q xarray.xcell_8_1_q xarray.xcell_8_2_q xarray.xcell_8_3_q xarray.xcell_8_4_q xarray.xcell_8_5_q xarray.xcell_8_6_q xarray.xcell_8_7_q xarray.xcell_8_8_q xarray.xcell_8_9_q xarray.xcell_8_10_q xarray.xcell_8_11_q xarray.xcell_8_12_q xarray.xcell_8_13_q xarray.xcell_8_14_q xarray.xcell_8_15_q
save xarray.xcell_9_0_q xarray.xcell_9_1_q xarray.xcell_9_2_q xarray.xcell_9_3_q xarray.xcell_9_4_q xarray.xcell_9_5_q xarray.xcell_9_6_q xarray.xcell_9_7_q xarray.xcell_9_8_q xarray.xcell_9_9_q xarray.xcell_9_10_q xarray.xcell_9_11_q xarray.xcell_9_12_q xarray.xcell_9_13_q xarray.xcell_9_14_q xarray.xcell_9_15_q
save xarray.xcell_10_0_q xarray.xcell_10_1_q xarray.xcell_10_2_q xarray.xcell_10_3_q xarray.xcell_10_4_q xarray.xcell_10_5_q xarray.xcell_10_6_q xarray.xcell_10_7_q xarray.xcell_10_8_q xarray.xcell_10_9_q xarray.xcell_10_10_q xarray.xcell_10_11_q xarray.xcell_10_12_q xarray.xcell_10_13_q xarray.xcell_10_14_q xarray.xcell_10_15_q
save xarray.xcell_11_0_q xarray.xcell_11_1_q xarray.xcell_11_2_q xarray.xcell_11_3_q xarray.xcell_11_4_q xarray.xcell_11_5_q xarray.xcell_11_6_q xarray.xcell_11_7_q xarray.xcell_11_8_q xarray.xcell_11_9_q xarray.xcell_11_10_q xarray.xcell_11_11_q xarray.xcell_11_12_q xarray.xcell_11_13_q xarray.xcell_11_14_q xarray.xcell_11_15_q
save xarray.xcell_12_0_q xarray.xcell_12_1_q xarray.xcell_12_2_q xarray.xcell_12_3_q xarray.xcell_12_4_q xarray.xcell_12_5_q xarray.xcell_12_6_q xarray.xcell_12_7_q xarray.xcell_12_8_q xarray.xcell_12_9_q xarray.xcell_12_10_q xarray.xcell_12_11_q xarray.xcell_12_12_q xarray.xcell_12_13_q xarray.xcell_12_14_q xarray.xcell_12_15_q
save xarray.xcell_13_0_q xarray.xcell_13_1_q xarray.xcell_13_2_q xarray.xcell_13_3_q xarray.xcell_13_4_q xarray.xcell_13_5_q xarray.xcell_13_6_q xarray.xcell_13_7_q xarray.xcell_13_8_q xarray.xcell_13_9_q xarray.xcell_13_10_q xarray.xcell_13_11_q xarray.xcell_13_12_q xarray.xcell_13_13_q xarray.xcell_13_14_q xarray.xcell_13_15_q
save xarray.xcell_14_0_q xarray.xcell_14_1_q xarray.xcell_14_2_q xarray.xcell_14_3_q xarray.xcell_14_4_q xarray.xcell_14_5_q xarray.xcell_14_6_q xarray.xcell_14_7_q xarray.xcell_14_8_q xarray.xcell_14_9_q xarray.xcell_14_10_q xarray.xcell_14_11_q xarray.xcell_14_12_q xarray.xcell_14_13_q xarray.xcell_14_14_q xarray.xcell_14_15_q
save xarray.xcell_15_0_q xarray.xcell_15_1_q xarray.xcell_15_2_q xarray.xcell_15_3_q xarray.xcell_15_4_q xarray.xcell_15_5_q xarray.xcell_15_6_q xarray.xcell_15_7_q xarray.xcell_15_8_q xarray.xcell_15_9_q xarray.xcell_15_10_q xarray.xcell_15_11_q xarray.xcell_15_12_q xarray.xcell_15_13_q xarray.xcell_15_14_q xarray.xcell_15_15_q
tran 2p 4n
let half = 0.5*vecmax(v(pre_n))
let failures = 0
let t_wl = -1
meas tran t_wl when v(rwl15)=$&half rise=1 td=1.2n
if t_wl lt 0
  let failures = failures + 1
end

* SLOWEST COLUMN
let t_slowest = 0
let slowest = -1
let t_sense = -1
meas tran t_sense when v(xsense0.so)=$&half rise=1 td=1.2n
if t_sense lt 0
  let failures = failures + 1
end
if t_sense gt t_slowest
  let t_slowest = t_sense
  let slowest = 0
end
let t_sense = -1
meas tran t_sense when v(xsense1.so)=$&half rise=1 td=1.2n
if t_sense lt 0
  let failures = failures + 1
end
if t_sense gt t_slowest
  let t_slowest = t_sense
  let slowest = 1
end
let t_sense = -1
meas tran t_sense when v(xsense2.so)=$&half rise=1 td=1.2n
if t_sense lt 0
  let failures = failures + 1
end
if t_sense gt t_slowest
  let t_slowest = t_sense
  let slowest = 2
end
let t_sense = -1
meas tran t_sense when v(xsense3.so)=$&half rise=1 td=1.2n
if t_sense lt 0
  let failures = failures + 1
end
if t_sense gt t_slowest
  let t_slowest = t_sense
  let slowest = 3
end
let t_sense = -1
meas tran t_sense when v(xsense4.so)=$&half rise=1 td=1.2n
if t_sense lt 0
  let failures = failures + 1
end
if t_sense gt t_slowest
  let t_slowest = t_sense
  let slowest = 4
end
let t_sense = -1
meas tran t_sense when v(xsense5.so)=$&half rise=1 td=1.2n
if t_sense lt 0
  let failures = failures + 1
end
if t_sense gt t_slowest
  let t_slowest = t_sense
  let slowest = 5
end
let t_sense = -1
meas tran t_sense when v(xsense6.so)=$&half rise=1 td=1.2n
if t_sense lt 0
  let failures = failures + 1
end
if t_sense gt t_slowest
  let t_slowest = t_sense
  let slowest = 6
end
let t_sense = -1
meas tran t_sense when v(xsense7.so)=$&half rise=1 td=1.2n
if t_sense lt 0
  let failures = failures + 1
end
if t_sense gt t_slowest
  let t_slowest = t_sense
  let slowest = 7
end
let t_sense = -1
meas tran t_sense when v(xsense8.so)=$&half rise=1 td=1.2n
if t_sense lt 0
  let failures = failures + 1
end
if t_sense gt t_slowest
  let t_slowest = t_sense
  let slowest = 8
end
let t_sense = -1
meas tran t_sense when v(xsense9.so)=$&half rise=1 td=1.2n
if t_sense lt 0
  let failures = failures + 1
end
if t_sense gt t_slowest
  let t_slowest = t_sense
  let slowest = 9
end
let t_sense = -1
meas tran t_sense when v(xsense10.so)=$&half rise=1 td=1.2n
if t_sense lt 0
  let failures = failures + 1
end
if t_sense gt t_slowest
  let t_slowest = t_sense
  let slowest = 10
end
let t_sense = -1
meas tran t_sense when v(xsense11.so)=$&half rise=1 td=1.2n
if t_sense lt 0
  let failures = failures + 1
end
if t_sense gt t_slowest
  let t_slowest = t_sense
  let slowest = 11
end
let t_sense = -1
meas tran t_sense when v(xsense12.so)=$&half rise=1 td=1.2n
if t_sense lt 0
  let failures = failures + 1
end
if t_sense gt t_slowest
  let t_slowest = t_sense
  let slowest = 12
end
let t_sense = -1
meas tran t_sense when v(xsense13.so)=$&half rise=1 td=1.2n
if t_sense lt 0
  let failures = failures + 1
end
if t_sense gt t_slowest
  let t_slowest = t_sense
  let slowest = 13
end
let t_sense = -1
meas tran t_sense when v(xsense14.so)=$&half rise=1 td=1.2n
if t_sense lt 0
  let failures = failures + 1
end
if t_sense gt t_slowest
  let t_slowest = t_sense
  let slowest = 14
end
let t_sense = -1
meas tran t_sense when v(xsense15.so)=$&half rise=1 td=1.2n
if t_sense lt 0
  let failures = failures + 1
end
if t_sense gt t_slowest
  let t_slowest = t_sense
  let slowest = 15
end

* CELL STATES AT THE END
* The read must leave every cell as it found it.
let half_array = 0.5*vecmax(v(vddao))
let last = length(time) - 1
let wrong = 0
let wrong = wrong + (v(xarray.xcell_0_0_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_0_1_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_0_2_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_0_3_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_0_4_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_0_5_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_0_6_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_0_7_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_0_8_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_0_9_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_0_10_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_0_11_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_0_12_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_0_13_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_0_14_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_0_15_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_1_0_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_1_1_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_1_2_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_1_3_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_1_4_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_1_5_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_1_6_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_1_7_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_1_8_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_1_9_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_1_10_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_1_11_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_1_12_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_1_13_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_1_14_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_1_15_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_2_0_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_2_1_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_2_2_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_2_3_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_2_4_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_2_5_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_2_6_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_2_7_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_2_8_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_2_9_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_2_10_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_2_11_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_2_12_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_2_13_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_2_14_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_2_15_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_3_0_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_3_1_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_3_2_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_3_3_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_3_4_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_3_5_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_3_6_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_3_7_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_3_8_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_3_9_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_3_10_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_3_11_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_3_12_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_3_13_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_3_14_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_3_15_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_4_0_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_4_1_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_4_2_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_4_3_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_4_4_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_4_5_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_4_6_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_4_7_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_4_8_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_4_9_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_4_10_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_4_11_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_4_12_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_4_13_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_4_14_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_4_15_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_5_0_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_5_1_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_5_2_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_5_3_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_5_4_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_5_5_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_5_6_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_5_7_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_5_8_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_5_9_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_5_10_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_5_11_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_5_12_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_5_13_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_5_14_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_5_15_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_6_0_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_6_1_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_6_2_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_6_3_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_6_4_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_6_5_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_6_6_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_6_7_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_6_8_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_6_9_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_6_10_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_6_11_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_6_12_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_6_13_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_6_14_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_6_15_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_7_0_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_7_1_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_7_2_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_7_3_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_7_4_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_7_5_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_7_6_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_7_7_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_7_8_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_7_9_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_7_10_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_7_11_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_7_12_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_7_13_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_7_14_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_7_15_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_8_0_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_8_1_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_8_2_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_8_3_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_8_4_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_8_5_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_8_6_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_8_7_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_8_8_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_8_9_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_8_10_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_8_11_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_8_12_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_8_13_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_8_14_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_8_15_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_9_0_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_9_1_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_9_2_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_9_3_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_9_4_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_9_5_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_9_6_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_9_7_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_9_8_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_9_9_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_9_10_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_9_11_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_9_12_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_9_13_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_9_14_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_9_15_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_10_0_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_10_1_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_10_2_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_10_3_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_10_4_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_10_5_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_10_6_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_10_7_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_10_8_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_10_9_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_10_10_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_10_11_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_10_12_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_10_13_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_10_14_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_10_15_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_11_0_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_11_1_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_11_2_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_11_3_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_11_4_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_11_5_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_11_6_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_11_7_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_11_8_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_11_9_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_11_10_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_11_11_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_11_12_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_11_13_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_11_14_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_11_15_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_12_0_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_12_1_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_12_2_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_12_3_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_12_4_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_12_5_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_12_6_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_12_7_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_12_8_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_12_9_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_12_10_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_12_11_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_12_12_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_12_13_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_12_14_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_12_15_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_13_0_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_13_1_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_13_2_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_13_3_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_13_4_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_13_5_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_13_6_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_13_7_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_13_8_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_13_9_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_13_10_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_13_11_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_13_12_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_13_13_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_13_14_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_13_15_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_14_0_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_14_1_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_14_2_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_14_3_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_14_4_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_14_5_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_14_6_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_14_7_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_14_8_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_14_9_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_14_10_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_14_11_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_14_12_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_14_13_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_14_14_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_14_15_q)[last] gt half_array)
let wrong = wrong + (v(xarray.xcell_15_0_q)[last] lt half_array)
let wrong = wrong + (v(xarray.xcell_15_1_q)[last] lt half_array)
let wrong = wrong + (v(xarray.xcell_15_2_q)[last] lt half_array)
let wrong = wrong + (v(xarray.xcell_15_3_q)[last] lt half_array)
let wrong = wrong + (v(xarray.xcell_15_4_q)[last] lt half_array)
let wrong = wrong + (v(xarray.xcell_15_5_q)[last] lt half_array)
let wrong = wrong + (v(xarray.xcell_15_6_q)[last] lt half_array)
let wrong = wrong + (v(xarray.xcell_15_7_q)[last] lt half_array)
let wrong = wrong + (v(xarray.xcell_15_8_q)[last] lt half_array)
let wrong = wrong + (v(xarray.xcell_15_9_q)[last] lt half_array)
let wrong = wrong + (v(xarray.xcell_15_10_q)[last] lt half_array)
let wrong = wrong + (v(xarray.xcell_15_11_q)[last] lt half_array)
let wrong = wrong + (v(xarray.xcell_15_12_q)[last] lt half_array)
let wrong = wrong + (v(xarray.xcell_15_13_q)[last] lt half_array)
let wrong = wrong + (v(xarray.xcell_15_14_q)[last] lt half_array)
let wrong = wrong + (v(xarray.xcell_15_15_q)[last] lt half_array)
let failures = failures + wrong

* FIGURES
* The figure is printed only when every measure found its crossing and every cell kept its state.
echo "wrong_cells = $&wrong"
echo "measure_failures = $&failures"
if failures eq 0
  let value = (t_slowest - t_wl)*1e9
  echo "wl_to_sense_ns = $&value"
  echo "slowest_column = $&slowest"
end
.endc
.end

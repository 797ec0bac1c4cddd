replica column against two data columns under mismatch, sense output to latch opening

* SUPPLIES AND SOURCES
vsupply vddp 0 {vdd}
valways vddao 0 {vddao}
vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclock clock_source clk 1k
vread read_source 0 {vdd}
rread read_source req 1k
vwrite write_source 0 0
rwrite write_source weq 1k
vguard guard_source 0 {vddao}
rguard guard_source guard 1k
vclamp clamp_source 0 0
rclamp clamp_source clamp 1k
* Address 0 is held on the latched literals, so row 0 is read in every cycle.
vtrue true_source 0 0
vcomplement complement_source 0 {vdd}
rtrue0 true_source a0 1k
rtrue1 true_source a1 1k
rtrue2 true_source a2 1k
rtrue3 true_source a3 1k
rcomplement0 complement_source a0b 1k
rcomplement1 complement_source a1b 1k
rcomplement2 complement_source a2b 1k
rcomplement3 complement_source a3b 1k

* PHASES AND READ DECODER
xphase clk req weq guard rdone ck ckb ckd ckdb rph rpre_n wph wpre_n ren wen wde sle sleb vddp vddao 0 phase_gen
xrdecoder a0 a0b a1 a1b a2 a2b a3 a3b rph rpre_n ren clamp rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vddp 0 rdecoder

* DATA COLUMNS
* Column 0 sits next to the decoder and column 15 next to the replica. Row 0 holds a 1 in both,
* the other rows 0, and the write ports are idle.
xcell_0_0 0 vddao vddao rwl0 rbl0 vddao 0 bitcell
xcell_1_0 0 vddao vddao rwl1 rbl0 vddao 0 bitcell
xcell_2_0 0 vddao vddao rwl2 rbl0 vddao 0 bitcell
xcell_3_0 0 vddao vddao rwl3 rbl0 vddao 0 bitcell
xcell_4_0 0 vddao vddao rwl4 rbl0 vddao 0 bitcell
xcell_5_0 0 vddao vddao rwl5 rbl0 vddao 0 bitcell
xcell_6_0 0 vddao vddao rwl6 rbl0 vddao 0 bitcell
xcell_7_0 0 vddao vddao rwl7 rbl0 vddao 0 bitcell
xcell_8_0 0 vddao vddao rwl8 rbl0 vddao 0 bitcell
xcell_9_0 0 vddao vddao rwl9 rbl0 vddao 0 bitcell
xcell_10_0 0 vddao vddao rwl10 rbl0 vddao 0 bitcell
xcell_11_0 0 vddao vddao rwl11 rbl0 vddao 0 bitcell
xcell_12_0 0 vddao vddao rwl12 rbl0 vddao 0 bitcell
xcell_13_0 0 vddao vddao rwl13 rbl0 vddao 0 bitcell
xcell_14_0 0 vddao vddao rwl14 rbl0 vddao 0 bitcell
xcell_15_0 0 vddao vddao rwl15 rbl0 vddao 0 bitcell
xcell_0_15 0 vddao vddao rwl0 rbl15 vddao 0 bitcell
xcell_1_15 0 vddao vddao rwl1 rbl15 vddao 0 bitcell
xcell_2_15 0 vddao vddao rwl2 rbl15 vddao 0 bitcell
xcell_3_15 0 vddao vddao rwl3 rbl15 vddao 0 bitcell
xcell_4_15 0 vddao vddao rwl4 rbl15 vddao 0 bitcell
xcell_5_15 0 vddao vddao rwl5 rbl15 vddao 0 bitcell
xcell_6_15 0 vddao vddao rwl6 rbl15 vddao 0 bitcell
xcell_7_15 0 vddao vddao rwl7 rbl15 vddao 0 bitcell
xcell_8_15 0 vddao vddao rwl8 rbl15 vddao 0 bitcell
xcell_9_15 0 vddao vddao rwl9 rbl15 vddao 0 bitcell
xcell_10_15 0 vddao vddao rwl10 rbl15 vddao 0 bitcell
xcell_11_15 0 vddao vddao rwl11 rbl15 vddao 0 bitcell
xcell_12_15 0 vddao vddao rwl12 rbl15 vddao 0 bitcell
xcell_13_15 0 vddao vddao rwl13 rbl15 vddao 0 bitcell
xcell_14_15 0 vddao vddao rwl14 rbl15 vddao 0 bitcell
xcell_15_15 0 vddao vddao rwl15 rbl15 vddao 0 bitcell

* REPLICA COLUMN
xreplica_0 rwl0 rbl_replica vddao 0 replica_stack
xreplica_1 rwl1 rbl_replica vddao 0 replica_stack
xreplica_2 rwl2 rbl_replica vddao 0 replica_stack
xreplica_3 rwl3 rbl_replica vddao 0 replica_stack
xreplica_4 rwl4 rbl_replica vddao 0 replica_stack
xreplica_5 rwl5 rbl_replica vddao 0 replica_stack
xreplica_6 rwl6 rbl_replica vddao 0 replica_stack
xreplica_7 rwl7 rbl_replica vddao 0 replica_stack
xreplica_8 rwl8 rbl_replica vddao 0 replica_stack
xreplica_9 rwl9 rbl_replica vddao 0 replica_stack
xreplica_10 rwl10 rbl_replica vddao 0 replica_stack
xreplica_11 rwl11 rbl_replica vddao 0 replica_stack
xreplica_12 rwl12 rbl_replica vddao 0 replica_stack
xreplica_13 rwl13 rbl_replica vddao 0 replica_stack
xreplica_14 rwl14 rbl_replica vddao 0 replica_stack
xreplica_15 rwl15 rbl_replica vddao 0 replica_stack
xreplica_sense rbl_replica rpre_n rdone vddp 0 replica_sense

* COLUMN PERIPHERY
* All 16 columns load the precharge and latch enables. The 14 columns without cells keep their
* bitlines precharged and their outputs at 0.
xsense0 rbl0 rpre_n sle sleb guard rd0 vddp 0 precharge_sense
xsense1 rbl1 rpre_n sle sleb guard rd1 vddp 0 precharge_sense
xsense2 rbl2 rpre_n sle sleb guard rd2 vddp 0 precharge_sense
xsense3 rbl3 rpre_n sle sleb guard rd3 vddp 0 precharge_sense
xsense4 rbl4 rpre_n sle sleb guard rd4 vddp 0 precharge_sense
xsense5 rbl5 rpre_n sle sleb guard rd5 vddp 0 precharge_sense
xsense6 rbl6 rpre_n sle sleb guard rd6 vddp 0 precharge_sense
xsense7 rbl7 rpre_n sle sleb guard rd7 vddp 0 precharge_sense
xsense8 rbl8 rpre_n sle sleb guard rd8 vddp 0 precharge_sense
xsense9 rbl9 rpre_n sle sleb guard rd9 vddp 0 precharge_sense
xsense10 rbl10 rpre_n sle sleb guard rd10 vddp 0 precharge_sense
xsense11 rbl11 rpre_n sle sleb guard rd11 vddp 0 precharge_sense
xsense12 rbl12 rpre_n sle sleb guard rd12 vddp 0 precharge_sense
xsense13 rbl13 rpre_n sle sleb guard rd13 vddp 0 precharge_sense
xsense14 rbl14 rpre_n sle sleb guard rd14 vddp 0 precharge_sense
xsense15 rbl15 rpre_n sle sleb guard rd15 vddp 0 precharge_sense

* READ GATES OF THE OTHER COLUMNS
* The 14 columns not drawn here still hang their read access gates on row 0's wordline.
xgate1 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgate2 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgate3 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgate4 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgate5 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgate6 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgate7 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgate8 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgate9 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgate10 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgate11 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgate12 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgate13 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgate14 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE AND LOADS
* Bitline and wordline wire from the drawn array's extraction, control wire as the top level's.
cw_rbl0 rbl0 0 9.2f
cw_rbl15 rbl15 0 9.2f
cw_rbl_replica rbl_replica 0 8.8f
cw_rwl0 rwl0 0 19.7f
cw_rph rph 0 10f
cw_rpre_n rpre_n 0 15f
cw_sle sle 0 15f
cw_sleb sleb 0 15f
cw_rdone rdone 0 15f
cw_guard guard 0 20f
cw_ck ck 0 10f
cw_ckb ckb 0 10f
cw_ckd ckd 0 15f
cw_ckdb ckdb 0 15f
cw_wph wph 0 10f
cw_wpre_n wpre_n 0 10f
cw_wde wde 0 30f
cload_rd0 rd0 0 10f
cload_rd1 rd1 0 10f
cload_rd2 rd2 0 10f
cload_rd3 rd3 0 10f
cload_rd4 rd4 0 10f
cload_rd5 rd5 0 10f
cload_rd6 rd6 0 10f
cload_rd7 rd7 0 10f
cload_rd8 rd8 0 10f
cload_rd9 rd9 0 10f
cload_rd10 rd10 0 10f
cload_rd11 rd11 0 10f
cload_rd12 rd12 0 10f
cload_rd13 rd13 0 10f
cload_rd14 rd14 0 10f
cload_rd15 rd15 0 10f

* START
.ic v(xcell_0_0.q)={vddao} v(xcell_0_0.qb)=0 v(xcell_0_15.q)={vddao} v(xcell_0_15.qb)=0
.ic v(xcell_1_0.q)=0 v(xcell_1_0.qb)={vddao}
.ic v(xcell_2_0.q)=0 v(xcell_2_0.qb)={vddao}
.ic v(xcell_3_0.q)=0 v(xcell_3_0.qb)={vddao}
.ic v(xcell_4_0.q)=0 v(xcell_4_0.qb)={vddao}
.ic v(xcell_5_0.q)=0 v(xcell_5_0.qb)={vddao}
.ic v(xcell_6_0.q)=0 v(xcell_6_0.qb)={vddao}
.ic v(xcell_7_0.q)=0 v(xcell_7_0.qb)={vddao}
.ic v(xcell_8_0.q)=0 v(xcell_8_0.qb)={vddao}
.ic v(xcell_9_0.q)=0 v(xcell_9_0.qb)={vddao}
.ic v(xcell_10_0.q)=0 v(xcell_10_0.qb)={vddao}
.ic v(xcell_11_0.q)=0 v(xcell_11_0.qb)={vddao}
.ic v(xcell_12_0.q)=0 v(xcell_12_0.qb)={vddao}
.ic v(xcell_13_0.q)=0 v(xcell_13_0.qb)={vddao}
.ic v(xcell_14_0.q)=0 v(xcell_14_0.qb)={vddao}
.ic v(xcell_15_0.q)=0 v(xcell_15_0.qb)={vddao}
.ic v(xcell_1_15.q)=0 v(xcell_1_15.qb)={vddao}
.ic v(xcell_2_15.q)=0 v(xcell_2_15.qb)={vddao}
.ic v(xcell_3_15.q)=0 v(xcell_3_15.qb)={vddao}
.ic v(xcell_4_15.q)=0 v(xcell_4_15.qb)={vddao}
.ic v(xcell_5_15.q)=0 v(xcell_5_15.qb)={vddao}
.ic v(xcell_6_15.q)=0 v(xcell_6_15.qb)={vddao}
.ic v(xcell_7_15.q)=0 v(xcell_7_15.qb)={vddao}
.ic v(xcell_8_15.q)=0 v(xcell_8_15.qb)={vddao}
.ic v(xcell_9_15.q)=0 v(xcell_9_15.qb)={vddao}
.ic v(xcell_10_15.q)=0 v(xcell_10_15.qb)={vddao}
.ic v(xcell_11_15.q)=0 v(xcell_11_15.qb)={vddao}
.ic v(xcell_12_15.q)=0 v(xcell_12_15.qb)={vddao}
.ic v(xcell_13_15.q)=0 v(xcell_13_15.qb)={vddao}
.ic v(xcell_14_15.q)=0 v(xcell_14_15.qb)={vddao}
.ic v(xcell_15_15.q)=0 v(xcell_15_15.qb)={vddao}

.control
set num_threads=1
save vddp sle xsense0.so xsense15.so rd0 rd15

* The second read is timed, after the first has settled every node from the start.
tran 10p 20n 0 20p uic
let half = 0.5*vecmax(v(vddp))
let failures = 0
let t_open = -1
meas tran t_open when v(sle)=$&half rise=1 td=12n
if t_open lt 0
  let failures = failures + 1
end
let margin = 1
foreach bit 0 15
  let t_sense = -1
  meas tran t_sense when v(xsense{$bit}.so)=$&half rise=1 td=12n
  if t_sense lt 0
    let failures = failures + 1
  end
  let x = t_open - t_sense
  let margin = margin + (x - margin)*(x lt margin)
  let level = -1
  meas tran level find v(rd{$bit}) at=19.5n
  if level lt half
    let failures = failures + 1
  end
end

* FIGURES
* A failed measure or a wrong RD turns the margin to -9999 ps, so the row cannot pass.
if failures gt 0
  let margin = -9999e-12
end
let value = margin*1e12
echo "sense_to_latch_ps = $&value"
echo "measure_failures = $&failures"
.endc
.end

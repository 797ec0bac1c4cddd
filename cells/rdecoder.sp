.subckt rdecoder a0 a0b a1 a1b a2 a2b a3 a3b ph pre_n en clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vss

* PREDECODE GROUPS AND ROW ENABLE
* One replica line serves both groups, since every predecode line is the same gate with
* the same load.
xgroup_a a0 a0b a1 a1b ph pre_n pa0 pa1 pa2 pa3 vddp vss predecoder
xgroup_b a2 a2b a3 a3b ph pre_n pb0 pb1 pb2 pb3 vddp vss predecoder
xenable ph pre_n en wlen vddp vss row_enable

* ROWS
xrow0 pa0 pb0 wlen wl0 vddp vss row_driver
xrow1 pa1 pb0 wlen wl1 vddp vss row_driver
xrow2 pa2 pb0 wlen wl2 vddp vss row_driver
xrow3 pa3 pb0 wlen wl3 vddp vss row_driver
xrow4 pa0 pb1 wlen wl4 vddp vss row_driver
xrow5 pa1 pb1 wlen wl5 vddp vss row_driver
xrow6 pa2 pb1 wlen wl6 vddp vss row_driver
xrow7 pa3 pb1 wlen wl7 vddp vss row_driver
xrow8 pa0 pb2 wlen wl8 vddp vss row_driver
xrow9 pa1 pb2 wlen wl9 vddp vss row_driver
xrow10 pa2 pb2 wlen wl10 vddp vss row_driver
xrow11 pa3 pb2 wlen wl11 vddp vss row_driver
xrow12 pa0 pb3 wlen wl12 vddp vss row_driver
xrow13 pa1 pb3 wlen wl13 vddp vss row_driver
xrow14 pa2 pb3 wlen wl14 vddp vss row_driver
xrow15 pa3 pb3 wlen wl15 vddp vss row_driver

* CLAMPS
xclamp0 wl0 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ wl_clamp, minimum, since it only holds a wordline with its driver off
xclamp1 wl1 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp2 wl2 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp3 wl3 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp4 wl4 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp5 wl5 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp6 wl6 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp7 wl7 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp8 wl8 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp9 wl9 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp10 wl10 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp11 wl11 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp12 wl12 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp13 wl13 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp14 wl14 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp15 wl15 clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends rdecoder

.subckt predecoder a0 a0b a1 a1b ph pre_n p0 p1 p2 p3 vddp vss

* LINE 0
xpre_line0 line0 pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, since it has the whole low phase to precharge and loads pre_n nine times
xkeep_line0 line0 line0_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, a few percent of one pull-down branch
xna_line0 line0 a0 line0_foot vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=0.42 $ line_dynamic, in series with the foot, scaled down with the lighter buffer that it drives
xnb_line0 line0 a1 line0_foot vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0 pd=2.58 ps=0 $ parallel branch on the same foot diffusion
xfoot_line0 line0_foot ph vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0 as=0.29 pd=0 ps=2.58 $ same width as a data device, loads ph nine times
xbn_line0 line0_buffer line0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ line_buffer at minimum, since only its rise is timed and its fall has the whole low phase
xbp_line0 line0_buffer line0 vddp vddp sky130_fd_pr__pfet_01v8 w=2.91 l=0.15 ad=0.844 as=0.844 pd=6.4 ps=6.4 $ line_buffer, scaled down with the lighter driver that it drives
xdn_line0 p0 line0_buffer vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ line_driver, four row gates and 16 to 19 fF of drawn line, well below its logical-effort size to save switched charge
xdp_line0 p0 line0_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ line_driver, small since the line only recovers in the low phase

* LINE 1
xpre_line1 line1 pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xkeep_line1 line1 line1_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xna_line1 line1 a0b line1_foot vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=0.42 $ as in line 0
xnb_line1 line1 a1 line1_foot vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0 pd=2.58 ps=0 $ as in line 0
xfoot_line1 line1_foot ph vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0 as=0.29 pd=0 ps=2.58 $ as in line 0
xbn_line1 line1_buffer line1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xbp_line1 line1_buffer line1 vddp vddp sky130_fd_pr__pfet_01v8 w=2.91 l=0.15 ad=0.844 as=0.844 pd=6.4 ps=6.4 $ as in line 0
xdn_line1 p1 line1_buffer vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ as in line 0
xdp_line1 p1 line1_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in line 0

* LINE 2
xpre_line2 line2 pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xkeep_line2 line2 line2_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xna_line2 line2 a0 line2_foot vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=0.42 $ as in line 0
xnb_line2 line2 a1b line2_foot vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0 pd=2.58 ps=0 $ as in line 0
xfoot_line2 line2_foot ph vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0 as=0.29 pd=0 ps=2.58 $ as in line 0
xbn_line2 line2_buffer line2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xbp_line2 line2_buffer line2 vddp vddp sky130_fd_pr__pfet_01v8 w=2.91 l=0.15 ad=0.844 as=0.844 pd=6.4 ps=6.4 $ as in line 0
xdn_line2 p2 line2_buffer vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ as in line 0
xdp_line2 p2 line2_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in line 0

* LINE 3
xpre_line3 line3 pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xkeep_line3 line3 line3_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xna_line3 line3 a0b line3_foot vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=0.42 $ as in line 0
xnb_line3 line3 a1b line3_foot vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0 pd=2.58 ps=0 $ as in line 0
xfoot_line3 line3_foot ph vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0 as=0.29 pd=0 ps=2.58 $ as in line 0
xbn_line3 line3_buffer line3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xbp_line3 line3_buffer line3 vddp vddp sky130_fd_pr__pfet_01v8 w=2.91 l=0.15 ad=0.844 as=0.844 pd=6.4 ps=6.4 $ as in line 0
xdn_line3 p3 line3_buffer vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ as in line 0
xdp_line3 p3 line3_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in line 0

.ends predecoder

.subckt row_enable ph pre_n en wlen vddp vss

* REPLICA LINE
xpre_replica replica pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in the lines
xkeep_replica replica replica_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in the lines
xna_replica replica vddp replica_foot vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=0.42 $ as in the lines, gate tied on like the one mismatch of the slowest line
xnb_replica replica vss replica_foot vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0 pd=2.58 ps=0 $ as in the lines, gate tied off
xfoot_replica replica_foot ph vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0 as=0.29 pd=0 ps=2.58 $ as in the lines
xbn_replica replica_buffer replica vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in the lines
xbp_replica replica_buffer replica vddp vddp sky130_fd_pr__pfet_01v8 w=2.91 l=0.15 ad=0.844 as=0.844 pd=6.4 ps=6.4 $ as in the lines
xdn_replica replica_out replica_buffer vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ as in the lines, into the same row gate load and wire
xdp_replica replica_out replica_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in the lines

* REPLICA LOAD
xload_n0 vss replica_out vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ gate of one row_nand3 input
xload_p0 vddp replica_out vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate of one row_nand3 input
xload_n1 vss replica_out vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as above
xload_p1 vddp replica_out vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
xload_n2 vss replica_out vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as above
xload_p2 vddp replica_out vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
xload_n3 vss replica_out vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as above
xload_p3 vddp replica_out vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above

* ROW ENABLE
xsense_n done replica_out vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ replica_sense at three times the unit, since the drawn done node made its stage the slowest
xsense_p done replica_out vddp vddp sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ replica_sense
xwn_done wlen_n done wlen_mid2 vss sky130_fd_pr__nfet_01v8 w=3.49 l=0.15 ad=1.012 as=0.733 pd=7.56 ps=0.42 $ wlen_nand3, done arrives last so it sits at the top. The stack and the driver's PMOS sit below their logical-effort sizes, which saves charge and keeps wlen_margin, since the lighter wlen_n would otherwise raise WLEN sooner
xwn_en wlen_mid2 en wlen_mid1 vss sky130_fd_pr__nfet_01v8 w=3.49 l=0.15 ad=0 as=0.733 pd=0 ps=0.42 $ wlen_nand3
xwn_ph wlen_mid1 ph vss vss sky130_fd_pr__nfet_01v8 w=3.49 l=0.15 ad=0 as=1.012 pd=0 ps=7.56 $ wlen_nand3
xwp_done wlen_n done vddp vddp sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.397 as=0.397 pd=3.32 ps=3.32 $ wlen_nand3 at half, since ph ends the row enable before done or en falls
xwp_en wlen_n en vddp vddp sky130_fd_pr__pfet_01v8 w=1.37 l=0.15 ad=0.397 as=0.397 pd=3.32 ps=3.32 $ as xwp_done
xwp_ph wlen_n ph vddp vddp sky130_fd_pr__pfet_01v8 w=2.74 l=0.15 ad=0.794 as=0.794 pd=6.06 ps=6.06 $ wlen_nand3, ends the row enable at the phase end, kept so that the wordline falls no later
xdn_wlen wlen wlen_n vss vss sky130_fd_pr__nfet_01v8 w=4.15 l=0.15 ad=1.204 as=1.204 pd=8.88 ps=8.88 $ wlen_driver at three quarters of its logical-effort size, still enough to drop WLEN at the phase end ahead of the bitline precharge, since its gate is light
xdp_wlen wlen wlen_n vddp vddp sky130_fd_pr__pfet_01v8 w=9.4 l=0.15 ad=2.726 as=2.726 pd=19.38 ps=19.38 $ wlen_driver, 16 row gates and 33 fF of drawn line, below its logical-effort size as the stack is
.ends row_enable

.subckt row_driver pa pb wlen wl vddp vss

* ROW GATE
xn_wlen wl_n wlen mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.265 pd=3.1 ps=0.42 $ row_nand3 stack at the unit width, a fifth under its logical-effort size, which saves 0.09 pJ a read on WLEN and the lines for 18 ps at slow. wlen arrives last, so it sits at the top
xn_pb mid2 pb mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0 as=0.265 pd=0 ps=0.42 $ row_nand3
xn_pa mid1 pa vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0 as=0.365 pd=0 ps=3.1 $ row_nand3
xp_wlen wl_n wlen vddp vddp sky130_fd_pr__pfet_01v8 w=1.09 l=0.15 ad=0.316 as=0.316 pd=2.76 ps=2.76 $ row_nand3, releases the wordline ahead of the bitline precharge
xp_pb wl_n pb vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ row_nand3 at minimum, it only holds wl_n high in unselected rows and loads a line
xp_pa wl_n pa vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xp_pb

* WORDLINE DRIVER
xn_wl wl wl_n vss vss sky130_fd_pr__nfet_01v8 w=1.99 l=0.15 ad=0.577 as=0.577 pd=4.56 ps=4.56 $ row_driver size 4.74, 4% over its logical-effort size for 17 read access gates of 0.42 um and the extracted 21.8 fF of wordline
xp_wl wl wl_n vddp vddp sky130_fd_pr__pfet_01v8 w=3.98 l=0.15 ad=1.158 as=1.158 pd=8.54 ps=8.54 $ row_driver
.ends row_driver

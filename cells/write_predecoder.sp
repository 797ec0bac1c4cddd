.subckt write_predecoder a0 a0b a1 a1b ph pre_n en p0 p1 p2 p3 wlen vddp vss

* LINE 0
xpre_line0 line0 pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the line has the whole high phase to precharge
xkeep_line0 line0 line0_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, as in the read port
xna_line0 line0 a0 line0_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.176 pd=2.26 ps=0.42 $ half the read port's, the write port evaluates through the 5 ns low phase
xnb_line0 line0 a1 line0_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0 pd=2.26 ps=0 $ parallel branch on the same foot diffusion
xfoot_line0 line0_foot ph vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0 as=0.244 pd=0 ps=2.26 $ same width as a data device
xbn_line0 line0_buffer line0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, also the keeper feedback
xbp_line0 line0_buffer line0 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum at a 2 to 1 ratio
xdn_line0 p0 line0_buffer vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ four small row gates and 6 fF
xdp_line0 p0 line0_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ line driver

* LINE 1
xpre_line1 line1 pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xkeep_line1 line1 line1_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xna_line1 line1 a0b line1_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.176 pd=2.26 ps=0.42 $ as in line 0
xnb_line1 line1 a1 line1_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0 pd=2.26 ps=0 $ as in line 0
xfoot_line1 line1_foot ph vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0 as=0.244 pd=0 ps=2.26 $ as in line 0
xbn_line1 line1_buffer line1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xbp_line1 line1_buffer line1 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as in line 0
xdn_line1 p1 line1_buffer vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as in line 0
xdp_line1 p1 line1_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as in line 0

* LINE 2
xpre_line2 line2 pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xkeep_line2 line2 line2_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xna_line2 line2 a0 line2_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.176 pd=2.26 ps=0.42 $ as in line 0
xnb_line2 line2 a1b line2_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0 pd=2.26 ps=0 $ as in line 0
xfoot_line2 line2_foot ph vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0 as=0.244 pd=0 ps=2.26 $ as in line 0
xbn_line2 line2_buffer line2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xbp_line2 line2_buffer line2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as in line 0
xdn_line2 p2 line2_buffer vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as in line 0
xdp_line2 p2 line2_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as in line 0

* LINE 3
xpre_line3 line3 pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xkeep_line3 line3 line3_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xna_line3 line3 a0b line3_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.176 pd=2.26 ps=0.42 $ as in line 0
xnb_line3 line3 a1b line3_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0 pd=2.26 ps=0 $ as in line 0
xfoot_line3 line3_foot ph vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0 as=0.244 pd=0 ps=2.26 $ as in line 0
xbn_line3 line3_buffer line3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xbp_line3 line3_buffer line3 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as in line 0
xdn_line3 p3 line3_buffer vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as in line 0
xdp_line3 p3 line3_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as in line 0

* REPLICA LINE
xpre_replica replica pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in the lines
xkeep_replica replica replica_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in the lines
xna_replica replica vddp replica_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.176 pd=2.26 ps=0.42 $ as in the lines, gate tied on like the one mismatch of the slowest line
xnb_replica replica vss replica_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0 pd=2.26 ps=0 $ as in the lines, gate tied off
xfoot_replica replica_foot ph vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0 as=0.244 pd=0 ps=2.26 $ as in the lines
xbn_replica replica_buffer replica vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in the lines
xbp_replica replica_buffer replica vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as in the lines
xdn_replica replica_out replica_buffer vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as in the lines, into the same row gate load and wire
xdp_replica replica_out replica_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as in the lines

* REPLICA LOAD
xload_n0 vss replica_out vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ gate of one write row gate input
xload_p0 vddp replica_out vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate of one write row gate input
xload_n1 vss replica_out vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as above
xload_p1 vddp replica_out vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
xload_n2 vss replica_out vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as above
xload_p2 vddp replica_out vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
xload_n3 vss replica_out vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as above
xload_p3 vddp replica_out vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
cw_replica replica_out vss 6f $ the 6 fF wire estimate of a predecode line

* ROW ENABLE
* The row enable path is sized by logical effort for 16 row gates and 6 fF of wire, so
* WLEN still falls well ahead of the predecode precharge at the end of the write phase.
xsense_n done replica_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit size
xsense_p done replica_out vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit size
xwn_done wlen_n done wlen_mid2 vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 ad=0.766 as=0.554 pd=5.86 ps=0.42 $ wlen_nand3, done arrives last so it sits at the top
xwn_en wlen_mid2 en wlen_mid1 vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 ad=0 as=0.554 pd=0 ps=0.42 $ wlen_nand3
xwn_ph wlen_mid1 ph vss vss sky130_fd_pr__nfet_01v8 w=2.64 l=0.15 ad=0 as=0.766 pd=0 ps=5.86 $ wlen_nand3
xwp_done wlen_n done vddp vddp sky130_fd_pr__pfet_01v8 w=1.76 l=0.15 ad=0.51 as=0.51 pd=4.1 ps=4.1 $ wlen_nand3
xwp_en wlen_n en vddp vddp sky130_fd_pr__pfet_01v8 w=1.76 l=0.15 ad=0.51 as=0.51 pd=4.1 ps=4.1 $ wlen_nand3
xwp_ph wlen_n ph vddp vddp sky130_fd_pr__pfet_01v8 w=1.76 l=0.15 ad=0.51 as=0.51 pd=4.1 ps=4.1 $ ends the row enable at the phase end
xdn_wlen wlen wlen_n vss vss sky130_fd_pr__nfet_01v8 w=4.09 l=0.15 ad=1.186 as=1.186 pd=8.76 ps=8.76 $ wlen_driver, for a fast fall at the phase end
xdp_wlen wlen wlen_n vddp vddp sky130_fd_pr__pfet_01v8 w=8.18 l=0.15 ad=2.372 as=2.372 pd=16.94 ps=16.94 $ wlen_driver
.ends write_predecoder

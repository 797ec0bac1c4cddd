.subckt write_row_enable ph pre_n en wlen vddp vss

* REPLICA LINE
xpre_replica replica pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in the predecode lines
xkeep_replica replica replica_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in the predecode lines
xna_replica replica vddp replica_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.176 pd=2.26 ps=0.42 $ as in the predecode lines, gate tied on like the one mismatch of the slowest line
xnb_replica replica vss replica_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0 pd=2.26 ps=0 $ as in the predecode lines, gate tied off
xfoot_replica replica_foot ph vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0 as=0.244 pd=0 ps=2.26 $ as in the predecode lines
xbn_replica replica_buffer replica vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in the predecode lines
xbp_replica replica_buffer replica vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as in the predecode lines
xdn_replica replica_out replica_buffer vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as in the predecode lines, into the same row gate load and wire
xdp_replica replica_out replica_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as in the predecode lines

* REPLICA LOAD
xload_n0 vss replica_out vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ gate of one write row gate input
xload_p0 vddp replica_out vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate of one write row gate input
xload_n1 vss replica_out vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as above
xload_p1 vddp replica_out vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
xload_n2 vss replica_out vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as above
xload_p2 vddp replica_out vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
xload_n3 vss replica_out vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ as above
xload_p3 vddp replica_out vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as above
cw_replica replica_out vss 18f $ as a predecode line, from the read decoder's extraction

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
.ends write_row_enable

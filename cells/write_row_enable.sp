.subckt write_row_enable ph pre_n en wlen vddp vss

* REPLICA LINE
xpre_replica replica pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in the predecode lines
xkeep_replica replica replica_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in the predecode lines
xna_replica replica vddp replica_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=0.42 $ as in the predecode lines, gate tied on like the one mismatch of the slowest line
xnb_replica replica vss replica_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0 pd=1.42 ps=0 $ as in the predecode lines, gate tied off
xfoot_replica replica_foot ph vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ as in the predecode lines
xbn_replica replica_buffer replica vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in the predecode lines
xbp_replica replica_buffer replica vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as in the predecode lines
xdn_replica replica_out replica_buffer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in the predecode lines, into the same row gate load and wire
xdp_replica replica_out replica_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as in the predecode lines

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
* The row enable path is at half its logical-effort size for 16 minimum row gates and
* 34 fF of wire. WLEN still falls well ahead of the predecode precharge at the end of the
* write phase, and the write phase has most of its 5 ns to spare.
xsense_n done replica_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit size
xsense_p done replica_out vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit size
xwn_done wlen_n done wlen_mid2 vss sky130_fd_pr__nfet_01v8 w=1.32 l=0.15 ad=0.383 as=0.277 pd=3.22 ps=0.42 $ wlen_nand3, done arrives last so it sits at the top
xwn_en wlen_mid2 en wlen_mid1 vss sky130_fd_pr__nfet_01v8 w=1.32 l=0.15 ad=0 as=0.277 pd=0 ps=0.42 $ wlen_nand3
xwn_ph wlen_mid1 ph vss vss sky130_fd_pr__nfet_01v8 w=1.32 l=0.15 ad=0 as=0.383 pd=0 ps=3.22 $ wlen_nand3
xwp_done wlen_n done vddp vddp sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.255 as=0.255 pd=2.42 ps=2.42 $ wlen_nand3
xwp_en wlen_n en vddp vddp sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.255 as=0.255 pd=2.42 ps=2.42 $ wlen_nand3
xwp_ph wlen_n ph vddp vddp sky130_fd_pr__pfet_01v8 w=0.88 l=0.15 ad=0.255 as=0.255 pd=2.42 ps=2.42 $ ends the row enable at the phase end
xdn_wlen wlen wlen_n vss vss sky130_fd_pr__nfet_01v8 w=2.05 l=0.15 ad=0.595 as=0.595 pd=4.68 ps=4.68 $ wlen_driver, falls four gates ahead of the predecode precharge
xdp_wlen wlen wlen_n vddp vddp sky130_fd_pr__pfet_01v8 w=4.09 l=0.15 ad=1.186 as=1.186 pd=8.76 ps=8.76 $ wlen_driver
.ends write_row_enable

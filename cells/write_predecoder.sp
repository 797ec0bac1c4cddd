.subckt write_predecoder a0 a0b a1 a1b ph pre_n p0 p1 p2 p3 vddp vss

* LINE 0
xpre_line0 line0 pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the line has the whole high phase to precharge
xkeep_line0 line0 line0_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel, as in the read port
xna_line0 line0 a0 line0_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=0.42 $ minimum, the write port evaluates through the 5 ns low phase
xnb_line0 line0 a1 line0_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0 pd=1.42 ps=0 $ parallel branch on the same foot diffusion
xfoot_line0 line0_foot ph vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ same width as a data device
xbn_line0 line0_buffer line0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, also the keeper feedback
xbp_line0 line0_buffer line0 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum at a 2 to 1 ratio
xdn_line0 p0 line0_buffer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, four minimum row gates and 18 fF of wire have the low phase to fall
xdp_line0 p0 line0_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ line driver, twice the NMOS

* LINE 1
xpre_line1 line1 pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xkeep_line1 line1 line1_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xna_line1 line1 a0b line1_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=0.42 $ as in line 0
xnb_line1 line1 a1 line1_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0 pd=1.42 ps=0 $ as in line 0
xfoot_line1 line1_foot ph vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ as in line 0
xbn_line1 line1_buffer line1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xbp_line1 line1_buffer line1 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as in line 0
xdn_line1 p1 line1_buffer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xdp_line1 p1 line1_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as in line 0

* LINE 2
xpre_line2 line2 pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xkeep_line2 line2 line2_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xna_line2 line2 a0 line2_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=0.42 $ as in line 0
xnb_line2 line2 a1b line2_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0 pd=1.42 ps=0 $ as in line 0
xfoot_line2 line2_foot ph vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ as in line 0
xbn_line2 line2_buffer line2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xbp_line2 line2_buffer line2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as in line 0
xdn_line2 p2 line2_buffer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xdp_line2 p2 line2_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as in line 0

* LINE 3
xpre_line3 line3 pre_n vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xkeep_line3 line3 line3_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xna_line3 line3 a0b line3_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=0.42 $ as in line 0
xnb_line3 line3 a1b line3_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0 pd=1.42 ps=0 $ as in line 0
xfoot_line3 line3_foot ph vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ as in line 0
xbn_line3 line3_buffer line3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xbp_line3 line3_buffer line3 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as in line 0
xdn_line3 p3 line3_buffer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as in line 0
xdp_line3 p3 line3_buffer vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as in line 0
.ends write_predecoder

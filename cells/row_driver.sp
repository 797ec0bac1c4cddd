.subckt row_driver pa pb wlen wl vddp vss

* ROW GATE
xn_wlen wl_n wlen mid2 vss sky130_fd_pr__nfet_01v8 w=1.44 l=0.15 ad=0.418 as=0.302 pd=3.46 ps=0.42 $ row_nand3 size 1.14, wlen arrives last so it sits at the top
xn_pb mid2 pb mid1 vss sky130_fd_pr__nfet_01v8 w=1.44 l=0.15 ad=0 as=0.302 pd=0 ps=0.42 $ row_nand3
xn_pa mid1 pa vss vss sky130_fd_pr__nfet_01v8 w=1.44 l=0.15 ad=0 as=0.418 pd=0 ps=3.46 $ row_nand3
xp_wlen wl_n wlen vddp vddp sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 ad=0.278 as=0.278 pd=2.5 ps=2.5 $ row_nand3, releases the wordline at the phase end
xp_pb wl_n pb vddp vddp sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 ad=0.278 as=0.278 pd=2.5 ps=2.5 $ row_nand3
xp_pa wl_n pa vddp vddp sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 ad=0.278 as=0.278 pd=2.5 ps=2.5 $ row_nand3

* WORDLINE DRIVER
xn_wl wl wl_n vss vss sky130_fd_pr__nfet_01v8 w=2.24 l=0.15 ad=0.65 as=0.65 pd=5.06 ps=5.06 $ row_driver size 5.33, 16 um of access gates and 8 fF
xp_wl wl wl_n vddp vddp sky130_fd_pr__pfet_01v8 w=4.47 l=0.15 ad=1.3 as=1.3 pd=9.52 ps=9.52 $ row_driver
.ends row_driver

.subckt write_row_driver pa pb wlen wl vddp vss

* ROW GATE
xn_wlen wl_n wlen mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=0.42 $ three in series at minimum, the write phase leaves time
xn_pb mid2 pb mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.088 pd=0 ps=0.42 $ as above
xn_pa mid1 pa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ as above
xp_wlen wl_n wlen vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, releases the wordline at the phase end
xp_pb wl_n pb vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xp_pa wl_n pa vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* WORDLINE DRIVER
xn_wl wl wl_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 access gates and the drawn 22 fF, with the write phase to spare
xp_wl wl wl_n vddp vddp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS
.ends write_row_driver

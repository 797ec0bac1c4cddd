.subckt wl_clamp wl clamp vss
* minimum device, since it only holds a wordline with its driver off
xm1 wl clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends wl_clamp

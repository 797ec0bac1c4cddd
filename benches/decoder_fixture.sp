.subckt bench_inverter a y vddp vss n=0.42 p=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={n} l=0.15 ad={n*0.29} as={n*0.29} pd={2*(n+0.29)} ps={2*(n+0.29)}
xp y a vddp vddp sky130_fd_pr__pfet_01v8 w={p} l=0.15 ad={p*0.29} as={p*0.29} pd={2*(p+0.29)} ps={2*(p+0.29)}
.ends bench_inverter

.subckt bench_nand2 a b y vddp vss n=0.84 p=0.84
xna y a mid vss sky130_fd_pr__nfet_01v8 w={n} l=0.15 ad={n*0.29} as={n*0.21} pd={2*(n+0.29)} ps=0.42
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={n} l=0.15 ad=0 as={n*0.29} pd=0 ps={2*(n+0.29)}
xpa y a vddp vddp sky130_fd_pr__pfet_01v8 w={p} l=0.15 ad={p*0.29} as={p*0.29} pd={2*(p+0.29)} ps={2*(p+0.29)}
xpb y b vddp vddp sky130_fd_pr__pfet_01v8 w={p} l=0.15 ad={p*0.29} as={p*0.29} pd={2*(p+0.29)} ps={2*(p+0.29)}
.ends bench_nand2

* The read access gates of 16 cells and the replica stack, 0.42 um each as in cells/bitcell.sp,
* with source and drain grounded so that each shows its full channel.
.subckt read_row_load wl vss
xaccess0 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaccess1 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaccess2 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaccess3 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaccess4 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaccess5 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaccess6 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaccess7 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaccess8 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaccess9 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaccess10 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaccess11 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaccess12 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaccess13 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaccess14 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaccess15 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaccess16 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwire wl vss 19.7f $ the array's read wordline wire, 19.6 to 19.7 fF on each of rwl0 to rwl15 in signoff extract signoff/array.toml array, coupling included
.ends read_row_load

* LITERALS
xliteral0b address0_in a0b vddp 0 bench_inverter n=1.0 p=2.0
xliteral0 a0b a0 vddp 0 bench_inverter n=1.0 p=2.0
xliteral1b address1_in a1b vddp 0 bench_inverter n=1.0 p=2.0
xliteral1 a1b a1 vddp 0 bench_inverter n=1.0 p=2.0
xliteral2b address2_in a2b vddp 0 bench_inverter n=1.0 p=2.0
xliteral2 a2b a2 vddp 0 bench_inverter n=1.0 p=2.0
xliteral3b address3_in a3b vddp 0 bench_inverter n=1.0 p=2.0
xliteral3 a3b a3 vddp 0 bench_inverter n=1.0 p=2.0
xenable_b enable_in enable_b vddp 0 bench_inverter
xenable enable_b en vddp 0 bench_inverter n=1.0 p=2.0

* PHASE STAND-IN
* ph is CLK after four inverters. pre_n is the NAND of CLK inverted once and seven times,
* so it rises two gates before ph and falls four gates after it.
xclock1 clk clock1 vddp 0 bench_inverter n=1.5 p=3.0
xclock2 clock1 clock2 vddp 0 bench_inverter n=2.0 p=4.0
xclock3 clock2 clock3 vddp 0 bench_inverter n=1.5 p=3.0
xclock4 clock3 ph vddp 0 bench_inverter n=4.0 p=8.0 $ nine feet, the wlen gate and the drawn ph line, about 70 fF
xlate3 clock2 late3 vddp 0 bench_inverter
xlate4 late3 late4 vddp 0 bench_inverter
xlate5 late4 late5 vddp 0 bench_inverter
xlate6 late5 late6 vddp 0 bench_inverter
xlate7 late6 late7 vddp 0 bench_inverter n=0.84 p=1.68
xprecharge clock1 late7 pre_n vddp 0 bench_nand2 n=2.0 p=3.0 $ nine precharge gates and the drawn pre_n line, about 50 fF

* DECODER
* The decoder has a supply source of its own, so that its energy is measured apart from the fixture's.
xdut a0 a0b a1 a1b a2 a2b a3 a3b ph pre_n en clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 decoder_supply 0 rdecoder

* WORDLINE LOADS
xload0 wl0 0 read_row_load
xload1 wl1 0 read_row_load
xload2 wl2 0 read_row_load
xload3 wl3 0 read_row_load
xload4 wl4 0 read_row_load
xload5 wl5 0 read_row_load
xload6 wl6 0 read_row_load
xload7 wl7 0 read_row_load
xload8 wl8 0 read_row_load
xload9 wl9 0 read_row_load
xload10 wl10 0 read_row_load
xload11 wl11 0 read_row_load
xload12 wl12 0 read_row_load
xload13 wl13 0 read_row_load
xload14 wl14 0 read_row_load
xload15 wl15 0 read_row_load

.subckt phase_gen clk req weq guard ck ckb ckd ckdb rph rpre_n wph wpre_n ren wen wde sle sleb vddp vss
* Edges are counted in gate delays from the CLK pin. rph follows CLK after four,
* wph follows its inverse after five. Each precharge rises two gates before its foot
* turns on and falls four gates after it turns off, so wlen (two gates after its phase)
* is down before any predecode line recovers.

* CLK INPUT
* drives four branches, about 50 fF, and loads the 1 kOhm pin with about 13 fF
xp1 n1 clk vddp vddp sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn1 n1 clk vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* six branches, about 45 fF
xp2 n2 n1 vddp vddp sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* FLOP AND LATCH CLOCKS
* five flops and five latches, about 40 fF with wire
xp3 ck n1 vddp vddp sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3 ck n1 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the same load as ck
xp4 ckb n2 vddp vddp sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4 ckb n2 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DATA FLOP CLOCKS
* The write-data flops take their clock two gates after ck, so that d cannot change
* until the write drivers (disabled three gates after CLK rise) are off.
xp26 e3 n2 vddp vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn26 e3 n2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 16 flops, about 60 fF with wire
xp27 ckd e3 vddp vddp sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn27 ckd e3 vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp28 ckdb ckd vddp vddp sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn28 ckdb ckd vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* READ PHASE
* fanout about 3 into the phase driver
xp5 n3 n2 vddp vddp sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn5 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* feet and wlen gates of two groups, about 50 fF
xp6 rph n3 vddp vddp sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn6 rph n3 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LATE TAPS
* delay stages at minimum size
xp7 d3 n2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn7 d3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp8 d4 d3 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn8 d4 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp9 d5 d4 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn9 d5 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp10 d6 d5 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn10 d6 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* d7 is CLK inverted seven times and feeds a large NAND
xp11 d7 d6 vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xn11 d7 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* d8 is CLK after eight
xp12 d8 d7 vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xn12 d8 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* READ PRECHARGE
* 16 bitline and ten predecode precharge gates, about 60 fF
xp13a rpre_n n1 vddp vddp sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp13b rpre_n d7 vddp vddp sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn13a rpre_n n1 rpre_n_mid vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn13b rpre_n_mid d7 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WRITE PHASE
* fanout about 3 per stage
xp14 w3 n2 vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xn14 w3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp15 w4 w3 vddp vddp sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn15 w4 w3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* feet and wlen gates of two groups, about 50 fF
xp16 wph w4 vddp vddp sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn16 wph w4 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WRITE PRECHARGE
* ten predecode precharge gates, about 25 fF
xp17a wpre_n n2 vddp vddp sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp17b wpre_n d8 vddp vddp sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn17a wpre_n n2 wpre_n_mid vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn17b wpre_n_mid d8 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ROW ENABLES
xp18a reg_b req vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp18b reg_b guard vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn18a reg_b req reg_b_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn18b reg_b_mid guard vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* one wlen gate input and wire
xp19 ren reg_b vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xn19 ren reg_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp20a weg_b weq vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp20b weg_b guard vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn20a weg_b weq weg_b_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn20b weg_b_mid guard vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* one wlen gate input and the driver-enable NAND
xp21 wen weg_b vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xn21 wen weg_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* WRITE DRIVER ENABLE
* wde is taken from the first CLK stage so that it falls three gates after CLK rise,
* before the data flops (two clock stages and their clock-to-Q) change d.
* fanout about 4 into the enable driver
xp22a wde_b n1 vddp vddp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp22b wde_b wen vddp vddp sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn22a wde_b n1 wde_b_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn22b wde_b_mid wen vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 16 driver enables, about 100 fF with wire
xp23 wde wde_b vddp vddp sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn23 wde wde_b vss vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* SENSE LATCH ENABLE
* The enable is built from n2, not from rph, so that it closes at CLK fall plus four
* gates. The RE latch reopens at CLK fall and can change req about five gates later, and
* the bitline precharge starts at eight.
* 16 latch gates, about 30 fF
xp24a sleb n2 vddp vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp24b sleb req vddp vddp sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn24a sleb n2 sleb_mid vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn24b sleb_mid req vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 16 latch gates, about 30 fF
xp25 sle sleb vddp vddp sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn25 sle sleb vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends phase_gen

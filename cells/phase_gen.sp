.subckt phase_gen clk req weq guard rdone ck ckb ckd ckdb rph rpre_n wph wpre_n ren wen wde sle sleb vddp vddao vss
* Edges are counted in gate delays from the CLK pin. rph follows CLK after four,
* wph follows its inverse after five. Each precharge rises two gates before its foot
* turns on. The write precharge falls four gates after its foot turns off, so wlen (two
* gates after its phase) is down before any predecode line recovers. The read precharge
* falls six gates after its foot, since the read wordline takes four gates to fall and
* bitline precharge into a read stack that is still on wastes charge in every column.
* Only the read phase and the precharge release sit on the access path. The other
* branches run at a fanout of five to eight.

* CLK INPUT
xp1 n1 clk vddp vddp sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ about 25 fF on n1, fanout 4 on the access path
xn1 n1 clk vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ half the PMOS
xp2 n2 n1 vddp vddp sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ about 26 fF on n2 over seven branches, fanout 4
xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ half the PMOS

* FLOP AND LATCH CLOCKS
xp3 ck n1 vddp vddp sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ five flops, five latches and wire, about 28 fF, fanout 6
xn3 ck n1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ half the PMOS
xp4 ckb n2 vddp vddp sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ the same load as ck
xn4 ckb n2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ half the PMOS

* DATA FLOP CLOCKS
* The write-data flops take their clock two gates after ck, so that d cannot change
* until the write drivers (disabled three gates after CLK rise) are off.
xp26 e3 n2 vddp vddp sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ into the ckd stage, fanout 4
xn26 e3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ half the PMOS
xp27 ckd e3 vddp vddp sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ 16 flops, ckdb stage and wire, about 50 fF, fanout 9
xn27 ckd e3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ half the PMOS
xp28 ckdb ckd vddp vddp sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ 16 flops and wire, about 48 fF, fanout 9
xn28 ckdb ckd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ half the PMOS

* READ PHASE
xp5 n3 n2 vddp vddp sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ into the rph stage, fanout 4
xn5 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ half the PMOS
xp6 rph n3 vddp vddp sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14 $ nine feet, the wlen gate and the drawn line, about 55 fF, fanout 6
xn6 rph n3 vss vss sky130_fd_pr__nfet_01v8 w=1.89 l=0.15 ad=0.548 as=0.548 pd=4.36 ps=4.36 $ half the PMOS

* LATE TAPS
xp7 d3 n2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ delay stage at unit size
xn7 d3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
xp8 d4 d3 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as d3
xn8 d4 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
xp9 d5 d4 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as d3
xn9 d5 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
xp10 d6 d5 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as d3
xn10 d6 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
xp11 d7 d6 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as d3
xn11 d7 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
xp12 d8 d7 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ CLK after eight, one NAND input and d9, about 5 fF
xn12 d8 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
xp29 d9 d8 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ CLK inverted nine times, one NAND input, about 3 fF
xn29 d9 d8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit

* READ PRECHARGE
* Only the release at CLK rise is timed, so the n1 PMOS is wide and the rest are small.
xp13a rpre_n n1 vddp vddp sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ 17 bitline and nine predecode precharge gates and the drawn line, about 50 fF
xp13b rpre_n d9 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit, holds rpre_n through the high phase
xn13a rpre_n n1 rpre_n_mid vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.353 pd=3.94 ps=0.42 $ series pair, the whole low phase to precharge
xn13b rpre_n_mid d9 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0 as=0.487 pd=0 ps=3.94 $ series pair

* WRITE PHASE
xp14 w3 n2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit, the write phase is not on the access path
xn14 w3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
xp15 w4 w3 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit, into the wph stage
xn15 w4 w3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit
xp16 wph w4 vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ nine minimum feet, one wlen gate and the drawn-length line, about 40 fF, the write phase has time
xn16 wph w4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ half the PMOS

* WRITE PRECHARGE
xp17a wpre_n n2 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ nine minimum precharge gates and wire, about 14 fF
xp17b wpre_n d8 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit
xn17a wpre_n n2 wpre_n_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.176 pd=2.26 ps=0.42 $ series pair, the whole high phase to precharge
xn17b wpre_n_mid d8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0 as=0.244 pd=0 ps=2.26 $ series pair

* ROW ENABLES
xp18a reg_b req vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit, settled before CLK rise
xp18b reg_b guard vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit
xn18a reg_b req reg_b_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.176 pd=2.26 ps=0.42 $ series pair at twice the unit
xn18b reg_b_mid guard vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0 as=0.244 pd=0 ps=2.26 $ series pair
xp19 ren reg_b vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ one wlen gate input and wire
xn19 ren reg_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ half the PMOS
xp20a weg_b weq vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit, settled long before the write phase
xp20b weg_b guard vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ unit
xn20a weg_b weq weg_b_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.176 pd=2.26 ps=0.42 $ series pair at twice the unit
xn20b weg_b_mid guard vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0 as=0.244 pd=0 ps=2.26 $ series pair
xp21 wen weg_b vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ one wlen gate input and the driver-enable NAND
xn21 wen weg_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ half the PMOS

* ROW ENABLE HOLD
* With VDD up before VDDAO, GUARD and the clamps float, so each row enable is held low
* from VDDP by a PMOS whose gate is the VDDAO rail itself. With VDDAO up its gate sits at
* most 0.36 V below its source, and the long channel keeps that leakage near 60 pA.
xhold_r reg_b vddao vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, against the series pair when ren is high
xhold_w weg_b vddao vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as for ren

* WRITE DRIVER ENABLE
* wde is taken from the first CLK stage so that it falls three gates after CLK rise,
* before the data flops (two clock stages and their clock-to-Q) change d. Its driver
* is skewed toward that fall; the rise has the low phase to spare.
xp22a wde_b n1 vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ the timed edge, into the enable driver, fanout 4
xp22b wde_b wen vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the n1 PMOS
xn22a wde_b n1 wde_b_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.176 pd=2.26 ps=0.42 $ series pair, the untimed edge
xn22b wde_b_mid wen vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0 as=0.244 pd=0 ps=2.26 $ series pair
xp23 wde wde_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ half the NMOS, a slow rise in the low phase
xn23 wde wde_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 16 driver enables and wire, about 40 fF, fanout 6 on the fall

* SENSE LATCH ENABLE
* The latch opens when the replica column resolves and closes from n2, at CLK fall plus
* four gates, well ahead of the bitline precharge at eight.
xp24a sleb n2 vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ the closing edge, four gates ahead of the precharge
xp24b sleb rdone vddp vddp sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as the n2 PMOS
xn24a sleb rdone sleb_mid vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.706 pd=7.3 ps=0.42 $ the opening edge is on the access path, rdone last so at the top
xn24b sleb_mid n2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0 as=0.974 pd=0 ps=7.3 $ series pair
xp25 sle sleb vddp vddp sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ 16 latch gate pairs and wire, about 33 fF, fanout 5
xn25 sle sleb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ half the PMOS
.ends phase_gen

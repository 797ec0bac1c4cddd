.subckt bitcell wwl wbl wblb rwl rbl vddao vss

* LATCH
xpu1 q qb vddao vddao sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long for retention leakage, weak for write margin
xpd1 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the access width, holds q low with both bitlines high
xpu2 qb q vddao vddao sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long for retention leakage, weak for write margin
xpd2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the access width, holds qb low with both bitlines high

* WRITE ACCESS
xwa1 wbl wwl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0 pd=1.42 ps=0 $ minimum, still overpowers the long pull-up
xwa2 wblb wwl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0 pd=1.42 ps=0 $ minimum, still overpowers the long pull-up

* READ STACK
xra rbl rwl mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.088 pd=1.42 ps=1.26 $ minimum, the stack gives 63 uA at slow against 30 uA needed
xrd mid q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0.122 pd=0 ps=1.42 $ minimum, shares its drain with xra
.ends

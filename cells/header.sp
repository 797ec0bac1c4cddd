.subckt header hdr_weak_n hdr_n vdd vddp vddao vss
* The drivers sit on vddao and stay powered in sleep, so their PMOS are 0.25 um long
* (at ff and 85 C a 0.15 um pfet leaks about 44 nA/um). The banks are 0.25 um long for
* the same reason, with VDDP collapsed they see the full supply across them.

* WEAK BANK DRIVER
xp1 wb hdr_weak_n vddao vddao sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 wb hdr_weak_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fanout about 3 into the weak bank gate
xp2 wg wb vddao vddao sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 wg wb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WEAK BANK
* about 2 mA at typical into a discharged VDDP, so the rail charges in a few ns
* without the inrush of the full bank
xp3 vddp wg vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.25 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.58

* BANK GATE HOLD WITHOUT VDDAO
* With VDD up before VDDAO, both bank gates ride up with VDD to 0.7 to 0.9 V at slow, the
* banks barely conduct, and VDDP creeps to about 0.35 V with every periphery node at an
* undefined level. An inverter of the VDDAO rail on VDD pulls the weak bank's gate low until
* VDDAO passes about 0.9 V, so VDDP follows VDD through the weak bank, as at a wake-up, and
* the row drivers hold their wordlines. In sleep its output is low and the pull-down only
* leaks, so all three are long.
xp7 absent vddao vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ charges only the pull-down gate
xn7 absent vddao vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the pull-down off once VDDAO is up
xn8 wg absent vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ against the weak bank gate's coupling to the VDD ramp

* STRONG BANK DRIVER
xp4 sb hdr_n vddao vddao sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4 sb hdr_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 0.3 pF of bank gate, turned on in well under the half cycle it has
xp5 sg sb vddao vddao sky130_fd_pr__pfet_01v8 w=12.0 l=0.25 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xn5 sg sb vss vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.58

* STRONG BANK
* 160 um keeps the drop under 5% of VDD for the periphery's peak current of about 10 mA
* at slow, with VDDP's own capacitance absorbing the clock-edge spikes
xp6 vddp sg vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=16 ad=23.2 as=25.52 pd=176 ps=193.9
.ends header

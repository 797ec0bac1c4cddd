.subckt clamp_buffer a rst_n y vddao vss
* While VDDAO ramps, the sequencer's outputs sit near two thirds of the rail until it
* resolves near 1.2 V at slow, and no PMOS here conducts below about 1 V. So the output
* stage is a NAND with RST_N, which cannot pull CLAMP down during a reset, and a coupling
* device carries CLAMP up with the rail until the PMOS take over.

* INPUT STAGE
xp1 ab a vddao vddao sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in aon_buffer, 0.25 um for the leakage through sleep
xn1 ab a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, so a kit cell output drives the stage

* OUTPUT STAGE
xp2 y ab vddao vddao sky130_fd_pr__pfet_01v8 w=8.0 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice aon_buffer's, for the coupling device's 1 pF, and on in sleep
xp3 y rst_n vddao vddao sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds CLAMP at VDDAO through a reset
xn2 y ab mid vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.714 pd=7.38 ps=0.42 $ the one device off in sleep, about 0.2 nA at fast
xn3 mid rst_n vss vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.15 ad=0 as=1.972 pd=0 ps=14.18 $ twice xn2, so the stack is half again slower than xn2 alone

* RAMP COUPLING
* The gate sits on VDDAO and the well on CLAMP, so the device stays in accumulation. In
* sleep both ends are at VDDAO and it carries no current.
xcouple y vddao y y sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 1 pF against about 90 fF of clamp net to ground, so CLAMP follows nine tenths of the ramp
.ends clamp_buffer

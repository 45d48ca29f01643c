* pump switch well schemes for the one-stage study
* Every cell is one transfer switch from A (the side nearer ground) to Z, boosted from B. The gate network is the
* sub-pump's: reset to Z while A is high, two diodes that hold the gate within a threshold of Z.

.subckt gate_net A Z G W
XR G A Z W sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG G G Z W sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH Z Z G W sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* s0, the present ties, as in the sub-pump's first, middle and last stages
* first: to Z gated by A; middle: also to A gated by Z and by the boosted gate; last: to A gated by Z and by the
* boosted gate, with a cap to the boost line
.subckt tx0_first A Z B G R M O VDDA VSS cb=7
XT Z G A W sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XB G B sky130_fd_pr__cap_mim_m3_1 w={cb} l={cb}
Xg A Z G W gate_net
XWB Z A W W sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cdn W VDDA 55f
.ends

.subckt tx0_mid A Z B G R M O VDDA VSS cb=7
XT Z G A W sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XB G B sky130_fd_pr__cap_mim_m3_1 w={cb} l={cb}
Xg A Z G W gate_net
XWA A Z W W sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWB Z A W W sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWC A G W W sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cdn W VDDA 55f
.ends

.subckt tx0_last A Z B G R M O VDDA VSS cb=7
XT Z G A W sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XB G B sky130_fd_pr__cap_mim_m3_1 w={cb} l={cb}
Xg A Z G W gate_net
XWA A Z W W sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWC A G W W sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB W B sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cdn W VDDA 55f
.ends

* s1, a stiff well at the lowest level of the cycle, refreshed from M while R, a boosted gate, is high
* R is the boosted gate of the switch that takes M low, so the refresh is off before M rises again.
.subckt tx1 A Z B G R M O VDDA VSS cb=7
XT Z G A W sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XB G B sky130_fd_pr__cap_mim_m3_1 w={cb} l={cb}
Xg A Z G W gate_net
XWR M R W W sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCW W VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Cdn W VDDA 55f
.ends

* s2, a stiff well tied to M by a switch gated by the other terminal
.subckt tx2 A Z B G R M O VDDA VSS cb=7
XT Z G A W sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XB G B sky130_fd_pr__cap_mim_m3_1 w={cb} l={cb}
Xg A Z G W gate_net
XWO M O W W sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCW W VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Cdn W VDDA 55f
.ends

* s3, a stiff well at the lowest level of the cycle, refreshed from M by a pulse on R between the plate's fall and
* the boost, so the refresh is over before the transfer lifts M again
* The refresh gate rests within a threshold of the well, not of M, which rises 2 V above the well in the transfer.
.subckt tx3 A Z B G R M O VDDA VSS cb=7
XT Z G A W sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XB G B sky130_fd_pr__cap_mim_m3_1 w={cb} l={cb}
Xg A Z G W gate_net
XWR M F W W sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCF F R sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XFG F F W W sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFH W W F W sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCW W VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Cdn W VDDA 55f
.ends

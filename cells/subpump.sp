* negpump sub-pump, three stages
.subckt subpump IN OUT P1 P2 B1 B2 VDDA VSS

* flying caps, four 19 x 19 um units each
* 1444 um2 of MIM is about 3 pF, so one sub-pump is 50 kOhm at 20 MHz
XC1a n1 P1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC1b n1 P1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC1c n1 P1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC1d n1 P1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC2a n2 P2 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC2b n2 P2 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC2c n2 P2 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC2d n2 P2 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC3a n3 P1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC3b n3 P1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC3c n3 P1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC3d n3 P1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* stage 1, IN to n1, phase 2
* 10 um switch: about 0.5 kOhm at 3 V drive, RC 1.5 ns against a 14 ns boost
XT1 n1 g1 IN w1 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 0.1 pF boost: the gate rises by about 0.8 VDDA, which keeps every oxide under 5.5 V at 3.6 V, and the
* charge that a falling stage node returns through the boost line stays within what its driver can sink
XB1 g1 B2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XR1 g1 IN n1 w1 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two diodes hold the gate within a threshold of n1, because the reset alone loses
* the gate whenever both terminals move together, as at wake
XG1 g1 g1 n1 w1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH1 n1 n1 g1 w1 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one well tie, to n1
* IN moves slowly, so the well rests a threshold below it and n1 cannot fall past it faster than the tie
* follows. A tie to IN would hold the well at IN, and every fall of n1 would then forward-bias n1 by a threshold.
XWB1 n1 IN w1 w1 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 2, n1 to n2, phase 1
XT2 n2 g2 n1 w2 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XB2 g2 B1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XR2 g2 n1 n2 w2 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG2 g2 g2 n2 w2 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH2 n2 n2 g2 w2 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWA2 n1 n2 w2 w2 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWB2 n2 n1 w2 w2 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* third tie, to the input side while the boost is high
XWC2 n1 g2 w2 w2 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 3, n2 to n3, phase 2
XT3 n3 g3 n2 w3 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XB3 g3 B2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XR3 g3 n2 n3 w3 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG3 g3 g3 n3 w3 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH3 n3 n3 g3 w3 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWA3 n2 n3 w3 w3 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWB3 n3 n2 w3 w3 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* third tie, to the input side while the boost is high
XWC3 n2 g3 w3 w3 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output, n3 to OUT, phase 1
XT4 OUT g4 n3 w4 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XB4 g4 B1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XR4 g4 n3 OUT w4 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG4 g4 g4 OUT w4 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH4 OUT OUT g4 w4 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ties to n3 only
* OUT is stiff, so a tie to it would hold the well at OUT and every fall of n3 below OUT would forward-bias n3
* by a threshold before the tie gated by OUT takes over. The cap to B1 pushes the well half a volt down as the
* boost ends, ahead of the next fall of n3, while the gated tie holds it to n3 through the boost.
XWA4 n3 OUT w4 w4 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWC4 n3 g4 w4 w4 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB4 w4 B1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.ends subpump

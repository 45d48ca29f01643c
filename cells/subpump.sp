* negpump sub-pump, three stages
.subckt subpump IN OUT P1 P2 B1 B2 VDDA VSS

* flying caps
* 38 x 38 um of MIM is about 3 pF, so one sub-pump is 50 kOhm at 20 MHz
XC1 n1 P1 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XC2 n2 P2 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XC3 n3 P1 sky130_fd_pr__cap_mim_m3_1 w=38 l=38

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
* p-well of 300 um2 in deep n-well: 0.11 pF at 0 V, about 60 fF at the 3 to 9 V it works at
* The well diodes carry their perimeter only, since the kit's series resistance at the drawn area stalls the
* solver, so the area's capacitance is carried by CW until the extraction supplies it.
CW1 w1 VDDA 60f
XDW1 w1 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=0.01 perim=46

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
CW2 w2 VDDA 60f
XDW2 w2 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=0.01 perim=46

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
CW3 w3 VDDA 60f
XDW3 w3 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=0.01 perim=46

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
CW4 w4 VDDA 60f
XDW4 w4 VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=0.01 perim=46

* deep n-well to substrate
XDNW VSS VDDA sky130_fd_pr__model__parasitic__diode_ps2dn area=0.01 perim=440

* wire loads
* MIM bottom plates are not in the kit model: 5 % of the flying caps on each plate
CP1 P1 VSS 300f
CP2 P2 VSS 150f
CN1 n1 VSS 20f
CN2 n2 VSS 20f
CN3 n3 VSS 20f
CG1 g1 VSS 5f
CG2 g2 VSS 5f
CG3 g3 VSS 5f
CG4 g4 VSS 5f
.ends subpump

* negpump sub-pump, three stages
.subckt subpump IN OUT P1 P2 B1 B2 VDDA VSS

* flying caps, eight stacked 19 x 19 um units a stage, each a cap_mim_m3_1 under a cap_mim_m3_2 in series
* A stage cap carries up to |VNEG| + VDDA, about 8 V; the series pair halves that for the 5.0 V rating, so the
* stage takes twice the footprint for the same 3 pF and 50 kOhm at 20 MHz.
XC1al n1ma P1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC1au n1 n1ma sky130_fd_pr__cap_mim_m3_2 w=19 l=19
XC1bl n1mb P1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC1bu n1 n1mb sky130_fd_pr__cap_mim_m3_2 w=19 l=19
XC1cl n1mc P1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC1cu n1 n1mc sky130_fd_pr__cap_mim_m3_2 w=19 l=19
XC1dl n1md P1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC1du n1 n1md sky130_fd_pr__cap_mim_m3_2 w=19 l=19
XC1el n1me P1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC1eu n1 n1me sky130_fd_pr__cap_mim_m3_2 w=19 l=19
XC1fl n1mf P1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC1fu n1 n1mf sky130_fd_pr__cap_mim_m3_2 w=19 l=19
XC1gl n1mg P1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC1gu n1 n1mg sky130_fd_pr__cap_mim_m3_2 w=19 l=19
XC1hl n1mh P1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC1hu n1 n1mh sky130_fd_pr__cap_mim_m3_2 w=19 l=19
XC2al n2ma P2 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC2au n2 n2ma sky130_fd_pr__cap_mim_m3_2 w=19 l=19
XC2bl n2mb P2 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC2bu n2 n2mb sky130_fd_pr__cap_mim_m3_2 w=19 l=19
XC2cl n2mc P2 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC2cu n2 n2mc sky130_fd_pr__cap_mim_m3_2 w=19 l=19
XC2dl n2md P2 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC2du n2 n2md sky130_fd_pr__cap_mim_m3_2 w=19 l=19
XC2el n2me P2 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC2eu n2 n2me sky130_fd_pr__cap_mim_m3_2 w=19 l=19
XC2fl n2mf P2 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC2fu n2 n2mf sky130_fd_pr__cap_mim_m3_2 w=19 l=19
XC2gl n2mg P2 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC2gu n2 n2mg sky130_fd_pr__cap_mim_m3_2 w=19 l=19
XC2hl n2mh P2 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC2hu n2 n2mh sky130_fd_pr__cap_mim_m3_2 w=19 l=19
XC3al n3ma P1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC3au n3 n3ma sky130_fd_pr__cap_mim_m3_2 w=19 l=19
XC3bl n3mb P1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC3bu n3 n3mb sky130_fd_pr__cap_mim_m3_2 w=19 l=19
XC3cl n3mc P1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC3cu n3 n3mc sky130_fd_pr__cap_mim_m3_2 w=19 l=19
XC3dl n3md P1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC3du n3 n3md sky130_fd_pr__cap_mim_m3_2 w=19 l=19
XC3el n3me P1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC3eu n3 n3me sky130_fd_pr__cap_mim_m3_2 w=19 l=19
XC3fl n3mf P1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC3fu n3 n3mf sky130_fd_pr__cap_mim_m3_2 w=19 l=19
XC3gl n3mg P1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC3gu n3 n3mg sky130_fd_pr__cap_mim_m3_2 w=19 l=19
XC3hl n3mh P1 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XC3hu n3 n3mh sky130_fd_pr__cap_mim_m3_2 w=19 l=19

* stage 1, IN to n1, phase 2
* 10 um switch: about 0.5 kOhm at 3 V drive, RC 1.5 ns against a 14 ns boost
XT1 n1 g1 IN w1 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 0.1 pF boost, a stacked pair of 10 x 10 um: the gate rises by about 0.8 VDDA, which keeps every oxide under
* 5.5 V at 3.6 V, and the charge that a falling stage node returns through the boost line stays within what its
* driver can sink
XB1l g1b g1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XB1u B2 g1b sky130_fd_pr__cap_mim_m3_2 w=10 l=10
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
XB2l g2b g2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XB2u B1 g2b sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XR2 g2 n1 n2 w2 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG2 g2 g2 n2 w2 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH2 n2 n2 g2 w2 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWA2 n1 n2 w2 w2 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWB2 n2 n1 w2 w2 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* third tie, to the input side while the boost is high
XWC2 n1 g2 w2 w2 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 3, n2 to n3, phase 2
XT3 n3 g3 n2 w3 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XB3l g3b g3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XB3u B2 g3b sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XR3 g3 n2 n3 w3 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG3 g3 g3 n3 w3 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH3 n3 n3 g3 w3 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWA3 n2 n3 w3 w3 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWB3 n3 n2 w3 w3 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* third tie, to the input side while the boost is high
XWC3 n2 g3 w3 w3 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output, n3 to OUT, phase 1
XT4 OUT g4 n3 w4 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XB4l g4b g4 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XB4u B1 g4b sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XR4 g4 n3 OUT w4 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG4 g4 g4 OUT w4 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH4 OUT OUT g4 w4 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ties to n3 only
* OUT is stiff, so a tie to it would hold the well at OUT and every fall of n3 below OUT would forward-bias n3
* by a threshold before the tie gated by OUT takes over. The cap to B1 pushes the well half a volt down as the
* boost ends, ahead of the next fall of n3, while the gated tie holds it to n3 through the boost.
XWA4 n3 OUT w4 w4 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWC4 n3 g4 w4 w4 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB4l w4b w4 sky130_fd_pr__cap_mim_m3_1 w=5.66 l=5.66
XCB4u B1 w4b sky130_fd_pr__cap_mim_m3_2 w=5.66 l=5.66

.ends subpump

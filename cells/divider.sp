* Regulation divider

.subckt divider VREF TS TD TAP0 VNEG VDDA VSS

* reference select
* Each select switch sits in series with its upper leg: 20/0.5 gives a few hundred ohms, under 0.1 % of the deep
* upper leg, and the partial unit of the deep leg is shortened by the nominal switch resistance.
XMS VREF TS NS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMD VREF TD ND VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* standby hold
* The hold sits on the lowest select node, so in standby every switch node rests at 0 V and none is pulled
* below ground while VNEG is still deep.
XPH2 H2 TS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPH3 HOLD TD H2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNH2 HOLD TS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNH3 HOLD TD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH ND HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* string, unit 90 kOhm (1.41 x 61.0)
* Identical units keep the ratio free of end and voltage effects. The 1.41 um width balances the ratio's mismatch
* (about 0.17 % at 1 sigma) against the poly's own capacitance to substrate, which delays the tap.
* shallow leg NS-ND, 4.89 units
XRS1 NS S1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRS2 S1 S2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRS3 S2 S3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRS4 S3 S4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRS5 S4 ND VSS sky130_fd_pr__res_xhigh_po w=1.41 l=54.14
* deep leg ND-TAP0, 4.83 units
XRD1 ND D1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRD2 D1 D2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRD3 D2 D3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRD4 D3 D4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRD5 D4 TAP0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=50.35
* lower leg TAP0-VNEG, 20 units
XRL1 TAP0 L1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRL2 L1 L2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRL3 L2 L3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRL4 L3 L4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRL5 L4 L5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRL6 L5 L6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRL7 L6 L7 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRL8 L7 L8 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRL9 L8 L9 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRL10 L9 L10 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRL11 L10 L11 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRL12 L11 L12 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRL13 L12 L13 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRL14 L13 L14 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRL15 L14 L15 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRL16 L15 L16 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRL17 L16 L17 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRL18 L17 L18 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRL19 L18 L19 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0
XRL20 L19 VNEG VSS sky130_fd_pr__res_xhigh_po w=1.41 l=61.0

* compensation, C x R = 2.7 us on every leg
XCS NS ND sky130_fd_pr__cap_mim_m3_1 w=55.22 l=55.22
XCD ND TAP0 sky130_fd_pr__cap_mim_m3_1 w=55.53 l=55.53
* The lower cap is 0.17 pF above the inverse ratio. It offsets the comparator's input and the poly's capacitance
* to substrate, which sit on the upper side; one value cannot cancel them at both taps, so the slow lag is split:
* TAP0 runs 35 to 95 ns early at the deep tap and about 95 ns late at the shallow one.
XCL TAP0 VNEG sky130_fd_pr__cap_mim_m3_1 w=28.73 l=28.73

* wire loads
* tap to comparator, 150 um of metal 2
CWT TAP0 VSS 15f
* reference line, 200 um
CWR VREF VSS 20f
.ends divider

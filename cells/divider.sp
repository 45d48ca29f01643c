* Regulation dividers

.subckt divider VREF TW TS TD TAPW TAPS TAPD VNEG VDDA VSS

* string enable, any select
XPN0 ONB0 TW VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPN1 ONB1 TS ONB0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPN2 ONB TD ONB1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNN0 ONB TW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNN1 ONB TS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNN2 ONB TD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPI ON ONB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI ON ONB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* string tops, both at VREF while the sensing runs and at VSS in standby
* Both strings stay on in either mode, so a change of mode steps no node of a string; a stepped or released top
* costs a settling tail with the 2.7 us time constant of the string. The comparator picks the mode's string.
* 20/0.5 gives a few hundred ohms, under 0.1 % of the deep upper leg; the partial units allow for it.
XMS VREF ON NS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHS NS ONB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD VREF ON ND VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XHD ND ONB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* unit 160 kOhm (1.41 x 108.4), so that both strings together draw 3 uA from VREF with VNEG at -5.25 V
* Identical units keep the ratio free of end and voltage effects. The 1.41 um width balances the ratio's mismatch
* (about 0.17 % at 1 sigma) against the poly's own capacitance to substrate, which delays the tap.

* shallow string: 9.71 units over 20, TAPS at 0 V with VNEG at -2.47 V
* TAPW, one unit further down, is at 0 V with VNEG at -2.13 V: the wake trip, where sub-pump B joins
* The level shifters flip on their latch's kick down to -1.5 V and on their cascodes from -2.1 V at every corner,
* but at ss_cold neither flips them between -1.6 and -2.0 V, where a trip at -1.40 V landed after the tap's lag.
XRS1 NS S1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRS2 S1 S2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRS3 S2 S3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRS4 S3 S4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRS5 S4 S5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRS6 S5 S6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRS7 S6 S7 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRS8 S7 S8 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRS9 S8 S9 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRS10 S9 TAPS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=77.23
XRM1 TAPS TAPW VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRM2 TAPW M2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRM3 M2 M3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRM4 M3 M4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRM5 M4 M5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRM6 M5 M6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRM7 M6 M7 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRM8 M7 M8 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRM9 M8 M9 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRM10 M9 M10 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRM11 M10 M11 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRM12 M11 M12 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRM13 M12 M13 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRM14 M13 M14 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRM15 M14 M15 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRM16 M15 M16 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRM17 M16 M17 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRM18 M17 M18 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRM19 M18 M19 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRM20 M19 VNEG VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4

* deep string: 4.83 units over 20, TAPD at 0 V with VNEG at -4.97 V
XRD1 ND D1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRD2 D1 D2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRD3 D2 D3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRD4 D3 D4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRD5 D4 TAPD VSS sky130_fd_pr__res_xhigh_po w=1.41 l=89.59
XRL1 TAPD L1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRL2 L1 L2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRL3 L2 L3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRL4 L3 L4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRL5 L4 L5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRL6 L5 L6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRL7 L6 L7 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRL8 L7 L8 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRL9 L8 L9 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRL10 L9 L10 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRL11 L10 L11 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRL12 L11 L12 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRL13 L12 L13 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRL14 L13 L14 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRL15 L14 L15 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRL16 L15 L16 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRL17 L16 L17 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRL18 L17 L18 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRL19 L18 L19 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4
XRL20 L19 VNEG VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.4

* compensation, C x R = 2.7 us on every leg
* Each lower cap is 0.1 pF above the inverse ratio, for the comparator's input and the poly's capacitance to
* substrate on the tap.
XCS NS TAPS sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43
* the caps to VNEG carry |VNEG|, so each is a stacked series pair of twice the area
XCMl xcmm VNEG sky130_fd_pr__cap_mim_m3_1 w=30.54 l=30.54
XCMu TAPS xcmm sky130_fd_pr__cap_mim_m3_2 w=30.54 l=30.54
XCD ND TAPD sky130_fd_pr__cap_mim_m3_1 w=41.74 l=41.74
XCLl xclm VNEG sky130_fd_pr__cap_mim_m3_1 w=30.54 l=30.54
XCLu TAPD xclm sky130_fd_pr__cap_mim_m3_2 w=30.54 l=30.54

* wire loads
* taps to the comparators, 150 um of metal 2 each
CWS TAPS VSS 15f
CWD TAPD VSS 15f
CWW TAPW VSS 15f
* reference line, 200 um
CWR VREF VSS 20f
.ends divider

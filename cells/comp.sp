* Trip comparators

.subckt comp_core INP INN EN VDDA VSS OUT

* enable inverter
XPE ENB EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNE ENB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias, about 5 uA
XPB PB PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRB PB RB VSS sky130_fd_pr__res_xhigh_po w=0.69 l=140
XNB RB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBO PB EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, 4x
XPT CS PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair
* Wells at VDDA: the body effect lifts the common source, which gives the load its headroom with the inputs near
* ground. 80 um2 a side keeps the charge that the pair draws from the tap at enable small, since the divider
* takes microseconds to lose it; the offset is about 2 mV (1 sigma), 10 mV at VNEG in deep mode at 3 sigma.
XP1 D1 INP CS VDDA sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=4 ad=5.8 as=6.53 pd=45.16 ps=50.8
XP2 A INN CS VDDA sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=4 ad=5.8 as=6.53 pd=45.16 ps=50.8

* load, long channel
* Long devices run the load in strong inversion, so its mismatch adds little at the input. A quarter of the
* output side is diode-connected: node A swings only a few hundred millivolts, which keeps the delay at small
* overdrive short.
XN3 D1 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN4 A D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=8 ad=2.175 as=2.175 pd=15.58 ps=15.58
XN4D A A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58

* second pair, PMOS, 1x bias
XPT2 CS2 PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ1 B A CS2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ2 E D1 CS2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN5 E E VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN6 B E VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* disable clamps
XNB2 B ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNE2 E ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output gate, NOR of B and ENB
XPO1 O1 ENB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO2 OUT B O1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO1 OUT B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO2 OUT ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
* output to clkgen and level-down shifter, 100 um
CWO OUT VSS 10f
.ends comp_core

* one comparator for each tap, all running while EN, the output taken from the selected one
.subckt comp INW INS IND SELW SELS SELD EN VREF VDDA VSS OUT REFOK
XCW INW VSS EN VDDA VSS OW comp_core
XCS INS VSS EN VDDA VSS OS comp_core
XCD IND VSS EN VDDA VSS OD comp_core

* output select, OUT = SELW.OW + SELS.OS + SELD.OD
XPW1 NW SELW VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPW2 NW OW VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNW1 NW SELW MW VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNW2 MW OW VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS1 NS SELS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS2 NS OS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS1 NS SELS MS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS2 MS OS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD1 ND SELD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD2 ND OD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND1 ND SELD MD VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND2 MD OD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPO1 OUT NW VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO2 OUT NS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO3 OUT ND VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO1 OUT NW MO1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNO2 MO1 NS MO2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNO3 MO2 ND VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* stack nodes of the select gates, 20 fF each
* They float while their lower device is off. A select device's gate-drain oxide read 5.97 V in a parallel run at
* ff_hot, so a node of its stack was 2.4 V beyond a rail.
XCM1 MO1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCM2 MO2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMW MW VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMS MS VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCMD MD VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* reference present: VREF against a fifth of VDDA (0.60 to 0.72 V)
* A missing reference reads as VNEG at its trip on every tap, so the sequencer holds the pump until this is set.
* 1 MOhm of poly draws 3.3 uA, only while EN.
XRR1 VDDA R1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=69
XRR2 R1 R2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=69
XRR3 R2 R3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=69
XRR4 R3 RF VSS sky130_fd_pr__res_xhigh_po w=0.69 l=69
XRR5 RF RB VSS sky130_fd_pr__res_xhigh_po w=0.69 l=69
XNR RB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCR VREF RF EN VDDA VSS REFOK comp_core

* wire load, output to clkgen, discharge and level-down shifter, 100 um
CWO OUT VSS 10f
CWR REFOK VSS 5f
.ends comp

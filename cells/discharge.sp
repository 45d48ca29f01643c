* Output discharge and lift

.subckt discharge_gate EN VNEG VDDA VSS G kick=4 pull=1 up=2

XPI1 ENB EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI1 ENB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate pull-up, cascode at VSS
* With VNEG at -1 V and below, the clamp passes this current from VDDA into VNEG: at l = 2, 28 uA at -1 V and
* 37 uA at -2 V (ff_hot), 31 uA at -2 V (tt), a load on the pump for as long as the drive is enabled.
XP1 X1 ENB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l={up} ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 G VSS X1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate clamp to VNEG, three diodes and an enable
* XCGE (gate at VSS) opens the clamp while VNEG is within a threshold of ground, so G at VDDA draws no current
* in standby; by the time VDDA - VNEG can reach 5.5 V it conducts fully.
XCG1 G G CG1 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCG2 CG1 CG1 CG2 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCG3 CG2 CG2 CG3 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCGE CG3 VSS VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate pull-down
XMPD G K VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w={pull} l=1 ad={0.29*pull} as={0.29*pull} pd={2*(pull+0.29)} ps={2*(pull+0.29)}

* pull-down drive K
* K is lifted by a kick from ENB through XCK, which turns XMPD on even with VNEG at ground. Once VNEG is deep,
* the NMOS cascode (gate at VSS) and one diode hold K near 2.5 V below ground, about 3 V above VNEG, with no
* static current. The clamp (long devices, open near ground) stops the kick and the fall of VNEG at 4 to 5 V.
* XCK is kept small, so the kick down when EN rises leaves K above VNEG.
* kick cap as a stacked series pair, each half 1.41 times the side, since K swings below VNEG and ENB to VDDA
XCKl ENB KM sky130_fd_pr__cap_mim_m3_1 w={1.414*kick} l={1.414*kick}
XCKu K KM sky130_fd_pr__cap_mim_m3_2 w={1.414*kick} l={1.414*kick}
* The hold path stays on with EN high, so X4 never floats below a rising VNEG; its long diode keeps it to a few
* microamps, which XMK overrides while G is high.
XP4 X4 VSS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 X4 VSS X5 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5 X5 X5 K VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCK1 K K CK1 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK2 CK1 CK1 CK2 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCK3 CK2 CK2 CK3 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCKE CK3 VSS VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Kept weak, so the kick on K wins over it while G is still high.
XMK K G VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* K, 10 um of wire
CWK K VSS 1f
.ends discharge_gate

.subckt discharge VNEG NB GPAR GGND DIS PAR LIFT CMP VDDA VSS

* control logic, VDDA
XPI2 LIFTB LIFT VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI2 LIFTB LIFT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* lift enable, NOR of LIFTB and CMP
XPN1 N1 LIFTB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPN2 LON CMP N1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNN1 LON LIFTB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNN2 LON CMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The stack node floats while both PMOS are off; without this cap the turn-off charge lifts it 0.5 V above VDDA.
XCN1 N1 VDDA sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XPI3 LONB LON VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI3 LONB LON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gates at min(VDDA, VNEG + 4.5 V) while enabled, at VNEG otherwise
XGD DIS VNEG VDDA VSS G discharge_gate
* The parallel drive loads its gate with 45 um, so its pull-down and kick are larger. It is enabled through the
* whole wake and the shallow mode, so its pull-up is twice as long: 21 uA into VNEG at -2.5 V and ff_hot rather
* than 39 uA, for a gate 0.3 V lower (VNEG + 3.0 V).
XGP PAR VNEG VDDA VSS GP discharge_gate kick=8 pull=4 up=4

* main switch, p-well at VNEG
* Sized for about 1 mA, 0.5 us on 118 pF: a faster edge outruns the nodes that must follow VNEG up.
XMM VSS G VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sub-pump B's input to VSS, on the same gate and in the same p-well
* Sub-pump B is an island while S_gnd and S_ser are off: the plates rising with VDDA at power-up lift it about
* 1 V, and it could only leave through S_gnd's drain junction. NB never falls below VNEG, so the well stays reversed.
XMB VSS G NB VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sub-pump B's input to VSS in parallel mode, beside the PMOS ground switch
* At a join near -1.5 V the PMOS has only abs(VNEG) of drive, and sub-pump B's first packet lifted NB 0.55 V
* above VSS. This gate is driven from VDDA, so its drive does not depend on VNEG.
XMP VSS GP NB VNEG sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* the parallel drive pulled to VNEG by the ground switch's gate, which sits at VSS while the parallel mode is off
* Its own pull-down, kicked from VDDA, left it at 0 V after a join at ss_cold, which held NB to VSS and the
* parallel switch half on, and the series wake stalled at -1.3 V.
XPG GP GGND VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* parallel switch's gate to VSS on the same drive
* Through the wake, with VNEG above -1 V, the level shifter has no swing and its output follows VNEG; this
* holds the switch on from the first packet, so sub-pump A reaches VNEG without a threshold's loss.
XMG VSS GP GPAR VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lift branch, about 90 uA at -5 V, under 1 V/us on 118 pF at every corner
XRL VSS M VSS sky130_fd_pr__res_xhigh_po w=1.41 l=40
XML M LG VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* lift gate shifter, GND to VNEG, cascoded
XPA YA LONB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPCA ZA VSS YA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCA ZA VSS LG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ZA floats while the lift is off; the cap keeps it with VNEG as the discharge lifts VNEG at 12 V/us. It
* carries VDDA plus |VNEG| when the macro starts against a precharged VNEG, so it is a stacked series pair.
XCZAl zam VNEG sky130_fd_pr__cap_mim_m3_1 w=5.66 l=5.66
XCZAu ZA zam sky130_fd_pr__cap_mim_m3_2 w=5.66 l=5.66
XNA LG LGB VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB YB LON VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPCB ZB VSS YB VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCB ZB VSS LGB VNEG sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB LGB LG VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* isolation: p-well at VNEG, deep n-well at VDDA
* The drawn wells are about 900 um2 (p-well) and 1300 um2 (deep n-well). The kit's diode divides its series
* resistance by the area, down to 1e-12 Ohm at 900 um2, and the solver then leaves up to 90 uA of false current
* on VNEG (about 1 uA at 1 um2). The area is therefore given as 0.01 um2 with the perimeter in full, which loses
* about 0.3 pF of well capacitance to VDDA.
XDPW VNEG VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=0.01 perim=120
XDSUB VSS VDDA sky130_fd_pr__model__parasitic__diode_ps2dn area=0.01 perim=145

* wire loads
* main gate, 30 um; output strap to the main switch, 100 um
CWG G VSS 3f
CWP GP VSS 5f
CWN VNEG VSS 15f
* lift gate, 20 um
CWL LG VSS 2f
.ends discharge

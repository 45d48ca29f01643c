* clkgen pump phase generator

* inverter, 5 V
.subckt clkgen_inv A Y VDDA VSS wn=1 wp=2.5 l=0.5
Xn Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp Y A VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* nand2
.subckt clkgen_nand2 A B Y VDDA VSS wn=1.5 wp=2
Xn1 Y A m VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xn2 m B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp1 Y A VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xp2 Y B VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* nand3
.subckt clkgen_nand3 A B C Y VDDA VSS wn=2 wp=2
Xn1 Y A m1 VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xn2 m1 B m2 VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xn3 m2 C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
Xp1 Y A VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xp2 Y B VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Xp3 Y C VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* The stack nodes are kicked below VSS by the gates' edges without some capacitance of their own.
Xc1 m1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xc2 m2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends

* nor2
.subckt clkgen_nor2 A B Y VDDA VSS
Xn1 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78
Xn2 Y B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78
Xp1 Y A m VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.4 l=0.5 ad=0.7 as=0.7 pd=5.38 ps=5.38
Xp2 m B VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.4 l=0.5 ad=0.7 as=0.7 pd=5.38 ps=5.38
* With both PMOS off the stack node floats, and the gates' edges kicked it to -2.25 V (5.85 V across Xp2's
* oxide) as EN fell at ff_hot; 20 fF to VDDA holds it.
Xc1 m VDDA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends

* transmission gate
.subckt clkgen_tg A Y GN GP VDDA VSS
Xn A GN Y VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78
Xp A GP Y VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.35 as=0.35 pd=2.98 ps=2.98
.ends

* flop, rising CP, CN = not CP, reset while RN low
.subckt clkgen_dff D CP CN RN R Q VDDA VSS
Xt1 D m CN CP VDDA VSS clkgen_tg
Xg1 m RN mb VDDA VSS clkgen_nand2 wn=0.6 wp=1.2
Xi1 mb mf VDDA VSS clkgen_inv wn=0.42 wp=0.42 l=1
Xt2 mf m CP CN VDDA VSS clkgen_tg
Xt3 mb s CP CN VDDA VSS clkgen_tg
Xg2 s R Q VDDA VSS clkgen_nor2
Xi2 Q sf VDDA VSS clkgen_inv wn=0.42 wp=0.42 l=1
Xt4 sf s CN CP VDDA VSS clkgen_tg
* The clock edges inject charge into m and s while both gates of a pair are moving; 20 fF each keeps them
* within 0.3 V of the rails.
Xcm m VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcs s VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends

* delay stage, two loaded inverters
.subckt clkgen_dly A Y VDDA VSS cw=5
Xi1 A n VDDA VSS clkgen_inv wn=0.6 wp=1.5 l=1
Xc1 n VSS sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}
Xi2 n Y VDDA VSS clkgen_inv wn=0.6 wp=1.5 l=1
Xc2 Y VSS sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}
.ends

* one gated phase: plate low pulse and nested boost high pulse
* The plate is low between the late and the early tap, and the boost is high from the plate's fall to the end of
* the half-cycle (TE). Both are qualified by the flop.
.subckt clkgen_phase TA TB TE EN P B VDDA VSS wf=16
Xg1 TA TB EN pn VDDA VSS clkgen_nand3 wn=2 wp=2
* plate fall slowed to about 3 ns by a weak pull-up on the driver's gate
* The p-well ties follow a falling stage node only once it is a threshold past the other terminal, so a 1 ns
* fall left the wells 0.7 V above it. The final NMOS stays wide for the transfer current.
Xn1 pd pn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wf/3} l=0.5 ad={0.29*wf/3} as={0.29*wf/3} pd={2*(wf/3+0.29)} ps={2*(wf/3+0.29)}
Xp1 pd pn VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi2 pd P VDDA VSS clkgen_inv wn={wf*0.6} wp={wf*3.6}
* boost from the plate's own fall
* A skewed inverter reads the plate as falling once it is about a threshold below VDDA. A boost window that
* opened on a third delay tap closed entirely at ss, 85 C and 3.0 V, where the taps are three times slower than
* at ff, and the sub-pump gave 37 uA into -2.6 V.
Xdn pl P VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdp pl P VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcp pl VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xg2 pl TE EN bn VDDA VSS clkgen_nand3 wn=2 wp=2
* boost driver, 8 um pull-down
* A stage node falling by a plate swing pulls its switch gate down with it, and the gate returns up to 1.7 mA
* through its boost cap; the line must stay within 0.3 V of VSS (0.23 V at ss_cold in the sub-pump bench).
Xi3 bn B VDDA VSS clkgen_inv wn=8 wp=6.5
.ends

.subckt clkgen CK RUN PEN BEN VDDA VSS PA1 PA2 BA1 BA2 PB1 PB2 BB1 BB2

* enable with late fall
* The clock and the flop reset follow PEN about 140 ns late on its fall, so the flops sample PEN low at both
* edges first and every pulse in progress ends whole; on its rise they follow at once.
Xn1 pdn PEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1 pdn PEN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xc1 pdn VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xi13 pdn pdb VDDA VSS clkgen_inv wn=0.6 wp=1.5
Xi14 pdb pdi VDDA VSS clkgen_inv wn=0.6 wp=1.5
Xi15 pdi pd VDDA VSS clkgen_inv wn=1 wp=2.5
Xi16 pd pdb2 VDDA VSS clkgen_inv wn=1 wp=2.5

* clock gate, latch open while CK low
Xi1 CK ckb VDDA VSS clkgen_inv wn=0.6 wp=1.5
Xi2 ckb ckp VDDA VSS clkgen_inv wn=0.6 wp=1.5
Xt1 pd el ckb ckp VDDA VSS clkgen_tg
Xi3 el elb VDDA VSS clkgen_inv wn=0.6 wp=1.5
Xi4 elb ef VDDA VSS clkgen_inv wn=0.42 wp=0.42 l=1
Xt2 ef el ckp ckb VDDA VSS clkgen_tg
Xg1 ckp ef cgn VDDA VSS clkgen_nand2 wn=1.5 wp=2
Xi5 cgn ce VDDA VSS clkgen_inv wn=2 wp=5
Xi6 ce ceb VDDA VSS clkgen_inv wn=2 wp=5

* delay taps after the gated clock
* Each tap sets the gap between the phases, 2.9 ns at ff, -40 C and 3.6 V, 6.6 ns at ss, 85 C and 3.0 V.
Xd1 ce cb VDDA VSS clkgen_dly cw=3
Xd2 cb ca VDDA VSS clkgen_dly cw=5
Xi7 cb cbb VDDA VSS clkgen_inv wn=1 wp=2.5
Xi8 ca cab VDDA VSS clkgen_inv wn=1 wp=2.5

* enables, sampled at both clock edges
Xg2 RUN PEN dan VDDA VSS clkgen_nand2 wn=0.6 wp=1.2
Xi11 dan da VDDA VSS clkgen_inv wn=0.6 wp=1.5
Xg3 RUN PEN BEN dbn VDDA VSS clkgen_nand3 wn=0.9 wp=1.2
Xi12 dbn db VDDA VSS clkgen_inv wn=0.6 wp=1.5
Xf1 da ce ceb pd pdb2 ea1 VDDA VSS clkgen_dff
Xf2 db ce ceb pd pdb2 eb1 VDDA VSS clkgen_dff
Xf3 da ceb ce pd pdb2 ea2 VDDA VSS clkgen_dff
Xf4 db ceb ce pd pdb2 eb2 VDDA VSS clkgen_dff

* sub-pump A: stage 1 in phase 1, stage 2 in phase 2
Xpa1 ca cb ce ea1 PA1 BA1 VDDA VSS clkgen_phase wf=16
Xpa2 cab cbb ceb ea2 PA2 BA2 VDDA VSS clkgen_phase wf=8

* sub-pump B: the opposite phases
Xpb1 cab cbb ceb eb2 PB1 BB1 VDDA VSS clkgen_phase wf=16
Xpb2 ca cb ce eb1 PB2 BB2 VDDA VSS clkgen_phase wf=8

* wire load estimates 50 fF on each output
C1 PA1 VSS 50f
C2 PA2 VSS 50f
C3 PB1 VSS 50f
C4 PB2 VSS 50f
C5 BA1 VSS 50f
C6 BA2 VSS 50f
C7 BB1 VSS 50f
C8 BB2 VSS 50f
.ends

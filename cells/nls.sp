* nls negative level shifter
.subckt nls A VDDA VSS VNEG Y YB

* input buffer
Xn1 ab A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78
Xp1 ab A VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xn2 aa ab VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78
Xp2 aa ab VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58

* pull-up switches from VDDA
Xp3 wy ab VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp4 wyb aa VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* pull-downs of the idle side
* Without them the idle x node stays charged to VDDA and its cascode holds the latch node near 0 V.
Xn9 wy ab VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn10 wyb aa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos cascodes, gate at VSS
* They keep w at or above VSS while x falls to VNEG, so no oxide sees VDDA - VNEG.
Xp5 xy VSS wy VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp6 xyb VSS wyb VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* nmos cascodes, gate at VSS
* With the body at VNEG they lift a latch node only to about -0.9 V, so on their own they flip the latch only
* with VNEG below about -2 V. They hold the state and flip it at the deep level.
Xn3 xy VSS ly VNEG sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn4 xyb VSS lyb VNEG sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* latch VSS to VNEG, weak
Xn5 ly lyb VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xn6 lyb ly VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xp7 ly lyb VSS VSS sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xp8 lyb ly VSS VSS sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* latch set and reset through a cap from the full VDDA edge
* Each edge of aa moves ly by about 1 V, which flips the latch from VNEG = -1.2 V on at every corner. The cap to
* VNEG sets the ratio and lets ly follow VNEG down while it deepens, so the latch wakes in the off state.
* every cap here is a stacked series pair of twice the area, since each side can sit near VNEG
XCKl xckm ly sky130_fd_pr__cap_mim_m3_1 w=5.66 l=5.66
XCKu aa xckm sky130_fd_pr__cap_mim_m3_2 w=5.66 l=5.66
XCLl xclm VNEG sky130_fd_pr__cap_mim_m3_1 w=5.66 l=5.66
XCLu ly xclm sky130_fd_pr__cap_mim_m3_2 w=5.66 l=5.66
* 8 fF holds lyb near VSS while VNEG first deepens, so Xn5 pulls ly to VNEG as soon as abs(VNEG) passes its
* threshold (about -1.1 V). Without it lyb sank with VNEG, the latch stayed undecided to -1.4 V (tt) or -1.6 V (ss_cold), and in a
* mismatch sample the series switch's gate sat near VSS at -1.3 V and tied VNEG to ground through S_gnd.
XCLBl xclbm VSS sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
XCLBu lyb xclbm sky130_fd_pr__cap_mim_m3_2 w=2.83 l=2.83

* output buffers VSS to VNEG
* A small first stage keeps the output's edge from coupling back into the latch through the Miller capacitance.
Xn11 my ly VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78
Xp11 my ly VSS VSS sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xn12 myb lyb VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78
Xp12 myb lyb VSS VSS sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
Xn7 Y my VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp9 Y my VSS VSS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xn8 YB myb VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp10 YB myb VSS VSS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* isolated p-well in deep n-well at VDDA
* Perimeter only: the kit's well diodes divide their series resistance by the area, and at the drawn 200 um2 the
* solver stalls and leaks false current into VNEG.
XD1 VNEG VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=0.01 perim=60
XD2 VSS VDDA sky130_fd_pr__model__parasitic__diode_ps2dn area=0.01 perim=70

* wire load estimates 10 fF outputs, 3 fF latch
C1 Y VSS 10f
C2 YB VSS 10f
C3 ly VSS 3f
C4 lyb VSS 3f
.ends

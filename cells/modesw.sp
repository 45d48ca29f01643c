* negpump mode switches
.subckt modesw NA NB VNEG GSER GPAR GGND VDDA VSS

* series switch, NA to NB
* 40 um at 2.5 V drive is about 100 Ohm
XSER NB GSER NA ws sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSWA NA NB ws ws sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWB NB NA ws ws sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Well diodes carry their perimeter only: at the drawn area the kit's diode series resistance stalls the solver.
XDWS ws VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=0.01 perim=70

* parallel switch, NA to VNEG
XPAR VNEG GPAR NA wp sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPWA NA VNEG wp wp sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPWB VNEG NA wp wp sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDWP wp VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=0.01 perim=70

* ground switch, NB to VSS
* wide because sub-pump B returns its input current through it, and NB above VSS forward-biases the drain to the n-well
XGND NB GGND VSS VSS sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=58 as=58 pd=400.58 ps=400.58

* tank caps, 2 pF each
* a charge packet from sub-pump B lifts NB, and the series switch, whose gate sits at VSS, loses its drive
XCA NA VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCB NB VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* deep n-well to substrate
XDNW VSS VDDA sky130_fd_pr__model__parasitic__diode_ps2dn area=0.01 perim=180

* wire loads
CNA NA VSS 50f
CNB NB VSS 50f
CGS GSER VSS 10f
CGP GPAR VSS 10f
CGG GGND VSS 20f
.ends modesw

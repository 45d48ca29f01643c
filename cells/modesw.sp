* negpump mode switches
.subckt modesw NA NB VNEG GSER GPAR GGND VDDA VSS

* series switch, NA to NB
* 40 um at 2.5 V drive is about 100 Ohm
XSER NB GSER NA ws sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XSWA NA NB ws ws sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWB NB NA ws ws sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* parallel switch, NA to VNEG
XPAR VNEG GPAR NA wp sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPWA NA VNEG wp wp sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPWB VNEG NA wp wp sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ground switch, NB to VSS
* wide because sub-pump B returns its input current through it, and NB above VSS forward-biases the drain to the n-well
XGND NB GGND VSS VSS sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=58 as=58 pd=400.58 ps=400.58

* tank caps, 2 pF each, four 15.5 x 15.5 um units
* a charge packet from sub-pump B lifts NB, and the series switch, whose gate sits at VSS, loses its drive
XCAa NA VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCAb NA VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCAc NA VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCAd NA VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCBa NB VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCBb NB VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCBc NB VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCBd NB VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

.ends modesw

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

* tank caps, 2 pF each, eight stacked 15.5 x 15.5 um pairs
* a charge packet from sub-pump B lifts NB, and the series switch, whose gate sits at VSS, loses its drive
* NA and NB reach -5.5 V when the macro starts against a precharged VNEG, so each unit is a series pair.
XCAal nama VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCAau NA nama sky130_fd_pr__cap_mim_m3_2 w=15.5 l=15.5
XCAbl namb VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCAbu NA namb sky130_fd_pr__cap_mim_m3_2 w=15.5 l=15.5
XCAcl namc VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCAcu NA namc sky130_fd_pr__cap_mim_m3_2 w=15.5 l=15.5
XCAdl namd VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCAdu NA namd sky130_fd_pr__cap_mim_m3_2 w=15.5 l=15.5
XCAel name VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCAeu NA name sky130_fd_pr__cap_mim_m3_2 w=15.5 l=15.5
XCAfl namf VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCAfu NA namf sky130_fd_pr__cap_mim_m3_2 w=15.5 l=15.5
XCAgl namg VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCAgu NA namg sky130_fd_pr__cap_mim_m3_2 w=15.5 l=15.5
XCAhl namh VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCAhu NA namh sky130_fd_pr__cap_mim_m3_2 w=15.5 l=15.5
XCBal nbma VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCBau NB nbma sky130_fd_pr__cap_mim_m3_2 w=15.5 l=15.5
XCBbl nbmb VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCBbu NB nbmb sky130_fd_pr__cap_mim_m3_2 w=15.5 l=15.5
XCBcl nbmc VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCBcu NB nbmc sky130_fd_pr__cap_mim_m3_2 w=15.5 l=15.5
XCBdl nbmd VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCBdu NB nbmd sky130_fd_pr__cap_mim_m3_2 w=15.5 l=15.5
XCBel nbme VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCBeu NB nbme sky130_fd_pr__cap_mim_m3_2 w=15.5 l=15.5
XCBfl nbmf VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCBfu NB nbmf sky130_fd_pr__cap_mim_m3_2 w=15.5 l=15.5
XCBgl nbmg VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCBgu NB nbmg sky130_fd_pr__cap_mim_m3_2 w=15.5 l=15.5
XCBhl nbmh VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCBhu NB nbmh sky130_fd_pr__cap_mim_m3_2 w=15.5 l=15.5

.ends modesw

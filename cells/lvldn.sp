* lvldn vdda to 1v8
.subckt lvldn A VDDA VCCD VSS Y

* thick-oxide input inverter from VCCD
Xn1 ab A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1 ab A VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output inverter on VCCD
* Thick oxide again: a thin-oxide pair leaks tens of nA at ff_hot.
Xn2 Y ab VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78
Xp2 Y ab VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58

* wire load estimate 2 fF
C1 ab VSS 2f
.ends

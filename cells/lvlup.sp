* lvlup 1v8 to vdda
.subckt lvlup A VCCD VDDA VSS Y

* input inverter on VCCD
* Thick oxide here too: a thin-oxide inverter leaks about 40 nA at ff_hot.
Xn0 ab A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78
Xp0 ab A VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58

* pull-downs, wide because their gate sees only VCCD
Xn1 xb A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn2 x ab VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cross-coupled loads, long to lose the fight
Xp1 xb x VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xp2 x xb VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter
Xn3 Y xb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp3 Y xb VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 20 fF on each latch node
* The input's edge couples through the pull-down's gate-drain overlap and pushed xb 0.33 V below VSS. The cap
* on xb goes to VDDA, so that while the supplies ramp, before VCCD can drive the input, the latch settles with
* its output low; with both caps to VSS the output followed VDDA to 1.4 V first.
Xcx x VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcxb xb VDDA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends

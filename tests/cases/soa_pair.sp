* soa test netlist: a cell with one nfet, one pfet and one well diode, placed twice
.subckt cell d g s w n
XMN d g s w sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP s g d n sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDW w n sky130_fd_pr__model__parasitic__diode_pw2dn area=10 perim=13
XC d s sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends cell
Xa da ga sa wa na cell
Xb db gb sb wb nb cell
V1 da 0 0
.end

* negpump top level
.subckt negpump VDDA VCCD VSS CLK EN DEEP VREF VNEG READY

* sequencer
Xseq CLK EN DEEP comp_q ref_ok pump_en b_en ser_on par_on par_off dis_en lift_en sense_en tap_w tap_s tap_d READY VCCD VSS seq

* level-up of the clock and the sequencer outputs
Xup_clk CLK VCCD VDDA VSS ck_h lvlup
Xup_pump pump_en VCCD VDDA VSS pump_en_h lvlup
Xup_b b_en VCCD VDDA VSS b_en_h lvlup
Xup_ser ser_on VCCD VDDA VSS ser_on_h lvlup
Xup_par par_on VCCD VDDA VSS par_on_h lvlup
Xup_parb par_off VCCD VDDA VSS par_off_h lvlup
Xup_dis dis_en VCCD VDDA VSS dis_en_h lvlup
Xup_lift lift_en VCCD VDDA VSS lift_en_h lvlup
Xup_sense sense_en VCCD VDDA VSS sense_en_h lvlup
Xup_tw tap_w VCCD VDDA VSS tap_w_h lvlup
Xup_ts tap_s VCCD VDDA VSS tap_s_h lvlup
Xup_td tap_d VCCD VDDA VSS tap_d_h lvlup

* sensing
Xdiv VREF tap_w_h tap_s_h tap_d_h tapw taps tapd VNEG VDDA VSS divider
Xcomp tapw taps tapd tap_w_h tap_s_h tap_d_h sense_en_h VREF VDDA VSS cmp_h ref_h comp
Xdn_cmp cmp_h VDDA VCCD VSS comp_q lvldn
Xdn_ref ref_h VDDA VCCD VSS ref_ok lvldn

* phases
Xclk ck_h cmp_h pump_en_h b_en_h VDDA VSS pa1 pa2 ba1 ba2 pb1 pb2 bb1 bb2 clkgen

* pump core: sub-pump B takes the opposite phases
Xa VSS na pa1 pa2 ba1 ba2 VDDA VSS subpump
Xb nb VNEG pb1 pb2 bb1 bb2 VDDA VSS subpump
Xsw na nb VNEG g_ser g_par g_gnd VDDA VSS modesw

* mode switch gates, between VSS and VNEG
* The parallel shifter takes the complement, so that its latch wakes in the state that it holds in standby: the
* parallel switches closed, with no edge into the shifter while VNEG is still at ground.
Xnls_ser ser_on_h VDDA VSS VNEG g_ser g_ser_b nls
Xnls_par par_off_h VDDA VSS VNEG g_gnd g_par nls

* power-down and lift
Xdis VNEG nb g_par g_gnd dis_en_h par_on_h lift_en_h cmp_h VDDA VSS discharge

.ends negpump

* seq through d_cosim: rtl/seq.sv in Icarus, each output driving a kit inverter
.subckt seq_cosim clk en deep comp_q ref_ok pump_en b_en ser_on par_on par_off dis_en lift_en sense_en tap_w tap_s tap_d
+ ready VCCD VSS

* inputs, thresholds at half the lowest VCCD
Ain [clk en deep comp_q ref_ok] [dclk den ddeep dcomp dref] seq_adc
.model seq_adc adc_bridge in_low=0.8 in_high=0.8

Acore [dclk den ddeep dcomp dref] [d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12] null seq_core
.model seq_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq_cosim.vvp"]

* outputs: the bridge drives the inverter's input, the inverter drives the net
Aout [d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12] [n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vccd} out_undef={vccd} t_rise=0.1n t_fall=0.1n
X1 n1 VSS VSS VCCD VCCD pump_en sky130_fd_sc_hd__inv_1
X2 n2 VSS VSS VCCD VCCD b_en sky130_fd_sc_hd__inv_1
X3 n3 VSS VSS VCCD VCCD ser_on sky130_fd_sc_hd__inv_1
X4 n4 VSS VSS VCCD VCCD par_on sky130_fd_sc_hd__inv_1
X5 n5 VSS VSS VCCD VCCD par_off sky130_fd_sc_hd__inv_1
X6 n6 VSS VSS VCCD VCCD dis_en sky130_fd_sc_hd__inv_1
X7 n7 VSS VSS VCCD VCCD lift_en sky130_fd_sc_hd__inv_1
X8 n8 VSS VSS VCCD VCCD sense_en sky130_fd_sc_hd__inv_1
X9 n9 VSS VSS VCCD VCCD tap_w sky130_fd_sc_hd__inv_1
X10 n10 VSS VSS VCCD VCCD tap_s sky130_fd_sc_hd__inv_1
X11 n11 VSS VSS VCCD VCCD tap_d sky130_fd_sc_hd__inv_1
X12 n12 VSS VSS VCCD VCCD ready sky130_fd_sc_hd__inv_1
.ends seq_cosim


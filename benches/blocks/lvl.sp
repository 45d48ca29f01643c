* lvlup and lvldn block bench: a 20 MHz clock up to VDDA and back to VCCD, each loaded with its next stage
.options klu

Xup clk vccd vdda 0 up lvlup
Xdn up vdda vccd 0 dn lvldn
Xload dn 0 0 vccd vccd out sky130_fd_sc_hd__inv_1

Vdda vdda_s 0 pwl(0 0 100n {vdd})
Rdda vdda_s vdda 1
Vccd vccd_s 0 pwl(0 0 100n {vccd})
Rccd vccd_s vccd 1
Vclk clk_s 0 pulse(0 {vccd} 210n 1n 1n 24n 50n)
Rclk clk_s clk 50

* signals as a share of their own supply
Bc clkn 0 v = v(clk) / max(v(vccd), 0.5)
Bu upn 0 v = v(up) / max(v(vdda), 1)
Bd dnn 0 v = v(dn) / max(v(vccd), 0.5)

.control
set num_threads=1
tran 0.1n 600n 0 0.5n uic

* delays at half swing, rising edges
meas tran t_in when v(clkn)=0.5 rise=1 from=300n
meas tran t_up when v(upn)=0.5 rise=1 from=$&t_in
meas tran t_dn when v(dnn)=0.5 rise=1 from=$&t_up
let up_ns = (t_up - t_in) * 1e9
let down_ns = (t_dn - t_up) * 1e9
print up_ns down_ns
set filetype=binary
write soa.raw
.endc
.end

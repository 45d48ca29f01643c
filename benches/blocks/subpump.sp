* subpump block bench: one sub-pump and its drivers into -2.5 V
.options klu

Xck clk vccd vdda 0 ck_h lvlup
Xclk ck_h vdda pen 0 vdda 0 pa1 pa2 ba1 ba2 pb1 pb2 bb1 bb2 clkgen
Xdut 0 vout pa1 pa2 ba1 ba2 vdda 0 subpump

* supplies, 1 Ohm
Vdda vdda_s 0 pwl(0 0 100n {vdd})
Rdda vdda_s vdda 1
Vccd vccd_s 0 pwl(0 0 100n {vccd})
Rccd vccd_s vccd 1

* clock, 50 Ohm and 1 ns edges; pump enabled at 300 ns
Vclk clk_s 0 pulse(0 {vccd} 110n 1n 1n 24n 50n)
Rclk clk_s clk 50
Vpen pen 0 pwl(0 0 300n 0 301n {vdd})

* output held near -2.5 V by 100 pF and a stiff source
Cload vout 0 100p
Vhold hold 0 pwl(0 0 100n -2.5)
Rhold vout hold 1k

.control
set num_threads=1
tran 0.25n 1.3u 0 1n uic

* output current into the hold source over the last 10 cycles
meas tran iout avg i(vhold) from=0.8u to=1.3u
let iout_ua = -iout * 1e6
meas tran vout_v avg v(vout) from=0.8u to=1.3u
meas tran ba1_min_v min v(ba1) from=0.3u to=1.3u
meas tran ba2_min_v min v(ba2) from=0.3u to=1.3u
print iout_ua
set filetype=binary
write soa.raw
.endc
.end

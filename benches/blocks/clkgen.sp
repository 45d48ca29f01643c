* clkgen block bench: phases for both sub-pumps, gated by the comparator, into the sub-pumps themselves
.options klu

Xck clk vccd vdda 0 ck_h lvlup
Xclk ck_h run vdda vdda vdda 0 pa1 pa2 ba1 ba2 pb1 pb2 bb1 bb2 clkgen
Xa 0 vout pa1 pa2 ba1 ba2 vdda 0 subpump
Xb 0 vout pb1 pb2 bb1 bb2 vdda 0 subpump

* supplies, 1 Ohm
Vdda vdda_s 0 pwl(0 0 100n {vdd})
Rdda vdda_s vdda 1
Vccd vccd_s 0 pwl(0 0 100n {vccd})
Rccd vccd_s vccd 1

* clock, 50 Ohm and 1 ns edges; the comparator output stops the pump from 0.9 to 1.1 us
Vclk clk_s 0 pulse(0 {vccd} 110n 1n 1n 24n 50n)
Rclk clk_s clk 50
Vrun run 0 pwl(0 0 300n 0 301n {vdd} 900n {vdd} 901n 0 1100n 0 1101n {vdd})

* sub-pumps in parallel, output held near -2.5 V
Cload vout 0 100p
Vhold hold 0 pwl(0 0 100n -2.5)
Rhold vout hold 1k

* plates as a share of VDDA
Bn1 pa1n 0 v = v(pa1) / max(v(vdda), 1)
Bn2 pa2n 0 v = v(pa2) / max(v(vdda), 1)

.control
set num_threads=1
tran 0.25n 1.4u 0 1n uic

* non-overlap: sub-pump A's phase 2 plate up (90 %) to its phase 1 plate down (90 %), and the reverse
meas tran t_a2_up when v(pa2n)=0.9 rise=1 from=0.5u
meas tran t_a1_dn when v(pa1n)=0.9 fall=1 from=$&t_a2_up
let gap12_ns = (t_a1_dn - t_a2_up) * 1e9
meas tran t_a1_up when v(pa1n)=0.9 rise=1 from=$&t_a1_dn
meas tran t_a2_dn when v(pa2n)=0.9 fall=1 from=$&t_a1_up
let gap21_ns = (t_a2_dn - t_a1_up) * 1e9
* boost lines against VSS, and no plate moving while the comparator stops the pump
meas tran boost_min_v min v(ba2) from=0.4u to=1.4u
meas tran stopped_pa1_min min v(pa1n) from=0.95u to=1.1u
print gap12_ns gap21_ns
set filetype=binary
write soa.raw
.endc
.end

* negpump mode changes: DEEP during the wake and during the lift, EN falling at -5.0 V and back 0.5 us later
.include build/negpump_cosim.sp
.include benches/seq_cosim.sp
.include build/saves/negpump_cosim.save
.save v(vdda) v(vccd) v(clk) v(en) v(deep) v(vref) v(vneg) v(ready) v(bad)
* xspice bridges would cut trtol to 1 and triple the time points; the analog parts keep the usual 7
.options klu xtrtol=7

Xdut vdda vccd 0 clk en deep vref vneg ready negpump_cosim

* supplies and reference, ramped so that the run starts from a known state
Vdda vdda_s 0 pwl(0 0 100n {vdd})
Rdda vdda_s vdda 1
Vccd vccd_s 0 pwl(0 0 100n {vccd})
Rccd vccd_s vccd 1
Vref vref_s 0 pwl(0 0 100n 1.2)
Rref vref_s vref 1k

* clock and controls, 50 Ohm and 1 ns edges
* EN rises at 0.2 us with DEEP low; DEEP rises at 0.6 us, inside the wake. DEEP falls at 7 us, which starts the
* lift, and rises again at 7.8 us, inside it. EN falls at 11 us and rises 0.5 us into the discharge.
Vclk clk_s 0 pulse(0 {vccd} 110n 1n 1n 24n 50n)
Rclk clk_s clk 50
Ven en_s 0 pwl(0 0 200n 0 201n {vccd} 11u {vccd} 11.001u 0 11.5u 0 11.501u {vccd})
Ren en_s en 50
Vdeep deep_s 0 pwl(0 0 600n 0 601n {vccd} 7u {vccd} 7.001u 0 7.8u 0 7.801u {vccd})
Rdeep deep_s deep 50

* load
Cload vneg 0 100p
Iload 0 vneg 10u

* band asked for, as DEEP three clock cycles late: READY needs that long to see a change of mode
Vask ask 0 pwl(0 0 750n 0 751n 1 7.15u 1 7.151u 0 7.95u 0 7.951u 1)
Bbad bad 0 v = time > 0.15u && v(ready) > 0.8 ? (v(ask) > 0.5 ? (v(vneg) < -5.25 || v(vneg) > -4.75) : (v(vneg) < -2.8 || v(vneg) > -2.2)) : 0

.control
set num_threads=1
tran 0.25n 17u 0 1n uic

* READY only in the band asked for; back in the deep band at the end
meas tran ready_out_of_band max v(bad) from=0.2u to=17u
let t_ready = -1
meas tran t_ready when v(ready)=0.8 rise=last
meas tran vout_min_v min v(vneg) from=16u to=17u
meas tran vout_max_v max v(vneg) from=16u to=17u
meas tran ready_end_v find v(ready) at=17u
print t_ready
set filetype=binary
write soa.raw
.endc
.end

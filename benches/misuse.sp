* negpump with the reference missing at enable, arriving 5 us late, and lost again
.include build/negpump_cosim.sp
.include benches/seq_cosim.sp
.include build/saves/negpump_cosim.save
.save v(vdda) v(vccd) v(clk) v(en) v(deep) v(vref) v(vneg) v(ready) v(bad)
* xspice bridges would cut trtol to 1 and triple the time points; the analog parts keep the usual 7
.options klu xtrtol=7

Xdut vdda vccd 0 clk en deep vref vneg ready negpump_cosim

* supplies ramped; VREF at 0 V when EN rises, present from 5.2 us, gone again from 13 us
Vdda vdda_s 0 pwl(0 0 100n {vdd})
Rdda vdda_s vdda 1
Vccd vccd_s 0 pwl(0 0 100n {vccd})
Rccd vccd_s vccd 1
Vref vref_s 0 pwl(0 0 5.2u 0 5.3u 1.2 13u 1.2 13.1u 0)
Rref vref_s vref 1k

* clock and controls, 50 Ohm and 1 ns edges
Vclk clk_s 0 pulse(0 {vccd} 110n 1n 1n 24n 50n)
Rclk clk_s clk 50
Ven en_s 0 pwl(0 0 200n 0 201n {vccd})
Ren en_s en 50
Vdeep deep_s 0 pwl(0 0 100n {vccd})
Rdeep deep_s deep 50

* load
Cload vneg 0 100p
Iload 0 vneg 10u

* READY high outside the deep band
Bbad bad 0 v = time > 0.15u && v(ready) > 0.8 ? (v(vneg) < -5.25 || v(vneg) > -4.75) : 0

.control
set num_threads=1
tran 0.25n 13.5u 0 1n uic

* VNEG never past -5.25 V; READY only in band; READY reached once VREF is there, and dropped when it goes
meas tran vneg_min_v min v(vneg)
meas tran ready_out_of_band max v(bad)
let t_ready = -1
meas tran t_ready when v(ready)=0.8 rise=1 from=0.15u
let ready_after_ref = 0
if t_ready > 5.2u
  let ready_after_ref = 1
end
let t_drop = -1
meas tran t_drop when v(ready)=0.8 fall=1 from=13u
let ready_drop_ns = 1000
if t_drop > 0
  let ready_drop_ns = (t_drop - 13.05u) * 1e9
end
print t_ready ready_after_ref ready_drop_ns
set filetype=binary
write soa.raw
.endc
.end

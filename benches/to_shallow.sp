* negpump change from deep to shallow mode with sub-pump A resting after a phase-1 pulse
.include build/negpump_cosim.sp
.include benches/seq_cosim.sp
.include build/saves/negpump_cosim.save
.save v(vdda) v(vccd) v(clk) v(en) v(deep) v(vref) v(vneg) v(ready) v(baddeep) v(badshallow) v(rest) v(held) v(trig)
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

* clock and enable, 50 Ohm and 1 ns edges
Vclk clk_s 0 pulse(0 {vccd} 110n 1n 1n 24n 50n)
Rclk clk_s clk 50
Ven en_s 0 pwl(0 0 200n 0 201n {vccd})
Ren en_s en 50

* DEEP falls at the first rest at the deep trip in which sub-pump A's last node sits above NA by 0.7 VDDA, the
* state that a burst ending in a phase-1 pulse leaves. The state must hold for 60 ns, longer than a half-cycle, so
* that a phase-2 pulse still to come does not count; DEEP then falls in about 2 ns and stays low. Where the
* comparator ends every burst after a phase-2 pulse (ff_hot), DEEP falls at the first rest after 6 us; rest_v
* tells which state the change found.
Brest rest 0 v = (v(vneg) < -4.9 && v(xdut.cmp_h) < 0.5 * v(vdda) && (v(xdut.xa.n3) - v(xdut.na) > 0.7 * v(vdda) || time > 6u)) ? 1 : 0
Bheld 0 held i = v(rest) > 0.5 ? 1e-12 / 60n : -v(held) / 1k
Cheld held 0 1p
Btrig 0 trig i = (v(held) > 1 || v(trig) > 0.3) ? 1m * max(0, 1.05 - v(trig)) : -v(trig) / 1k
Ctrig trig 0 1p
Bdeep deep_s 0 v = v(vccd_s) * (1 - min(1, max(0, v(trig))))
Rdeep deep_s deep 50

* load
Cload vneg 0 100p
Iload 0 vneg 10u

* READY outside each band
Bbadd baddeep 0 v = v(ready) > 0.8 && (v(vneg) < -5.25 || v(vneg) > -4.75) ? 1 : 0
Bbads badshallow 0 v = v(ready) > 0.8 && (v(vneg) < -2.8 || v(vneg) > -2.2) ? 1 : 0

.control
set num_threads=1
tran 0.25n 12u 0 1n uic

* instant of the change and the rest it found
meas tran t_change when v(trig)=0.5 rise=1
let a_rest = v(xdut.xa.n3) - v(xdut.na)
meas tran rest_v find a_rest at=$&t_change
meas tran vneg_change find v(vneg) at=$&t_change

* READY only in the band asked for, judged in the new band from three clock cycles after the change
let t_ask = t_change + 150n
meas tran bad_deep max v(baddeep) from=0.2u to=$&t_ask
meas tran bad_shallow max v(badshallow) from=$&t_ask to=12u
let ready_out_of_band = bad_deep
if bad_shallow > bad_deep
  let ready_out_of_band = bad_shallow
end
let t_ready = -1
meas tran t_ready when v(ready)=0.8 rise=1 from=$&t_ask
meas tran vout_min_v min v(vneg) from=11.5u to=12u
meas tran vout_max_v max v(vneg) from=11.5u to=12u
meas tran ready_end_v find v(ready) at=12u
let change_us = t_change * 1e6
let ready_us = t_ready * 1e6
print change_us rest_v vneg_change ready_us ready_out_of_band
set filetype=binary
write soa.raw
.endc
.end

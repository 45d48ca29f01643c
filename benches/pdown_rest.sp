* negpump power-down from the deep level with sub-pump A resting after a phase-1 pulse
.include build/negpump_cosim.sp
.include benches/seq_cosim.sp
.include build/saves/negpump_cosim.save
.save v(vdda) v(vccd) v(clk) v(en) v(deep) v(vref) v(vneg) v(ready) v(rest) v(held) v(trig) v(enh)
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

* DEEP held high, 50 Ohm
Vdeep deep_s 0 pwl(0 0 100n {vccd})
Rdeep deep_s deep 50

* EN falls at the first rest at the deep trip in which sub-pump A's last node sits above NA by 0.7 VDDA, the
* state that a burst ending in a phase-1 pulse leaves. The state must hold for 60 ns, longer than a half-cycle, so
* that a phase-2 pulse still to come does not count; EN then falls in about 2 ns and stays low, and the clock
* stops low with it. Where the comparator ends every burst after a phase-2 pulse (ff_hot), EN falls at the first
* rest after 6 us; rest_v tells which state the power-down found.
Brest rest 0 v = (v(vneg) < -4.9 && v(xdut.cmp_h) < 0.5 * v(vdda) && (v(xdut.xa.n3) - v(xdut.na) > 0.7 * v(vdda) || time > 6u)) ? 1 : 0
Bheld 0 held i = v(rest) > 0.5 ? 1e-12 / 60n : -v(held) / 1k
Cheld held 0 1p
Btrig 0 trig i = (v(held) > 1 || v(trig) > 0.3) ? 1m * max(0, 1.05 - v(trig)) : -v(trig) / 1k
Ctrig trig 0 1p
Ven en_r 0 pwl(0 0 200n 0 201n {vccd})
Ben en_s 0 v = v(en_r) * (1 - min(1, max(0, v(trig))))
Ren en_s en 50

* clock, 50 Ohm and 1 ns edges, held low once EN has begun to fall
Vclk clk_r 0 pulse(0 {vccd} 110n 1n 1n 24n 50n)
Bclk clk_s 0 v = v(trig) < 0.1 ? v(clk_r) : 0
Rclk clk_s clk 50

* EN against half of VCCD, for the start of the power-down
Benh enh 0 v = v(en) - 0.5 * v(vccd)

* load
Cload vneg 0 100p
Iload 0 vneg 10u

.control
set num_threads=1
tran 0.25n 9u 0 1n uic

* instant of the fall of EN and the rest it found
meas tran t_change when v(trig)=0.5 rise=1
let a_rest = v(xdut.xa.n3) - v(xdut.na)
meas tran rest_v find a_rest at=$&t_change
meas tran vneg_change find v(vneg) at=$&t_change

* EN (50 %) to within 100 mV of ground; a run that never gets there prints no figure
let t_en = -1
meas tran t_en when v(enh)=0 fall=1
let t_hit = -1
meas tran t_hit when v(vneg)=-0.1 rise=last
if t_hit > t_en
  let t_off_us = (t_hit - t_en) * 1e6
  let change_us = t_change * 1e6
  print change_us rest_v vneg_change t_off_us
else
  echo "pdown_rest: -0.1 V not reached after EN fell"
end
set filetype=binary
write soa.raw
.endc
.end

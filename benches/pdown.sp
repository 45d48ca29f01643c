* negpump power-down from the regulated deep level, clock stopped with EN
.include build/negpump_cosim.sp
.include benches/seq_cosim.sp
.include build/saves/negpump_cosim.save
.save v(vdda) v(vccd) v(clk) v(en) v(deep) v(vref) v(vneg) v(ready)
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
* clock stops low as EN falls at 4 us, so the discharge must start without clock edges
Vclk clk_r 0 pulse(0 {vccd} 110n 1n 1n 24n 50n)
Bclk clk_s 0 v = time < 4u ? v(clk_r) : 0
Rclk clk_s clk 50
Ven en_s 0 pwl(0 0 200n 0 201n {vccd} 4u {vccd} 4.001u 0)
Ren en_s en 50
Vdeep deep_s 0 pwl(0 0 100n {vccd})
Rdeep deep_s deep 50

* no load but the capacitor
Cload vneg 0 100p

* precharge: 80 uA, no faster than the pump's own slope, from the join of sub-pump B until VNEG nears -4.6 V
* A current source works against the macro as a load would. Before B has joined, its output stage still sits
* at its power-up level, and a precharge then would put VNEG plus that level across its last devices.
Bpre vneg 0 i = 80u * u(v(xdut.b_en_h) - {vdd / 2}) * max(0, min(1, (v(vneg) + 4.6) / 0.1))

.control
set num_threads=1
tran 0.25n 5.5u 0 1n uic

* EN (50 %) to within 100 mV of ground; a run that never gets there prints no figure
meas tran vneg_at_en_v find v(vneg) at=4u
let t_hit = -1
meas tran t_hit when v(vneg)=-0.1 rise=last
if t_hit > 0
  let t_off_us = (t_hit - 4.0005u) * 1e6
  print t_off_us
else
  echo "pdown: -0.1 V not reached within the run"
end
set filetype=binary
write soa.raw
.endc
.end

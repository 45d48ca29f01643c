* negpump wake-up from zero in deep mode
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
Vclk clk_s 0 pulse(0 {vccd} 110n 1n 1n 24n 50n)
Rclk clk_s clk 50
Ven en_s 0 pwl(0 0 200n 0 201n {vccd})
Ren en_s en 50
Vdeep deep_s 0 pwl(0 0 100n {vccd})
Rdeep deep_s deep 50

* load
Cload vneg 0 100p
Iload 0 vneg {iload}

.control
set num_threads=1
* stop once VNEG is well past the crossing, or at the limit
stop when v(vneg) < -4.85
tran 0.25n 10.3u 0 1n uic

* enable (50 %) to the first crossing of -4.75 V; a run that never gets there prints no figure
let t_en = 200.5n
let t_hit = -1
meas tran t_hit when v(vneg)=-4.75 fall=1
if t_hit > 0
  let t_wake_us = (t_hit - t_en) * 1e6
  print t_wake_us
else
  echo "wake: -4.75 V not reached within the run"
end
set filetype=binary
write soa.raw
.endc
.end

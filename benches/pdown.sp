* negpump power-down from the regulated deep level, clock stopped with EN
.include cells/negpump.sp
.include build/saves/negpump.save
.save v(vdda) v(vccd) v(clk) v(en) v(deep) v(vref) v(vneg) v(ready)
.options interp klu

Xdut vdda vccd 0 clk en deep vref vneg ready negpump

* supplies and reference, ramped so that the run starts from a known state
Vdda vdda_s 0 pwl(0 0 100n {vdd})
Rdda vdda_s vdda 1
Vccd vccd_s 0 pwl(0 0 100n {vccd})
Rccd vccd_s vccd 1
Vref vref_s 0 pwl(0 0 100n 1.2)
Rref vref_s vref 1k

* clock stops low as EN falls at 2 us, so the discharge must start without clock edges
Vclk clk_r 0 pulse(0 {vccd} 110n 1n 1n 24n 50n)
Bclk clk_s 0 v = time < 2u ? v(clk_r) : 0
Rclk clk_s clk 50
Ven en_s 0 pwl(0 0 400n 0 401n {vccd} 2u {vccd} 2.001u 0)
Ren en_s en 50
Vdeep deep_s 0 pwl(0 0 100n {vccd})
Rdeep deep_s deep 50

* no load but the capacitor
Cload vneg 0 100p

* precharge, ramped once the supplies are up and held against the discharge until the sequencer has left reset
Vpre pre 0 pwl(0 0 100n 0 300n -4.8)
Vpre_on pre_on 0 pwl(0 1 800n 1 801n 0)
Spre vneg pre pre_on 0 precharge
.model precharge sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
set num_threads=1
tran 0.25n 3u uic

* EN (50 %) to within 100 mV of ground; a run that never gets there prints no figure
meas tran vneg_at_en_v find v(vneg) at=2u
let t_hit = -1
meas tran t_hit when v(vneg)=-0.1 rise=last
if t_hit > 0
  let t_off_us = (t_hit - 2.0005u) * 1e6
  print t_off_us
else
  echo "pdown: -0.1 V not reached within the run"
end
set filetype=binary
write soa.raw
.endc
.end

* negpump parallel regulation, output precharged near -2.5 V, below the wake trip
.include cells/negpump.sp
.include build/saves/negpump.save
.save i(vdda) i(vccd) i(vref) v(vdda) v(vccd) v(clk) v(en) v(deep) v(vref) v(vneg) v(ready)
.options interp klu

Xdut vdda vccd 0 clk en deep vref vneg ready negpump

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
Ven en_s 0 pwl(0 0 400n 0 401n {vccd})
Ren en_s en 50
Vdeep deep_s 0 0
Rdeep deep_s deep 50

* load
Cload vneg 0 100p

* precharge, ramped once the supplies are up and held against the discharge until the sequencer has left reset
Vpre pre 0 pwl(0 0 100n 0 300n -2.6)
Vpre_on pre_on 0 pwl(0 1 800n 1 801n 0)
Spre vneg pre pre_on 0 precharge
.model precharge sw vt=0.5 vh=0.1 ron=10 roff=1e12
Iload 0 vneg {iload}

.control
set num_threads=1
tran 0.25n 3u uic

* band from the first READY on, ripple included
let t_ready = 2.9u
meas tran t_ready when v(ready)=0.8 rise=1
if t_ready >= 2.9u
  echo "READY did not rise: the band is taken over the last 100 ns"
end
meas tran vout_min_v min v(vneg) from=$&t_ready to=3u
meas tran vout_max_v max v(vneg) from=$&t_ready to=3u

* supply current drawn from VDDA, VCCD and VREF over the same window
meas tran i_dda avg i(vdda) from=$&t_ready to=3u
meas tran i_ccd avg i(vccd) from=$&t_ready to=3u
meas tran i_ref avg i(vref) from=$&t_ready to=3u
let idd_ma = -(i_dda + i_ccd + i_ref) * 1e3
print idd_ma
print t_ready
set filetype=binary
write soa.raw
.endc
.end

* negpump series regulation, load precharged toward -5.0 V once sub-pump B has joined
.include build/negpump_cosim.sp
.include benches/seq_cosim.sp
.include build/saves/negpump_cosim.save
.save v(vdda) v(vccd) v(clk) v(en) v(deep) v(vref) v(vneg) v(ready) v(cmpn)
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

* precharge: 80 uA, no faster than the pump's own slope, from the join of sub-pump B until VNEG nears -4.6 V
* A current source works against the macro as a load would. Before B has joined, its output stage still sits
* at its power-up level, and a precharge then would put VNEG plus that level across its last devices.
Bpre vneg 0 i = 80u * u(v(xdut.b_en_h) - {vdd / 2}) * max(0, min(1, (v(vneg) + 4.6) / 0.1))

* trip output as a share of VDDA, for counting comparator cycles
Bcmp cmpn 0 v = v(xdut.cmp_h) / max(v(vdda), 1)

.control
set num_threads=1
tran 0.25n 7.2u 0 1n uic

* band from the first READY on, ripple included
let t_ready = 7.1u
meas tran t_ready when v(ready)=0.8 rise=1 from=0.15u
if t_ready >= 7.1u
  echo "READY did not rise: the band is taken over the last 100 ns"
end
meas tran vout_min_v min v(vneg) from=$&t_ready to=7.2u
meas tran vout_max_v max v(vneg) from=$&t_ready to=7.2u

* comparator cycles in the window: rising edges of the trip output
let cycles = 0
let t_c = -1
meas tran t_c when v(cmpn)=0.5 rise=1 from=$&t_ready
if t_c > 0
  let cycles = 1
end
let t_c = -1
meas tran t_c when v(cmpn)=0.5 rise=2 from=$&t_ready
if t_c > 0
  let cycles = 2
end
let t_c = -1
meas tran t_c when v(cmpn)=0.5 rise=3 from=$&t_ready
if t_c > 0
  let cycles = 3
end
let t_c = -1
meas tran t_c when v(cmpn)=0.5 rise=4 from=$&t_ready
if t_c > 0
  let cycles = 4
end
let t_c = -1
meas tran t_c when v(cmpn)=0.5 rise=5 from=$&t_ready
if t_c > 0
  let cycles = 5
end
let window_us = (7.2u - t_ready) * 1e6
print t_ready window_us

* voltage across sub-pump B's last stage capacitor, plate to node, for the datasheet
let mim_last = v(xdut.pb1) - v(xdut.xb.n3)
meas tran mim_last_v max mim_last from=0.2u
echo "window_cycles = $&cycles"
set filetype=binary
write soa.raw
.endc
.end

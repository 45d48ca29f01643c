* negpump sequence: wake in deep mode, shallow, deep, power-down, wake again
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
Ven en_s 0 pwl(0 0 200n 0 201n {vccd} 16u {vccd} 16.001u 0 17u 0 17.001u {vccd})
Ren en_s en 50
Vdeep deep_s 0 pwl(0 0 100n {vccd} 6.3u {vccd} 6.301u 0 12.4u 0 12.401u {vccd})
Rdeep deep_s deep 50

* load
Cload vneg 0 100p
Iload 0 vneg 10u

.control
set num_threads=1
tran 0.25n 19.8u 0 1n uic

* READY edges; a missing edge leaves -1
let t_r1 = -1
let t_r2 = -1
let t_r3 = -1
let t_f1 = -1
let t_f2 = -1
let t_off = -1
meas tran t_r1 when v(ready)=0.8 rise=1 from=0.15u
meas tran t_r2 when v(ready)=0.8 rise=2 from=0.15u
meas tran t_r3 when v(ready)=0.8 rise=3 from=0.15u
meas tran t_f1 when v(ready)=0.8 fall=1 from=0.15u
meas tran t_f2 when v(ready)=0.8 fall=2 from=0.15u
meas tran t_off when v(vneg)=-0.1 rise=last

* steps in order, each band checked while READY is high
let steps = 0
let deep_v = 0
let shallow_v = 0
if t_r1 > 0 and t_r1 < 6.3u and t_f1 > t_r1
  let steps = 1
  meas tran d_lo min v(vneg) from=$&t_r1 to=$&t_f1
  meas tran d_hi max v(vneg) from=$&t_r1 to=$&t_f1
  let deep_v = (d_lo + d_hi) / 2
  if d_lo >= -5.25 and d_hi <= -4.75
    let steps = 2
  end
end
if steps = 2 and t_r2 > 6.3u and t_r2 < 12.4u and t_f2 > t_r2
  meas tran s_lo min v(vneg) from=$&t_r2 to=$&t_f2
  meas tran s_hi max v(vneg) from=$&t_r2 to=$&t_f2
  let shallow_v = (s_lo + s_hi) / 2
  if s_lo >= -2.8 and s_hi <= -2.2
    let steps = 3
  end
end
if steps = 3 and t_r3 > 12.4u and t_r3 < 16u
  meas tran e_lo min v(vneg) from=$&t_r3 to=16u
  meas tran e_hi max v(vneg) from=$&t_r3 to=16u
  if e_lo >= -5.25 and e_hi <= -4.75
    let steps = 4
  end
end
if steps = 4 and t_off > 16u and t_off < 17u
  let steps = 5
end

* second wake from the discharged state
meas tran rewake_v min v(vneg) from=17u to=19.8u

print steps deep_v shallow_v rewake_v
echo "steps_ok = $&steps"
set filetype=binary
write soa.raw
.endc
.end

* negpump enabled with VNEG already negative
.include build/negpump_cosim.sp
.include benches/seq_cosim.sp
.include build/saves/negpump_cosim.save
.save v(vdda) v(vccd) v(clk) v(en) v(deep) v(vref) v(vneg) v(ready) v(bad) v(hold) v(low) v(high) v(endn) v(done)
* xspice bridges would cut trtol to 1 and triple the time points; the analog parts keep the usual 7
.options klu xtrtol=7

* case 1: deep, VNEG held at -5.5 V as EN rises
* case 2: shallow, VNEG held at -2.75 V as EN rises
* case 3: deep, VNEG held at -5.0 V as EN rises; EN falls at 3 us and comes back 0.2 us into the discharge
.param deep_on = {case == 2 ? 0 : 1}
.param vpre = {case == 1 ? -5.5 : (case == 2 ? -2.75 : -5.0)}
.param t_off = {case == 3 ? 3u : 100u}
.param t_end = {case == 3 ? 9u : 6u}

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
Ven en_s 0 pwl(0 0 200n 0 201n {vccd} {t_off} {vccd} {t_off + 1n} 0 {t_off + 0.2u} 0 {t_off + 0.201u} {vccd})
Ren en_s en 50
Vdeep deep_s 0 pwl(0 0 100n {vccd * deep_on})
Rdeep deep_s deep 50

* load
Cload vneg 0 100p
Iload 0 vneg 10u

* precharge: a source of 200 Ohm at vpre, ramped in with VDDA, released over 20 ns at 0.7 us
Vpre pre 0 pwl(0 0 100n {vpre})
Vhold hold 0 pwl(0 1 0.7u 1 0.72u 0)
Bpre vneg 0 i = v(hold) * (v(vneg) - v(pre)) / 200

* band asked for, and the end of the run for the control block
Vlow low 0 {deep_on > 0.5 ? -5.25 : -2.8}
Vhigh high 0 {deep_on > 0.5 ? -4.75 : -2.2}
Vend endn 0 {t_end}
Bbad bad 0 v = v(ready) > 0.8 && (v(vneg) < v(low) || v(vneg) > v(high)) ? 1 : 0
Bdone done 0 v = time > v(endn) ? 1 : 0

.control
set num_threads=1
stop when v(done) > 0.5
tran 0.25n 9u 0 1n uic

* READY only in the band, and READY with VNEG in the band over the last 0.5 us
let t_end = v(endn)[0]
let t_from = t_end - 0.5u
meas tran ready_out_of_band max v(bad) from=0.2u to=$&t_end
meas tran vneg_at_en_v find v(vneg) at=0.2u
let t_ready = -1
meas tran t_ready when v(ready)=0.8 rise=last
meas tran vout_min_v min v(vneg) from=$&t_from to=$&t_end
meas tran vout_max_v max v(vneg) from=$&t_from to=$&t_end
meas tran ready_min_v min v(ready) from=$&t_from to=$&t_end
let band_low = v(low)[0]
let band_high = v(high)[0]
let in_band = 0
if ready_min_v > 0.8
  if vout_min_v >= band_low
    if vout_max_v <= band_high
      let in_band = 1
    end
  end
end
print t_ready
echo "recovered = $&in_band"
set filetype=binary
write soa.raw
.endc
.end

* negpump standby: supplies rise with EN and CLK low, flops start unset
.include cells/negpump.sp
.include build/saves/negpump.save
.save i(vdda) i(vccd) i(vref) v(vdda) v(vccd) v(clk) v(en) v(deep) v(vref) v(vneg) v(ready)
.options klu

Xdut vdda vccd 0 clk en deep vref vneg ready negpump

* supplies ramp from zero, so no operating point sets the sequencer
Vdda vdda_s 0 pwl(0 0 1u {vdd})
Rdda vdda_s vdda 1
Vccd vccd_s 0 pwl(0 0 1u {vccd})
Rccd vccd_s vccd 1
Vref vref_s 0 pwl(0 0 1u 1.2)
Rref vref_s vref 1k

* clock held low, EN low, DEEP high
Vclk clk_s 0 0
Rclk clk_s clk 50
Ven en_s 0 0
Ren en_s en 50
Vdeep deep_s 0 pwl(0 0 1u {vccd})
Rdeep deep_s deep 50

Cload vneg 0 100p

.control
set num_threads=1
* the power-up charge on the stage nodes leaves through reverse-biased junctions for tens of microseconds;
* nothing switches after the ramp, so the step may grow
tran 1n 40u 0 20n uic

* idle current from the transient, after the power-up charge has gone
meas tran i_dda avg i(vdda) from=35u to=40u
meas tran i_ccd avg i(vccd) from=35u to=40u
meas tran i_ref avg i(vref) from=35u to=40u
meas tran i_dda_early avg i(vdda) from=2.5u to=3.5u
let idd_early_ua = -i_dda_early * 1e6
print idd_early_ua
let idd_ua = -(i_dda + i_ccd + i_ref) * 1e6
print idd_ua
set filetype=binary
write soa.raw
.endc
.end

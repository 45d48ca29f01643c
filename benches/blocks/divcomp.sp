* divider and comparators: the three trips on a slow ramp of VNEG, and the reference-present output
.options klu

Xdiv vref tw ts td tapw taps tapd vneg vdda 0 divider
Xcomp tapw taps tapd tw ts td en vref vdda 0 cmp refok comp

Vdda vdda_s 0 pwl(0 0 100n {vdd})
Rdda vdda_s vdda 1
Vref vref_s 0 pwl(0 0 100n 1.2)
Rref vref_s vref 1k
Ven en 0 pwl(0 0 200n 0 201n {vdd})

* VNEG falls at 0.5 V/us from 0.5 us to -2.4 V, rises to -1.9 V and falls again from 6 us; the wake tap is
* selected to 5.6 us, the shallow one to 9 us, then the deep one
Vneg vneg_s 0 pwl(0 0 0.5u 0 5.3u -2.4 6u -1.9 13.2u -5.5)
Rneg vneg_s vneg 1k
Cneg vneg 0 100p
Vtw tw 0 pwl(0 0 200n 0 201n {vdd} 5.6u {vdd} 5.601u 0)
Vts ts 0 pwl(0 0 5.6u 0 5.601u {vdd} 9u {vdd} 9.001u 0)
Vtd td 0 pwl(0 0 9u 0 9.001u {vdd})

* outputs as a share of VDDA
Bc cmpn 0 v = v(cmp) / max(v(vdda), 1)
Br refn 0 v = v(refok) / max(v(vdda), 1)

.control
set num_threads=1
tran 1n 13.2u 0 2n uic

* VNEG where the selected comparator says stop
meas tran t_w when v(cmpn)=0.5 fall=1 from=1u to=5.6u
meas tran t_s when v(cmpn)=0.5 fall=1 from=6.2u to=9u
meas tran t_d when v(cmpn)=0.5 fall=1 from=9.3u
meas tran trip_w_v find v(vneg) at=$&t_w
meas tran trip_s_v find v(vneg) at=$&t_s
meas tran trip_d_v find v(vneg) at=$&t_d
meas tran ref_ok find v(refn) at=4u
set filetype=binary
write soa.raw
.endc
.end

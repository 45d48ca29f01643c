* nls rest bench: both level shifters with their inputs low while VNEG first deepens from 0 V
* In the wake the series switch must stay off and the parallel and ground switches on while VNEG passes
* -0.8 to -1.6 V, where the shifters' latches have little drive. Prints the VNEG at which each output last
* crosses 90 % of its rest level, and the series switch's gate level (as a share of the swing, as in nls.sp)
* at VNEG = -1.0, -1.3 and -1.6 V.
.options klu

Xup_ser ser vccd vdda 0 ser_h lvlup
Xup_par par vccd vdda 0 par_h lvlup
Xnls_ser ser_h vdda 0 vneg g_ser g_ser_b nls
Xnls_par par_h vdda 0 vneg g_gnd g_par nls
Xsw na nb vneg g_ser g_par g_gnd vdda 0 modesw

* supplies, 1 Ohm; VNEG from 0.3 us at 1 V/us, about the wake's slope
Vdda vdda_s 0 pwl(0 0 100n {vdd})
Rdda vdda_s vdda 1
Vccd vccd_s 0 pwl(0 0 100n {vccd})
Rccd vccd_s vccd 1
Vneg vneg_s 0 pwl(0 0 300n 0 2800n -2.5)
Rneg vneg_s vneg 10

* switch terminals as in the wake: NA at VNEG through S_par, NB held at VSS by S_gnd
Rna na vneg 20k
Rnb nb 0 20k

* both inputs low, as in standby and the wake: series off, parallel and ground switches on
Vser ser 0 0
Vpar par 0 0

* gate levels as a share of the swing, as in nls.sp: 0 at VSS (on), -1 at VNEG
Bser xser 0 v = v(g_ser) / max(0.05, -v(vneg))
Bgnd xgnd 0 v = v(g_gnd) / max(0.05, -v(vneg))
Bpar xpar 0 v = v(g_par) / max(0.05, -v(vneg))

.control
set num_threads=1
tran 0.25n 2.8u 0 1n uic
meas tran t_ser when v(xser)=-0.9 cross=last
meas tran t_gnd when v(xgnd)=-0.9 cross=last
meas tran t_par when v(xpar)=-0.1 cross=last
meas tran ser_rest_v find v(vneg) at=t_ser
meas tran gnd_rest_v find v(vneg) at=t_gnd
meas tran par_rest_v find v(vneg) at=t_par
meas tran ser_share_1v0 find v(xser) at=1.3u
meas tran ser_share_1v3 find v(xser) at=1.6u
meas tran ser_share_1v6 find v(xser) at=1.9u
set filetype=binary
write soa.raw
.endc
.end

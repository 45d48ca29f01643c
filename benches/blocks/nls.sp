* nls block bench: both level shifters driving the mode switches at a fixed VNEG
.options klu


Xup_ser ser vccd vdda 0 ser_h lvlup
Xup_par par vccd vdda 0 par_h lvlup
Xnls_ser ser_h vdda 0 vneg g_ser g_ser_b nls
Xnls_par par_h vdda 0 vneg g_par g_gnd nls
Xsw na nb vneg g_ser g_par g_gnd vdda 0 modesw

* supplies, 1 Ohm; VNEG ramps to its value with the supplies
Vdda vdda_s 0 pwl(0 0 100n {vdd})
Rdda vdda_s vdda 1
Vccd vccd_s 0 pwl(0 0 100n {vccd})
Rccd vccd_s vccd 1
Vneg vneg_s 0 pwl(0 0 100n 0 300n {vneg})
Rneg vneg_s vneg 10

* switch terminals: NA pulled toward VNEG, NB toward VSS, 20 kOhm each
Rna na vneg 20k
Rnb nb 0 20k

* gate levels as a share of the swing: 0 at VSS (on), -1 at VNEG
Bpar xpar 0 v = v(g_par) / {-vneg}
Bgnd xgnd 0 v = v(g_gnd) / {-vneg}
Bser xser 0 v = v(g_ser) / {-vneg}

* parallel on at 0.5 us, off at 1.0 us; series on at 1.2 us, off at 1.7 us
Vpar par_s 0 pwl(0 0 500n 0 501n {vccd} 1000n {vccd} 1001n 0)
Rpar par_s par 50
Vser ser_s 0 pwl(0 0 1200n 0 1201n {vccd} 1700n {vccd} 1701n 0)
Rser ser_s ser 50

.control
set num_threads=1
tran 0.25n 2u 0 1n uic

* delays to 90 % of the swing; levels 100 ns after each edge
meas tran t_par_on when v(xpar)=-0.1 rise=1 from=500n
meas tran t_gnd_on when v(xgnd)=-0.9 fall=1 from=500n
meas tran t_par_off when v(xpar)=-0.9 fall=1 from=1000n
meas tran t_ser_on when v(xser)=-0.1 rise=1 from=1200n
meas tran t_ser_off when v(xser)=-0.9 fall=1 from=1700n
let par_on_ns = (t_par_on - 500.5n) * 1e9
let gnd_on_ns = (t_gnd_on - 500.5n) * 1e9
let par_off_ns = (t_par_off - 1000.5n) * 1e9
let ser_on_ns = (t_ser_on - 1200.5n) * 1e9
let ser_off_ns = (t_ser_off - 1700.5n) * 1e9
meas tran nb_par_v find v(nb) at=900n
meas tran na_par_v find v(na) at=900n
meas tran nb_ser_v find v(nb) at=1600n
print par_on_ns gnd_on_ns par_off_ns ser_on_ns ser_off_ns
set filetype=binary
write soa.raw
.endc
.end

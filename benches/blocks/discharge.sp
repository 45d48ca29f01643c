* discharge block bench: 100 pF from -5.25 V to ground, with sub-pump B's input node, EN low at 1 us
.options klu

Xdis vneg nb gpar ggnd dis par lift cmp vdda 0 discharge

Vdda vdda_s 0 pwl(0 0 100n {vdd})
Rdda vdda_s vdda 1
Vdis dis 0 pwl(0 {vdd} 300n {vdd} 301n 0 1u 0 1.001u {vdd})
* the parallel drive rests on with the discharge, as the sequencer sets it
Vpar par 0 pwl(0 {vdd} 300n {vdd} 301n 0 1u 0 1.001u {vdd})
Vlift lift 0 0
Vcmp cmp 0 0
* the ground switch's gate at VNEG, as with the parallel mode on
Vggnd ggnd vneg 0

* output precharged to -5.25 V through 1 kOhm from 0.35 us, once the discharge is off, to 0.9 us; NB and the
* parallel gate as loads
Cload vneg 0 100p
Vpre pre 0 -5.25
Spre vneg pre pon 0 precharge
Vpon pon 0 pwl(0 0 0.35u 0 0.351u 1 0.9u 1 0.901u 0)
.model precharge sw vt=0.5 vh=0.1 ron=1k roff=1e12
Cnb nb 0 2p
Rnb nb vneg 100k
Cgp gpar 0 0.1p

.control
set num_threads=1
tran 0.5n 3u 0 2n uic

* EN low (1 us) to within 100 mV of ground
let t_hit = -1
meas tran t_hit when v(vneg)=-0.1 rise=last
let t_off_us = (t_hit - 1u) * 1e6
print t_off_us
set filetype=binary
write soa.raw
.endc
.end

* modesw block bench: on-resistance of the series and parallel switches at VNEG = -2.5 V
.options klu

Xdut na nb vneg gser gpar ggnd vdda 0 modesw

Vdda vdda 0 {vdd}
Vneg vneg 0 -2.5

* gates through 1 kOhm, as the level shifter's output would drive them: parallel on to 0.4 us, then series on
Vgpar gpar_s 0 pwl(0 0 400n 0 420n -2.5)
Rgpar gpar_s gpar 1k
Vgser gser_s 0 pwl(0 -2.5 440n -2.5 460n 0)
Rgser gser_s gser 1k
Vggnd ggnd_s 0 0
Rggnd ggnd_s ggnd 1k

* 100 uA into NA: through S_par into VNEG, then through S_ser into NB, held at -2.5 V
Ina 0 na 100u
Vnb nb_s 0 -2.5
Rnb nb_s nb 1

.control
set num_threads=1
tran 0.1n 800n 0 1n

* on-resistance from the drop across each switch at 100 uA
let par_drop = v(na) - v(vneg)
let ser_drop = v(na) - v(nb)
meas tran v_par avg par_drop from=300n to=390n
meas tran v_ser avg ser_drop from=700n to=790n
let ron_par_ohm = v_par / 100u
let ron_ser_ohm = v_ser / 100u
print ron_par_ohm ron_ser_ohm
set filetype=binary
write soa.raw
.endc
.end

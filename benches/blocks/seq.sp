* seq block bench: the synthesised sequencer as the kit's cells, through a wake into shallow regulation
.options klu

Xseq clk en deep cmp ref pump_en b_en ser_on par_on par_off dis_en lift_en sense_en tap_w tap_s tap_d ready vccd 0
+ seq

Vccd vccd_s 0 pwl(0 0 100n {vccd})
Rccd vccd_s vccd 1
Vclk clk_s 0 pulse(0 {vccd} 110n 1n 1n 24n 50n)
Rclk clk_s clk 50
Ven en_s 0 pwl(0 0 200n 0 201n {vccd})
Ren en_s en 50
Vdeep deep 0 0
Vref ref 0 pwl(0 0 100n {vccd})

* the comparator: pump to 1 us (wake trip), then regulation cycles of 300 ns from 1.6 us
Vcmp cmp 0 pwl(0 {vccd} 1u {vccd} 1.001u 0 1.6u 0 1.601u {vccd} 1.75u {vccd} 1.751u 0 1.9u 0 1.901u {vccd}
+ 2.05u {vccd} 2.051u 0 2.2u 0 2.201u {vccd} 2.35u {vccd} 2.351u 0 2.5u 0 2.501u {vccd} 2.65u {vccd} 2.651u 0
+ 2.8u 0 2.801u {vccd} 2.95u {vccd} 2.951u 0)

* outputs as a share of VCCD
Br readyn 0 v = v(ready) / max(v(vccd), 0.5)

.control
set num_threads=1
tran 0.25n 3.2u 0 1n uic

* READY reached in regulation and held to the end
let t_ready = -1
meas tran t_ready when v(readyn)=0.5 rise=1 from=0.3u
meas tran ready_low_min min v(readyn) from=2.3u to=3.2u
set filetype=binary
write soa.raw
.endc
.end

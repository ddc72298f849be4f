startup: supply ramp from 0 to vdd in 1 us with every output on, every bias node followed to its operating point
.param source_noisy=1 vfinal={vdd}
.include benches/lna_bench.spice

vsup vsup 0 dc {vfinal} pwl(0 0 1u {vfinal})
vs vs 0 0
vctl_en_a ctl_en_a_n 0 0
vctl_en_b ctl_en_b_n 0 0
vctl_en_c ctl_en_c_n 0 0
vctl_test_en ctl_test_en_n vsup 0
vctl_det_sel0 ctl_det_sel0_n vsup 0
vctl_det_sel1 ctl_det_sel1_n vsup 0

.control
* the reference current is read as the voltage across its resistor of about 2.95 kohm (typical)
op
let vdd_pin = v(vdd)
let iref = v(xdut.xbias.nr) / 2950
let vbn = v(xdut.vbn)
let vbp = v(xdut.vbp)
let vbp2 = v(xdut.vbp2)
let out1 = v(xdut.out1)
let pg1 = v(xdut.xstage1.pg)
let out2a = v(xdut.out2a)
let out2b = v(xdut.out2b)
let gate_a = v(xdut.gate_a)
let gate_b = v(xdut.gate_b)
let gate_c = v(xdut.gate_c)
let outa = v(out_a)
let outb = v(out_b)
let outc = v(out_c)
write startup_op.raw vdd_pin iref vbn vbp vbp2 out1 pg1 out2a out2b gate_a gate_b gate_c outa outb outc

tran 2n 10u 0 10n
let vdd_pin = v(vdd)
let iref = v(xdut.xbias.nr) / 2950
let vbn = v(xdut.vbn)
let vbp = v(xdut.vbp)
let vbp2 = v(xdut.vbp2)
let out1 = v(xdut.out1)
let pg1 = v(xdut.xstage1.pg)
let out2a = v(xdut.out2a)
let out2b = v(xdut.out2b)
let gate_a = v(xdut.gate_a)
let gate_b = v(xdut.gate_b)
let gate_c = v(xdut.gate_c)
let outa = v(out_a)
let outb = v(out_b)
let outc = v(out_c)
write startup.raw vdd_pin iref vbn vbp vbp2 out1 pg1 out2a out2b gate_a gate_b gate_c outa outb outc
.endc
.end

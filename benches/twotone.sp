twotone: input ip3 of both outputs in dual mode, tones at 800 and 900 mhz, -40 dbm and 10 db lower
.param source_noisy=1
.param tone_dbm=-40
.include benches/lna_bench.spice

vsup vsup 0 {vdd}
vtone1 vs vs2 dc 0 sin(0 {sqrt(0.4*10**(tone_dbm/10))} 800meg)
vtone2 vs2 0 dc 0 sin(0 {sqrt(0.4*10**(tone_dbm/10))} 900meg)
vctl_en_a ctl_en_a_n 0 0
vctl_en_b ctl_en_b_n 0 0
vctl_test_en ctl_test_en_n 0 {vdd}
vctl_det_sel ctl_det_sel_n 0 {vdd}

.save v(vs) v(out_a) v(out_b)

.control
* ngspice keeps only the points at or after tstart, so each record starts
* 0.1 ns ahead of the period boundary where its window begins; the pfet gate
* networks (3.4 pf and 20 kohm in stage 1) still settle from the tone onset,
* which at -50 dbm moves the intercept by 0.3 db before 30 ns, so the windows
* start at 50 ns
tran 5p 70n 49.9n 5p
write twotone.raw v(vs) v(out_a) v(out_b)

* at -30 dbm a fifth-order term already cancels part of the im3 products, so
* the intercept is taken at -40 dbm and checked 10 db lower
alterparam tone_dbm=-50
reset
tran 5p 70n 49.9n 5p
write twotone_low.raw v(vs) v(out_a) v(out_b)
.endc
.end

detector_trim: lna_detector alone in test mode, tone off and then 80 mv at 900 mhz on each input
.param freq=900meg
.param tone_on=20n
.param emf=92m
.param out_dc=0.73
.param pick=0

* supplies and bias as in lna_top
vsupply supply_feed 0 {vdd}
rsupply supply_feed vdd 0.5
vlogic vdd_logic 0 {vdd}
xbias vbn vbp vbp2 vdd_logic 0 lna_bias

* test mode throughout, one output selected
vdet_on det_on 0 {vdd}
vdet_on_b det_on_b 0 0
vsel_a sel_a 0 {vdd*(1-pick)}
vsel_b sel_b 0 {vdd*pick}
vsel_c sel_c 0 0

* buffer outputs into the mixer load
vtone_a tone_a 0 dc {out_dc} ac {1-pick} sin({out_dc} {emf*(1-pick)} {freq} {tone_on})
rbuffer_a tone_a out_a 120
cmixer_a out_a 0 400f
rmixer_a out_a 0 1k
vprobe_a out_a in_a 0

vtone_b tone_b 0 dc {out_dc} ac {pick} sin({out_dc} {emf*pick} {freq} {tone_on})
rbuffer_b tone_b out_b 120
cmixer_b out_b 0 400f
rmixer_b out_b 0 1k
vprobe_b out_b in_b 0

* output c stays off and untoned, loaded like the others
vlevel_c level_c 0 {out_dc}
rbuffer_c level_c in_c 120
cmixer_c in_c 0 400f
rmixer_c in_c 0 1k

* tester voltmeter
rmeter det_out 0 10meg
cmeter det_out 0 10p

xdet in_a in_b in_c sel_a sel_b sel_c det_on det_on_b vbn det_out vdd 0 lna_detector

.save v(det_out) v(in_a) v(in_b) v(xdet.gate_a) v(xdet.gate_b)

.control
set num_threads=1
let window = 20n
set pickval = 0
foreach side a b
  alterparam pick=$pickval
  reset

  * coupling ratio of the selected input
  ac lin 1 900meg 900meg
  let ratio = mag(v(xdet.gate_{$side})/v(in_{$side}))
  echo coupling_ratio_{$side} = $&ratio

  * the run starts from its operating point in test mode, so det_out rests before the tone
  tran 10p 250n 0 10p
  linearize v(det_out) v(in_{$side})
  let v_out = v(det_out)
  let v_in = v(in_{$side})
  let i_on = floor(20n/10p)
  let i_last = length(time) - 1
  let i_win = floor(window/10p)
  let reading_off = mean(v_out[i_on-i_win,i_on-1])
  let reading_on = mean(v_out[i_last-i_win,i_last-1])
  let t_win = time[i_last-i_win,i_last-1]
  let s_win = v_in[i_last-i_win,i_last-1]
  let amp = 2*sqrt(mean(s_win*cos(2*pi*900e6*t_win))^2 + mean(s_win*sin(2*pi*900e6*t_win))^2)
  echo off_reading_{$side}_v = $&reading_off
  let shown = (reading_on - reading_off)*1e3
  echo step_{$side}_80mv = $&shown
  let shown = amp*1e3
  echo amplitude_{$side}_80mv = $&shown
  rusage trantime tranpoints
  set pickval = 1
end
.endc
.end

lna_detector block testbench

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* stimulus
.param freq=900meg period={1/freq}
.param t_enter=20n
.param k_on=1000 k_low=1450 k_high=1900 k_drop=2350 k_end=2800
.param emf80=92m emf40=46m emf120=138m
.param out_dc=0.73
.param pick=0 test_from=0 test_to=1 ac_a=0 ac_b=0

* supplies
vsupply supply_feed 0 {vdd}
rsupply supply_feed vdd 0.5
vlogic vdd_logic 0 {vdd}

* vbn from the bias cell, as in lna_top
xbias vbn vbp vbp2 vdd_logic 0 lna_bias

* mode pins through kit inverters
vcmd_on cmd_on 0 pwl(0 {vdd*(1-test_from)} {t_enter} {vdd*(1-test_from)} {t_enter+100p} {vdd*(1-test_to)})
vcmd_off cmd_off 0 pwl(0 {vdd*test_from} {t_enter} {vdd*test_from} {t_enter+100p} {vdd*test_to})
vcmd_a cmd_a 0 pwl(0 {vdd*(1-test_from*(1-pick))} {t_enter} {vdd*(1-test_from*(1-pick))} {t_enter+100p} {vdd*(1-test_to*(1-pick))})
vcmd_b cmd_b 0 pwl(0 {vdd*(1-test_from*pick)} {t_enter} {vdd*(1-test_from*pick)} {t_enter+100p} {vdd*(1-test_to*pick)})
xdrive_on cmd_on 0 0 vdd_logic vdd_logic det_on sky130_fd_sc_hd__inv_1
xdrive_off cmd_off 0 0 vdd_logic vdd_logic det_on_b sky130_fd_sc_hd__inv_1
xdrive_a cmd_a 0 0 vdd_logic vdd_logic sel_a_drive sky130_fd_sc_hd__inv_1
xdrive_b cmd_b 0 0 vdd_logic vdd_logic sel_b_drive sky130_fd_sc_hd__inv_1
vprobe_sel_a sel_a_drive sel_a 0
vprobe_sel_b sel_b_drive sel_b 0
xdrive_c vdd_logic 0 0 vdd_logic vdd_logic sel_c sky130_fd_sc_hd__inv_1

* buffer outputs, tone stepped 80, 40, 120 mv, then only the unselected output keeps it
* every tone starts on a whole period, so the sum stays one continuous sine
vtone_a1 tone_a1 0 dc {out_dc} ac {ac_a} sin({out_dc} {emf80} {freq} {k_on*period})
vtone_a2 tone_a2 tone_a1 sin(0 {emf40-emf80} {freq} {k_low*period})
vtone_a3 tone_a3 tone_a2 sin(0 {emf120-emf40} {freq} {k_high*period})
vtone_a4 tone_a4 tone_a3 sin(0 {-emf120*(1-pick)} {freq} {k_drop*period})
rbuffer_a tone_a4 out_a 120
cmixer_a out_a 0 400f
rmixer_a out_a 0 1k
vprobe_a out_a in_a 0

vtone_b1 tone_b1 0 dc {out_dc} ac {ac_b} sin({out_dc} {emf80} {freq} {k_on*period})
vtone_b2 tone_b2 tone_b1 sin(0 {emf40-emf80} {freq} {k_low*period})
vtone_b3 tone_b3 tone_b2 sin(0 {emf120-emf40} {freq} {k_high*period})
vtone_b4 tone_b4 tone_b3 sin(0 {-emf120*pick} {freq} {k_drop*period})
rbuffer_b tone_b4 out_b 120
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

.save v(det_out) v(in_a) v(in_b) v(xdet.hold) v(xdet.gate_a) v(xdet.gate_b) i(vsupply) i(vprobe_a) i(vprobe_b) i(vprobe_sel_a) i(vprobe_sel_b)

.control
set num_threads=1
set noaskquit
let passes = 0
let checks = 0
let vt = 8.617333e-5*($temp + 273.15)
set thermal = "$&vt"
let omega = 2*pi*900e6
set omega = "$&omega"

* coupling ratio at the test-mode operating point
alterparam test_from=1
alterparam pick=0
alterparam ac_a=1
alterparam ac_b=0
reset
ac lin 1 900meg 900meg
let ratio = mag(v(xdet.gate_a)/v(in_a))
let cin = imag(i(vprobe_a)/v(in_a))/$omega
set r_a = "$&ratio"
echo r_a = $&ratio
let shown = cin*1e15
echo cin_test_a_ff = $&shown

alterparam pick=1
alterparam ac_a=0
alterparam ac_b=1
reset
ac lin 1 900meg 900meg
let ratio = mag(v(xdet.gate_b)/v(in_b))
set r_b = "$&ratio"
echo r_b = $&ratio

* coupling cap from the kit's own figure, gate side by the ratio
let cd = @c.xdet.xc1.c1[capacitance]
let cp = cd*(1/$r_a - 1)
let shown = cd*1e15
echo coupling_cap_ff = $&shown
let shown = cp*1e15
echo gate_cap_ff = $&shown
let shown = cd/cp
echo coupling_to_gate = $&shown
let checks = checks + 1
if cd/cp ge 5
  let passes = passes + 1
end
set checks = "$&checks"
set passes = "$&passes"

* normal mode: load on each output and what det_out sees of it
alterparam test_from=0
alterparam test_to=0
alterparam pick=0
alterparam ac_a=1
alterparam ac_b=0
reset
ac lin 1 900meg 900meg
let cin = imag(i(vprobe_a)/v(in_a))/$omega
let isolation = db(mag(v(det_out)/v(in_a)))
let shown = cin*1e15
echo cin_normal_a_ff = $&shown
echo isolation_a_db = $&isolation
let checks = $checks + 1
let passes = $passes
if isolation lt -60
  let passes = passes + 1
end
set checks = "$&checks"
set passes = "$&passes"

alterparam ac_a=0
alterparam ac_b=1
reset
ac lin 1 900meg 900meg
let cin = imag(i(vprobe_b)/v(in_b))/$omega
let isolation = db(mag(v(det_out)/v(in_b)))
let shown = cin*1e15
echo cin_normal_b_ff = $&shown
echo isolation_b_db = $&isolation
let checks = $checks + 1
let passes = $passes
if isolation lt -60
  let passes = passes + 1
end
set checks = "$&checks"
set passes = "$&passes"

* normal mode in time: leakage before the tone, det_out with the tone
alterparam ac_b=0
reset
tran 10p 1300n 0 10p
linearize v(det_out) i(vsupply)
let dt = 10p
let i_quiet = floor(1100n/dt)
let idd = -i(vsupply)
let idle = mean(idd[i_quiet-10000,i_quiet-1])
let i_last = length(time) - 1
let t_win = time[i_last-2000,i_last-1]
let v_win = v(det_out)[i_last-2000,i_last-1]
let v_quiet = mean(v(det_out)[i_quiet-2000,i_quiet-1])
let re = 2*mean(v_win*cos(2*pi*900e6*t_win))
let im = 2*mean(v_win*sin(2*pi*900e6*t_win))
let leak_tone = sqrt(re*re + im*im)
let shift = mean(v_win) - v_quiet
let shown = idle*1e9
echo idd_normal_na = $&shown
let shown = leak_tone*1e6
echo det_out_normal_tone_uv = $&shown
let shown = shift*1e6
echo det_out_normal_shift_uv = $&shown
let checks = $checks + 2
let passes = $passes
if abs(idle) lt 100n
  let passes = passes + 1
end
if abs(shift) lt 10u
  let passes = passes + 1
end
set checks = "$&checks"
set passes = "$&passes"

* test mode, one selection a run
alterparam test_to=1
set pickval = 0
foreach side a b
  alterparam pick=$pickval
  reset
  tran 10p 3111.2n 0 10p
  linearize v(det_out) v(xdet.hold) v(xdet.gate_a) v(xdet.gate_b) v(in_a) v(in_b) i(vsupply) i(vprobe_sel_a) i(vprobe_sel_b)
  let dt = 10p
  let period = 1/900e6
  let window = 2000

  * segment edges in tone periods, the same numbers as the k_ parameters above
  let i_enter = floor(20n/dt)
  let i_on = floor(1000*period/dt)
  let i_low = floor(1450*period/dt)
  let i_high = floor(1900*period/dt)
  let i_drop = floor(2350*period/dt)
  let i_end = floor(2800*period/dt)
  let v_in = v(in_{$side})
  let v_out = v(det_out)
  let v_hold = v(xdet.hold)
  let idd = -i(vsupply)

  let reading_off = mean(v_out[i_on-window,i_on-1])
  let reading_80 = mean(v_out[i_low-window,i_low-1])
  let reading_40 = mean(v_out[i_high-window,i_high-1])
  let reading_120 = mean(v_out[i_drop-window,i_drop-1])
  let reading_unselected = mean(v_out[i_end-window,i_end-1])
  let step80 = reading_80 - reading_off
  let step40 = reading_40 - reading_off
  let step120 = reading_120 - reading_off

  * tone amplitude at the selected input, whole periods
  let t_80 = time[i_low-window,i_low-1]
  let s_80 = v_in[i_low-window,i_low-1]
  let amp80 = 2*sqrt(mean(s_80*cos(2*pi*900e6*t_80))^2 + mean(s_80*sin(2*pi*900e6*t_80))^2)
  let t_40 = time[i_high-window,i_high-1]
  let s_40 = v_in[i_high-window,i_high-1]
  let amp40 = 2*sqrt(mean(s_40*cos(2*pi*900e6*t_40))^2 + mean(s_40*sin(2*pi*900e6*t_40))^2)
  let t_120 = time[i_drop-window,i_drop-1]
  let s_120 = v_in[i_drop-window,i_drop-1]
  let amp120 = 2*sqrt(mean(s_120*cos(2*pi*900e6*t_120))^2 + mean(s_120*sin(2*pi*900e6*t_120))^2)

  * settling to 1% of the 80 mv step, after test entry and after tone on
  let band = 0.01*abs(step80)
  let t_off = time[i_enter,i_on-1]
  let e_off = abs(v_out[i_enter,i_on-1] - reading_off) gt band
  let settle_off = vecmax(e_off*t_off) - 20n
  let t_tone = time[i_on,i_low-1]
  let e_tone = abs(v_out[i_on,i_low-1] - reading_80) gt band
  let settle_tone = vecmax(e_tone*t_tone) - 1000*period

  let out_80 = v_out[i_low-window,i_low-1]
  let hold_80 = v_hold[i_low-window,i_low-1]
  let ripple = (vecmax(out_80) - vecmin(out_80))/step80
  let ripple_hold = (vecmax(hold_80) - vecmin(hold_80))/step80
  let hold_120 = v_hold[i_drop-window,i_drop-1]
  let ripple_hold_120 = (vecmax(hold_120) - vecmin(hold_120))/step120
  let unselected = (reading_unselected - reading_off)/step80
  let idd_off = mean(idd[i_on-window,i_on-1])
  let isel = i(vprobe_sel_{$side})
  let sel_current = mean(isel[i_on-window,i_on-1])
  let gate_a = mean(v(xdet.gate_a)[i_on-window,i_on-1])
  let gate_b = mean(v(xdet.gate_b)[i_on-window,i_on-1])
  let idd_tone = mean(idd[i_low-window,i_low-1])

  echo gate_a_in_run_{$side}_v = $&gate_a
  echo gate_b_in_run_{$side}_v = $&gate_b
  echo off_reading_{$side}_v = $&reading_off
  let shown = amp40*1e3
  echo amplitude_{$side}_40mv = $&shown
  let shown = amp80*1e3
  echo amplitude_{$side}_80mv = $&shown
  let shown = amp120*1e3
  echo amplitude_{$side}_120mv = $&shown
  let shown = step40*1e3
  echo step_{$side}_40mv = $&shown
  let shown = step80*1e3
  echo step_{$side}_80mv = $&shown
  let shown = step120*1e3
  echo step_{$side}_120mv = $&shown
  let shown = settle_off*1e9
  echo settle_off_{$side}_ns = $&shown
  let shown = settle_tone*1e9
  echo settle_tone_{$side}_ns = $&shown
  let shown = ripple*100
  echo ripple_det_out_{$side}_pct = $&shown
  let shown = ripple_hold*100
  echo ripple_hold_{$side}_pct = $&shown
  let shown = ripple_hold_120*100
  echo ripple_hold_120_{$side}_pct = $&shown
  let shown = unselected*100
  echo unselected_{$side}_pct = $&shown
  let shown = idd_off*1e6
  echo idd_test_{$side}_ua = $&shown
  let shown = idd_tone*1e6
  echo idd_test_tone_{$side}_ua = $&shown
  let shown = sel_current*1e6
  echo sel_current_{$side}_ua = $&shown

  let checks = $checks + 6
  let passes = $passes
  if settle_off le 1u
    let passes = passes + 1
  end
  if settle_tone le 300n
    let passes = passes + 1
  end
  if ripple lt 0.05
    let passes = passes + 1
  end
  if abs(unselected) lt 0.01
    let passes = passes + 1
  end
  if step40 gt 0
    if step80 gt step40
      if step120 gt step80
        let passes = passes + 1
      end
    end
  end
  if idd_off lt 25u
    if idd_off gt 5u
      let passes = passes + 1
    end
  end
  set checks = "$&checks"
  set passes = "$&passes"
  set step80_{$side} = "$&step80"
  set amp80_{$side} = "$&amp80"
  set step40_{$side} = "$&step40"
  set amp40_{$side} = "$&amp40"
  set step120_{$side} = "$&step120"
  set amp120_{$side} = "$&amp120"
  set pickval = 1
end

* law vt ln i0(r a/(n vt)), n fitted to the 80 mv step of input a
let dx = 0.0005
let x = vector(16001)*dx
let q = x*x/4
let term = x*0 + 1
let total = term
let k = 1
while k lt 60
  let term = term*q/(k*k)
  let total = total + term
  let k = k + 1
end
let lni0 = ln(total)
let vt = $thermal

let target = $step80_a/vt
let idx = mean(lni0 lt target)*length(lni0)
let x80 = (idx - 1)*dx + dx*(target - lni0[idx-1])/(lni0[idx] - lni0[idx-1])
let n_fit = $r_a*$amp80_a/(x80*vt)
echo n_fit = $&n_fit

let arg = $r_a*$amp40_a/(n_fit*vt)
let j = floor(arg/dx)
let law40 = vt*(lni0[j] + (arg/dx - j)*(lni0[j+1] - lni0[j]))
let arg = $r_a*$amp120_a/(n_fit*vt)
let j = floor(arg/dx)
let law120 = vt*(lni0[j] + (arg/dx - j)*(lni0[j+1] - lni0[j]))
let arg = $r_b*$amp80_b/(n_fit*vt)
let j = floor(arg/dx)
let law80b = vt*(lni0[j] + (arg/dx - j)*(lni0[j+1] - lni0[j]))
let shown = law40*1e3
echo law_a_40mv = $&shown
let shown = law120*1e3
echo law_a_120mv = $&shown
let shown = law80b*1e3
echo law_b_80mv = $&shown
let error40 = $step40_a/law40 - 1
let error120 = $step120_a/law120 - 1
let error80b = $step80_b/law80b - 1
let shown = error40*100
echo law_error_a_40mv_pct = $&shown
let shown = error120*100
echo law_error_a_120mv_pct = $&shown
let shown = error80b*100
echo law_error_b_80mv_pct = $&shown

let checks = $checks + 1
let passes = $passes
if abs(error80b) lt 0.02
  let passes = passes + 1
end
let failed = checks - passes
echo checks = $&checks
echo checks_failed = $&failed
if failed eq 0
  quit 0
end
quit 1
.endc

.end

stage1_core: gain of the drawn stage 1 into the input of both second stages, 0.4 to 1.0 GHz

* vbp from a mirror unit of lna_bias at its typical current
xref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.2
iref vbp 0 94u
vsup vdd 0 {vdd}
xstage1 rf_in out1 out1 vbp vdd 0 lna_stage1

* 50 ohm source behind the pad
vs vs 0 dc 0 ac 1
rs vs pad 50
cpad pad 0 200f
vmeter pad rf_in 0

* two second stages as seen from out1 (553 ohm and 349 fF each at 0.7 GHz)
cblock out1 load 100p
rload load 0 276
cload load 0 698f

.control
ac lin 7 0.4g 1.0g
let gain = mag(v(out1)/v(rf_in))
let rin = real(v(rf_in)/i(vmeter))
let cin = imag(i(vmeter)/v(rf_in))/(2*pi*frequency)*1e15
meas ac stage1_gain_min min gain
meas ac stage1_rin_ohm find rin at=0.7g
meas ac stage1_cin_ff find cin at=0.7g
.endc
.end

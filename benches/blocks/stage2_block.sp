stage2_block: mid-band gain, input resistance and supply current of one second stage as placed
* limit stage2_gain 1.1 to 1.7
* limit stage2_rin_ohm 450 to 700

* bias cell for vbp2, stage behind its own supply meter
xbias vbn vbp vbp2 vdd 0 lna_bias
xstage2 out1 out2 out2 vbp2 vdd_stage 0 lna_stage2
vsup vdd 0 {vdd}
vmeter vdd vdd_stage 0

* out1 as driven by stage 1, follower input as 0.1 pF
vs vs 0 dc 0 ac 1
rsrc vs src 120
vinput src out1 0
cfollower out2 0 100f

.control
op
let stage2_idd_ma = i(vmeter)*1000
print stage2_idd_ma

* input resistance is the parallel part of the input admittance, the load that stage 1 sees
ac lin 1 0.7g 0.7g
let admittance = i(vinput)/v(out1)
let stage2_gain = mag(v(out2)/v(out1))
let stage2_rin_ohm = 1/real(admittance)
let stage2_cin_ff = imag(admittance)/(2*pi*real(frequency))*1e15
print stage2_gain stage2_rin_ohm stage2_cin_ff
.endc
.end

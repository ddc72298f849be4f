stage1_bias: supply current, transconductance and reference current of the input stage with its bias
xbias vbn vbp vbp2 vdd 0 lna_bias
xstage1 rf_in out1 out1 vbp vdd 0 lna_stage1
vsup vdd 0 {vdd}
rsrc rf_in 0 50
cpad rf_in 0 200f
rload out1 0 1meg

.control
op
let stage1_idd_ma = @m.xstage1.xmn.msky130_fd_pr__nfet_01v8[id] * 1000
let stage1_gmn_ms = @m.xstage1.xmn.msky130_fd_pr__nfet_01v8[gm] * 1000
let stage1_gmp_ms = @m.xstage1.xmp.msky130_fd_pr__pfet_01v8[gm] * 1000
let stage1_gm_ms = stage1_gmn_ms + stage1_gmp_ms
let iref_ua = abs(@m.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]) * 1e6
let stage1_vout_v = v(out1)
let stage1_vsd_p_v = v(vdd) - v(out1)
let stage1_vsg_p_v = v(vdd) - v(xstage1.pg)
print stage1_idd_ma stage1_gmn_ms stage1_gmp_ms stage1_gm_ms iref_ua stage1_vout_v stage1_vsd_p_v stage1_vsg_p_v
.endc
.end

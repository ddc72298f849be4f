modesw_core: drop across the drawn supply switch at the follower current

xswitch off vdrain src vdd 0 lna_modesw
vsup vdd 0 {vdd}
voff off 0 0
isink vdrain 0 1.3m
rsrc src 0 1k

.control
op
let modesw_drop_mv = (v(vdd) - v(vdrain)) * 1000
print modesw_drop_mv
.endc
.end

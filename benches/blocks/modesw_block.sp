modesw_block: drop and on-resistance of the supply switch, off isolation and off leakage of the mode switch
* limit modesw_drop_mv at most 60
* limit modesw_isolation_db at least 40

* on: follower current drawn through the series pfet
xon off_on vdrain_on src_on vdd_on 0 lna_modesw
vsup_on vdd_on 0 {vdd}
voff_on off_on 0 0
isink vdrain_on 0 1.3m
rsrc_on src_on 0 1k

* off: drain held at vss to read the leakage with the full supply across the pfet
xleak off_leak vdrain_leak src_leak vdd_leak 0 lna_modesw
vsup_leak vdd_leak 0 {vdd}
voff_leak off_leak 0 {vdd}
vdrain vdrain_leak 0 0
rsrc_leak src_leak 0 1k

* off: the switched buffer as placed, out2 behind 120 ohm, mixer load on out
* the off output leaks through the follower, so the buffer is placed with the switch, and
* its gate is left to its own divider from the switched supply as on the chip
xoff off_off vdrain_off src_off vdd_off 0 lna_modesw
vsup_off vdd_off 0 {vdd}
voff_off off_off 0 {vdd}
vs vs 0 dc 0 ac 1
rsrc vs out2 120
xbuffer out2 gate_off vdrain_off src_off out_off 0 lna_buffer
rmixer out_off 0 1k
cmixer out_off 0 400f

.control
op
let modesw_drop_mv = (v(vdd_on) - v(vdrain_on))*1000
let modesw_ron_ohm = (v(vdd_on) - v(vdrain_on))/1.3e-3
let modesw_leak_na = -i(vsup_leak)*1e9
let modesw_off_gate_mv = v(gate_off)*1000
let modesw_off_vdrain_mv = v(vdrain_off)*1000
print modesw_drop_mv modesw_ron_ohm modesw_leak_na modesw_off_gate_mv modesw_off_vdrain_mv

ac lin 1 1g 1g
let modesw_isolation_db = -db(mag(v(out_off)/v(vs)))
print modesw_isolation_db
.endc
.end

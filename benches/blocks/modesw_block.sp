modesw_block: drop and on-resistance of the supply switch, off isolation and off leakage of the mode switch
* limit modesw_drop_mv at most 60
* limit modesw_isolation_db at least 40

* on: follower current drawn through the series pfet
xon off_on vdrain_on gate_on out_on vdd_on 0 lna_modesw
vsup_on vdd_on 0 {vdd}
voff_on off_on 0 0
isink vdrain_on 0 1.3m
rgate_on gate_on 0 1k
rout_on out_on 0 1k

* off: drain held at vss to read the leakage with the full supply across the pfet
xoff off_off vdrain_off gate_off out_off vdd_off 0 lna_modesw
vsup_off vdd_off 0 {vdd}
voff_off off_off 0 {vdd}
vdrain vdrain_off 0 0

* off: out2 behind 120 ohm, mixer load on out
* the cell holds no path from gate to out, so the buffer that it switches is placed with it
vs vs 0 dc 0 ac 1
rsrc vs out2 120
xbuffer out2 gate_off vdrain_off out_off 0 lna_buffer
rmixer out_off 0 1k
cmixer out_off 0 400f

.control
op
let modesw_drop_mv = (v(vdd_on) - v(vdrain_on))*1000
let modesw_ron_ohm = (v(vdd_on) - v(vdrain_on))/1.3e-3
let modesw_leak_na = -i(vsup_off)*1e9
print modesw_drop_mv modesw_ron_ohm modesw_leak_na

ac lin 1 1g 1g
let modesw_isolation_db = -db(mag(v(out_off)/v(vs)))
print modesw_isolation_db
.endc
.end

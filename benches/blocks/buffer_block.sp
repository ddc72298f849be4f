buffer_block: gain into the mixer input and supply current of one follower with its switch
* limit buffer_gain 0.5 to 0.8
* limit buffer_current_ma 0.5 to 1.8

* on: follower behind its supply switch, out2 driven as by stage 2
xbuffer out2 gate vdrain src out 0 lna_buffer
xswitch off vdrain src vdd 0 lna_modesw
vsup vdd 0 {vdd}
voff off 0 0
vs vs 0 dc 0 ac 1
rsrc vs out2 120
rmixer out 0 1k
cmixer out 0 400f

.control
op
let buffer_current_ma = -i(vsup)*1000
print buffer_current_ma

ac lin 1 0.7g 0.7g
let buffer_gain = mag(v(out)/v(out2))
print buffer_gain
.endc
.end

decap_block: supply impedance seen by the amplifier stages through 1 nh of package
* limit decap_supply_ohm_max at most 3
* limit decap_resonance_mhz at most 400

xdecap vdd 0 lna_decap
lsup vsup vpackage 1n
rsup vpackage vdd 0.5
vsup vsup 0 dc {vdd}
iprobe 0 vdd dc 0 ac 1

.control
* the impedance peaks at the package resonance, which must lie below the band
ac lin 601 0.1g 1.3g
let impedance = mag(v(vdd))
let band = (frequency >= 0.4e9) & (frequency <= 1.0e9)
let decap_supply_ohm_max = vecmax(impedance * band)
let peak = vecmax(impedance)
meas ac below when impedance = 0.98*peak cross=1
meas ac above when impedance = 0.98*peak cross=2
let decap_resonance_mhz = (below + above)/2e6
print decap_supply_ohm_max decap_resonance_mhz
.endc
.end

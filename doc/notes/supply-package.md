# Input match lost through the supply package

## Failure

Both inverter stages use vdd as their RF ground, and lna_top had no decoupling of its own.
With the supply fed through 1 nH in series with 0.5 ohm, which every bench now holds in
benches/surroundings.spice, S11 was -8.77 dB at tt and -7.84 dB at ff_cold (at most -9 dB),
and the gain and bandwidth rose through the positive feedback of the supply node.

## Fix

lna_top holds a new leaf cell, lna_decap: nfet_01v8 gate capacitance in series with a damping
res_generic_po. Any array of 158 pF or less resonates with 1 nH inside the band, and MIM of
the size needed would take 200,000 um2, so the gate oxide is used. The series resistor sets the
damping: sqrt(L/C) is about 1.7 ohm, and 1.2 ohm gave the best match.

| Array | Damping | S11 tt | S11 ff_cold | S11 ss_cold |
|---|---|---|---|---|
| 44,000 um2 (L 8 um) | 1.6 ohm (W 30 um) | -15.5 dB | -11.7 dB | -17.9 dB |
| 44,000 um2 (L 8 um) | 2.4 ohm (W 20 um) | -14.8 dB | -11.3 dB | -17.1 dB |
| 44,000 um2 (L 8 um) | 1.2 ohm (W 40 um) | -16.1 dB | -12.0 dB | -18.7 dB |
| 40,000 um2 (L 20 um, final) | 1.2 ohm (W 40 um) | -13.5 dB | -13.8 dB | |

The first three lines are of the first revision with the package, the last of the final
netlists, whose input match moved with the other changes. The 44,000 um2 array in 10 um
fingers of L 8 um would have needed about 0.06 mm2 with its contacts and guard ring, so the
final array is 100 fingers of 20 x 20 um (40,000 um2, about 310 pF at tt), which fits
0.05 mm2 with longer fingers and fewer contact rows. The channel resistance of the longer
fingers adds to the damping without a loss in S11.

The block bench benches/blocks/decap_block.sp gives the supply impedance behind the package
as 2.10 to 2.13 ohm at most in the band and the resonance at 295 to 316 MHz over tt, ss_cold,
ff_cold and ff_hot. The stability bench kicks vdd with 2 mA for 0.5 ns in every mode. The
ringing at out1 16 to 20 ns after the kick is 0.16% of its first peak at tt, and the project
row supply_kick holds it below 1% at the five locked corners.

# Follower bias through the mixer's DC return

## Failure

The first revision returned part of each follower's bias current (0.36 to 0.62 mA) through
the mixer's 1 kohm to vss. The specification gives the mixer input as 400 fF in parallel with
1 kohm and promises nothing about where that 1 kohm returns. With the load AC-coupled, IIP3
fell to -12.7 dBm at ss_cold and the noise figure rose to 3.99 dB at ss_hot; with the load
returned to 0.9 V the gain at ss_hot fell to 15.8 dB and IIP3 to -15.9 dBm.

## Fix

Each follower now drives its pin through four cap_mim_m3_1 units of 30 x 30 um (about
7.2 pF, bottom plates on the follower source), so its bias is set on chip alone. Its sink is a
res_generic_po of 4 x 46 um (about 550 ohm), not a mirror of vbn. A MOS sink keeps the
follower's output resistance high but is noisier per milliampere, and cost 0.3 dB of noise
figure at ff_hot even with 120 ohm of degeneration, for which 1.62 V leaves no more headroom.
The resistor sink loads the output in parallel with the mixer, which the wider follower
(120/0.3, 14 mS at 1.1 mA) and the larger gate coupling (1.6 pF) make up for
(doc/notes/noise-fast-hot.md). An 18 kohm res_high_po holds the pin near vss when the mixer
input is AC-coupled. The output shunt of lna_modesw stays on the pin, and both shunts were
widened (gate 6 um, output 12 um) because the wider follower couples more of out2 into an off
output.

## Load returns

`make returns` runs the noise and twotone benches at ss_hot and ff_hot with the mixer's
1 kohm returned to vss (as in every bench), AC-coupled (its DC path opened, 1 uF in its
place) and returned to 0.9 V, through the parameters load_dc_ohm and load_return_v of
benches/surroundings.spice. On revision 54a9bb4 (circuits as committed at 8674757, tones at
-45 dBm), single runs without mismatch:

| Return | NF ss_hot | NF ff_hot | IIP3 ss_hot | IIP3 ff_hot |
|---|---|---|---|---|
| vss | 3.544 dB | 3.770 dB | -10.74 dBm | -7.82 dBm |
| AC-coupled | 3.544 dB | 3.770 dB | -10.74 dBm | -7.82 dBm |
| 0.9 V | 3.544 dB | 3.770 dB | -10.74 dBm | -7.85 dBm |

The rows do not depend on the return any more. The noise figure of the resistor sink is
counted in the ff_hot budget of doc/notes/noise-fast-hot.md.

## Later change

The follower was later shortened to 120/0.15 with a 4/64 um sink and a gate divider of 0.96,
and the vbp2 unit became 40/0.15 at 230 uA, for the noise and intercept margins over
mismatch. The figures above are those of the revision that carried this note, and the
present sizes and figures are given in margins.md.

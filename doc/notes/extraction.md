# What extraction cost

Every bench of signoff/lna.toml simulates lna_stage1, both lna_stage2 and both lna_modesw
from Magic's extraction of their layouts (capacitance only, one device a finger), while the
other cells stay schematic. The table compares each row at the corner where its extracted
figure is worst. The schematic column is `make schematic-rows` of revision d2213cb, which
runs the same rows with the drawn cells taken from their schematics (without the wire-load
estimates, which were removed when the cells were drawn). The extracted column is the signoff
run of `bash .ci/run` on revision a0b2e6c, whose figures equal those of the signoff run of
d74f73d except the detector row (recalibrated between them). Both are worst over the eight
mismatch samples.

| Row | Worst corner | Schematic | Extracted | Change |
|---|---|---|---|---|
| noise figure | ff_hot | 3.82 dB | 3.905 dB | +0.085 dB |
| S11 | ss_hot | -12.05 dB | -10.46 dB | +1.59 dB |
| gain | ff_hot | 15.61 dB | 15.26 dB | -0.35 dB |
| upper -3 dB corner (stretch) | ss_hot | 1.149 GHz | 1.011 GHz | -12% |
| input IP3 | ss_cold | -11.76 dBm | -11.89 dBm | -0.13 dB |
| dual-mode power | ff_cold and ff_hot | 26.10 mW | 26.96 mW | +0.86 mW |

The largest changes sit at other corners for two rows. S11 loses 2.43 dB at ss_cold (-14.02 to
-11.59 dB) and the gain 0.74 dB there, while the noise figure rises most at ss_hot (3.60 to
3.76 dB). The input IP3 falls only at ss_cold and rises by 0.4 to 1.0 dB at the other corners.
Isolation gains 1 to 3 dB. The start-up time grows by up to 10% (0.976 us at ss_cold),
the whole-circuit gain falls by up to 0.37 dB and the phase margin by up to 1 degree, and the
ringing after a supply kick falls by about 6%.

## Where it comes from

Most of the loss is capacitance at the input and at out1. The stage-1 block bench
(benches/core/stage1_core.sp) reads the input capacitance behind the pad at 0.7 GHz, Miller
part included. `signoff sim signoff/lna_core.toml stage1_core --corner tt` on revision
d2213cb gave 897 fF with --schematic and 1325 fF on the extracted cell. With the 200 fF pad the
input node holds about 1.53 pF, against the 1.5 pF that the plan allows. The main
couplings of lna_stage1 in the netlist of `signoff extract` at revision d74f73d are listed
below.

| Nets | Capacitance | Source |
|---|---|---|
| rf_in to vss | 229 fF | bottom plates of the DC-block bank (estimated at 240 fF) |
| ng to vss | 88 fF | gate bars beside the source rails, metal-4 spine, resistor body |
| ng to out1 | 12 fF | source and drain strips beside the gate fingers, multiplied by the stage-1 gain |
| pg to out1 | 9 fF | the same on the pfet |
| pg to vdd and vss | 83 fF | pfet gate bars and links, behind the 3.4 pF coupling |
| out1 to vss and vdd | 107 fF | finger strips and straps |

Magic also reports the overlap of metal 4 over metal 3 under every MIM unit as a wiring
capacitor in parallel with the device (about 82 fF for each 30 x 30 um unit, 1.32 pF across
the DC-block bank and 154 fF across the pfet coupling). It adds about 4.6% to capacitors
whose value is not critical, and is left in the netlists that signoff simulates.

The power rises for another reason. The kit's nfet and pfet models scale the corner shift of
the threshold voltage (delvto) by factors that grow as the width and the area of the instance
shrink: (0.035 x 7/w + 0.965)(0.001 x 56/(w l) + 0.999) for the nfet, and
(0.028 x 7/w + 0.972)(0.0005 x 56/(w l) + 0.9995) for the pfet. The schematic gives each
stage-1 device as one instance of W = 400 or 370 um, where the factors come to 0.965 and 0.972,
while the extraction gives 5 um fingers with 1.058 and 1.039. At the fast corners the
threshold therefore falls 7 to 10% further after extraction, and at ff_cold, 1.8 V and 27 C
without mismatch stage 1 draws 8.23 mA instead of 7.92 mA and each second stage 1.62 mA
instead of 1.58 mA (25.93 against 25.19 mW in all).

## Against the design targets

The targets that left room for extraction are met after it for S11 (-10.46 dB at ss_hot,
target -10 dB) and the noise figure (3.76 dB at ss_hot against 3.8 dB, 3.905 dB at ff_hot
against 4.0 dB). The power target of 26.5 mW at ff is missed (26.96 mW), and the power row
holds its 27 mW limit by 0.04 mW. The IIP3 target of -11.5 dBm, already missed on the
schematic at ss_cold, is missed there by 0.39 dB, and the row holds its limit by 0.11 dB. No
row of the specification is lost after extraction, so the circuit was not changed.

## Gate resistance

No simulation holds gate resistance. `make gate-contacts` reads the built GDS of lna_stage1
and lna_stage2 and fails on any finger without a poly contact in line with it at both ends.
It also estimates the gate resistance from the drawn fingers: 1.00 ohm for the stage-1 nfet
(80 fingers), 1.36 ohm for the stage-1 pfet (74 fingers), 8.03 ohm for the stage-2 nfet
(8 fingers) and 11.16 ohm for the stage-2 pfet (24 fingers). doc/notes/gate-resistance.md
gives what `make gate-study` makes of them in noise figure.

## Simulation time

The extracted core holds 154 stage-1 fingers, 28 in each second stage and 16 in each switch,
where the schematic had 12 devices, so every transient bench runs about four to five times
longer. The spec check of a whole signoff run took 1926 s at revision d74f73d, against 461 s
on the schematic. The detector bench now starts its tone after 50 ns instead of 400 ns,
because the run starts from the operating point where the detector output already rests
(its figures were equal to every printed digit at tt and ff_hot).

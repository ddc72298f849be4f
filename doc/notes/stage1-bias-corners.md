# Stage 1 with its bias over the corners

The block bench benches/blocks/stage1_bias.sp holds lna_stage1 with lna_bias, its input
behind 50 ohm and 200 fF and its feedback port tied to out1, and prints the operating point.
The lines below come from `signoff sim signoff/lna.toml stage1_bias --corner CORNER
--schematic`, and the last one adds `--at temp=27 --at vdd=1.8`.

| Corner | Stage-1 current | gm nfet | gm pfet | gm total | Reference | pfet source-drain |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 7.01 mA | 71.5 mS | 40.2 mS | 111.7 mS | 25.5 uA | 0.96 V |
| ss_cold, 1.62 V, -40 C | 4.61 mA | 64.1 mS | 35.3 mS | 99.4 mS | 18.6 uA | 0.77 V |
| ss_hot, 1.62 V, 85 C | 6.90 mA | 62.7 mS | 35.3 mS | 98.0 mS | 25.8 uA | 0.79 V |
| ff_cold, 1.98 V, -40 C | 7.15 mA | 85.4 mS | 47.0 mS | 132.4 mS | 25.0 uA | 1.13 V |
| ff, low resistors, 1.8 V, 27 C | 8.12 mA | 78.9 mS | 44.2 mS | 123.1 mS | 29.1 uA | 0.96 V |

The pfet current is set from the reference through vbp, and the nfet self-biases through
RF1 at whatever gate voltage carries that current. A fully self-biased inverter of the plan's
unit size fell from 292 uA at tt to 12 uA at ss_cold. Here the current falls only to 0.66 of
typical at ss_cold, mostly because the reference is proportional to absolute temperature,
and the gm stays near 100 mS because the mobility rises in the cold. The stage-1 gm is above
60 mS at both slow corners.

The reference rises by 13.9% at ff with low resistors and 27 C, within the plan's 15%. It
first rose by 19%, see reference-spread.md.

## Later change

The reference resistor and the core and output mirrors of lna_bias were later enlarged to cut
the mismatch spread of the supply current, which lowered the reference by 2.7 to 4.3% over
the corners. The figures above are those of the revision that carried this note, and the
present sizes and currents are given in reference-mismatch.md.

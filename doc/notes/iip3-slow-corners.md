# Input IP3 below -12 dBm at the slow corners

## Failure

The first full signoff run gave an input IP3 of -14.2 dBm at ss_cold and -14.0 dBm at
ss_hot (dual mode, -30 dBm tones at 800 and 900 MHz), against at least -12 dBm, while tt
gave -10.7 to -10.1 dBm over the mismatch samples. The intercepts of the inner nodes at
ss_cold, from a copy of the twotone deck that also saved out1, out2a and gate_a, were:

| Node | IP3 referred to the input |
|---|---|
| out1 | +2.1 dBm |
| out2a | -10.3 dBm |
| out_a | -13.5 dBm |

Stage 2 and the follower both limit at 1.62 V. The follower sink carried only 0.3 mA, while
the 400 fF load alone asks for about 0.2 mA of peak current at 900 MHz, so the follower
current swung strongly over each cycle.

## Attempts

1. Follower sink raised to 0.6 mA and its gate divider to 0.83 of the switched supply.
   ss_cold moved to -12.25 dBm. Dual power at ff, 1.8 V, 27 C rose to 25.1 mW.
2. RF1 raised to about 510 ohm and the stage-2 load lowered to 2.5 squares (see
   input-match-ff.md). ss_cold moved to -11.8 dBm and ss_hot to -12.7 dBm, with tt at
   -9.9 dBm.
3. Stage-2 load lowered further to 2 squares. ss_hot reached -12.0 dBm, but the gain fell by
   1.3 dB and the noise figure at ss_hot rose to 4.06 dB, past its own limit, so this step
   was taken back.

4. The stage-2 pfet took a lower overdrive: the vbp2 unit is 20/0.15 (was 10/0.15) and the
   stage-2 pfet 240/0.15, 12 units as before, with its coupling MIM at 1.85 pF. Inner-node
   intercepts had shown that at 1.62 V the pfet, not the nfet, left the saturation region on
   the upward peaks of out2 (0.69 V of source-drain voltage against 0.59 V of overdrive plus
   gate swing at ss_hot). The stage-2 load fell to 2 squares to keep the gain. ss_cold moved
   to -8.8 dBm and ss_hot to -10.3 dBm, and tt to -7.4 dBm. RF1 was then raised to 2/22 um
   for the noise figure at ss_hot, which left ss_cold at -9.2 dBm and ss_hot at -10.7 dBm.
   The follower sink went back to 0.5 mA to hold the dual power at ff, 1.8 V, 27 C at
   25.7 mW.

Two side trials did not help: a stage-2 nfet of twice the width lowered out2 and gave
-14.7 dBm at ss_cold, and a divider in the stage-2 dc feedback (out2 at 1.1 Vgs) gave only
0.6 dB for 0.7 dB of gain.

All figures come from `signoff sim signoff/lna.toml twotone --corner CORNER --samples 0` on
the schematic, except the inner-node intercepts, which come from a copy of the same deck that
saved out1, out2a and gate_a as well. The over-mismatch results are those of the signoff run
given in the README.

## State

After attempt 4 the row is met at every corner over the mismatch samples of the signoff run
given in the README. The worst sample is -11.9 dBm at ss_hot, so the margin there is small.

## Later change

The follower was later shortened to 120/0.15 with a 4/64 um sink and a gate divider of 0.96,
and the vbp2 unit became 40/0.15 at 230 uA, for the noise and intercept margins over
mismatch. The figures above are those of the revision that carried this note, and the
present sizes and figures are given in margins.md.

# Two-tone level outside the cubic range at the cold corners

## Failure

The twotone bench runs each level twice, 10 dB apart, and its post fails a run whose
intercepts at the two levels differ by more than 0.3 dB, because such a level is no longer in
the cubic range and the intercept read there is not the small-signal one. At ss_cold three of
the eight mismatch samples fail that check (samples 5, 6 and 8, 0.33 to 0.35 dB between -40
and -50 dBm), so the row iip3 has no figure for them and stands in signoff/pending. The same
happens at the cold crossings (sf and fs at -40 C with low or high passives, 0.30 to 0.45 dB,
doc/notes/crossings.md). At every hot and typical corner the two levels agree within 0.13 dB.

The refused samples read -10.17 to -9.52 dBm at -40 dBm and -10.52 to -9.86 dBm at -50 dBm,
so the row's -12 dBm would hold with either level. The lower level always gives the lower
intercept.

## Attempts

1. Tones at -30 and -40 dBm, window 20 to 50 ns. At tt the intercept moved by 0.49 dB
   (-8.58 dBm at -30 dBm, -9.07 dBm at -40 dBm). A step of the tone level at tt from -25 to
   -45 dBm on the first revision (-7.87, -7.82, -8.13, -8.23, -8.23 dBm) showed a fifth-order
   term cancelling part of the IM3 products at -30 dBm.
2. Tones at -40 and -50 dBm. With the window at 30 to 60 ns, tt still moved by 0.31 dB,
   because the pfet gate networks (3.4 pF and 20 kohm in stage 1) settle from the tone onset.
   The window at 50 to 70 ns brought tt to 0.13 dB and the hot corners below 0.05 dB, but left
   ss_cold at 0.33 to 0.35 dB on three samples. None of these moved the ss_cold figures by
   more than 0.03 dB: reltol 1e-5, vntol 1 nV with abstol 1 fA, a 2 ps step, tones that rise
   over 20 ns with a raised-cosine envelope, and a window at 100 to 120 ns.
3. Tones at -35 and -45 dBm: every ss_cold sample failed (0.38 dB). Tones at -50 and -60 dBm:
   every corner failed (0.39 to 1.23 dB), which is the numerical floor of the transient at
   IM3 products 80 to 100 dB below the tones.
4. More follower current (sink 4/40 and 4/36 in place of 4/46), because the inner-node
   intercepts at ss_cold moved most at the follower gate and output (0.33 and 0.28 dB, against
   0.14 dB at out1). The nominal ss_cold shift fell from 0.28 to 0.16 dB, but sample 5 still
   failed, and the dual power at ff, 1.8 V, 27 C rose to 26.66 and 27.13 mW over its eight
   samples. More stage-2 current (vbp2 mirror 1.4 times) did not change the shift.

All figures come from `signoff sim signoff/lna.toml twotone --corner CORNER` with
`--samples 8` or `--samples 0`, on copies of the bench for the variations of attempt 2 and 3,
and from a copy of the deck that also saved out1, out2a, the follower gate and source and the
stage-1 gate for the inner-node intercepts.

## State

The bench keeps -40 and -50 dBm with the window at 50 to 70 ns and the 0.3 dB check. The row
stays in signoff/pending with its figures until the follower is reworked for the cold
corners, where its current falls to 0.78 mA (1.12 mA at tt) with the weak-inversion
reference.

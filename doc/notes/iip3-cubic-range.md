# Two-tone level outside the cubic range at the cold corners

## Failure

The twotone bench runs two tone levels 10 dB apart, and its post fails a run whose intercepts
at the two levels differ by more than 0.3 dB, because such a level is no longer in the cubic
range and the intercept read there is not the small-signal one. With -40 and -50 dBm tones,
three of the eight mismatch samples at ss_cold failed that check (0.33 to 0.35 dB), so the
row iip3 had no figure for them. The same happened at the cold crossings (sf and fs at -40 C,
0.30 to 0.45 dB). At every hot and typical corner the two levels agreed within 0.13 dB. The
lower level always gave the lower intercept.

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
   samples, so this was not kept. More stage-2 current (vbp2 mirror 1.4 times) did not
   change the shift.

5. The two causes were then separated. A run without tones gave nothing above 1e-13 V in the
   window, so the operating point does not drift. At -50 dBm the 50 MHz bin of the 20 ns
   window, which a signal of 100 MHz period leaves empty, held 1.1 uV against 0.8 uV of IM3,
   so a part that is not periodic in the window leaked into the IM3 bins. Each level is now
   run a second time with both tones inverted, and the post takes half the difference of the
   two records. That keeps the tones and the odd-order products and drops the even-order
   products together with the settling of the bias networks that they drive. The tones also
   rise over a 30 ns raised-cosine onset, which cuts the linear settling of the coupling
   networks. The 50 MHz bin fell to 3 nV. With this, the level steps of the refused samples
   at ss_cold (odd part, out_a, dBm) read:

   | Sample | -35 dBm | -40 dBm | -45 dBm | -50 dBm | -55 dBm |
   |---|---|---|---|---|---|
   | 4 | -8.69 | -9.43 | -9.72 | -9.76 | -9.83 |
   | 5 | -9.37 | -10.16 | -10.42 | -10.48 | -10.53 |
   | 8 | -9.07 | -9.60 | -9.92 | -9.97 | -10.05 |
   | 1 | -9.55 | -9.78 | -9.83 | -9.79 | -9.74 |

   In these samples a fifth-order term still acts at -40 dBm, and the cubic range begins near
   -45 dBm. The tones were therefore moved to -45 and -55 dBm, checked against the same 0.3 dB.

The figures of attempts 1 to 5 come from `signoff sim signoff/lna.toml twotone --corner
CORNER` with `--samples 8` or `--samples 0`, on copies of the bench for the variations, and
from a copy of the deck that also saved out1, out2a, the follower gate and source and the
stage-1 gate for the inner-node intercepts.

## State

The bench runs -45 and -55 dBm, each with the tones inverted, with the window at 50 to
70 ns. Over eight samples at each of the five corners (`signoff sim signoff/lna.toml twotone
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 8` on the revision that carries this
note) every run gives a figure, the two levels differ by 0.18 dB at most, and the worst
intercept is -11.74 dBm at ss_cold and -11.36 dBm at ss_hot. The design target of -11.5 dBm
is missed at ss_cold by 0.24 dB, after the attempts above and those of
doc/notes/noise-fast-hot.md and doc/notes/stage2-mismatch.md. A run costs four transients of
20 ns windows, about 19 s of CPU.

The window was later shortened to one 10 ns period, 50 to 60 ns, because the tones and the
IM3 products all lie on its 100 MHz grid (doc/notes/bench-time.md). The figures above are
those of the 20 ns window, and a run on the extracted core now takes about 50 s of CPU.

# Noise figure and intercept margins over mismatch

The locked rows nf (at most 4.0 dB) and iip3 (at least -12 dBm) are met over the eight
mismatch samples, and the design targets sit inside them: a noise figure of at most 3.8 dB at
every corner, with the estimated gate resistance of the drawn stages in, and an input IP3 of at
least -11.5 dBm for the mean less three sigma of the eight samples at ss_cold and ss_hot. Both
targets are set at 1.62 V, while the dual-mode power (row power_3sigma, design target 26.5 mW)
is taken at ff with low passives, 1.8 V and 27 C. A current that grows with the supply, or
with a low resistor corner, costs power without helping either target.

## Design

### Noise figure

The noise figure is worst at ff_hot, where the stage-2 gain is lowest and the follower chain
after out2 carries much of the added noise. On the starting netlists the .noise breakdown at
ff_hot gave the stage-1 devices 0.53 of the added noise, the stage-1 resistors 0.14, stage 2
0.15 and the follower, its sink and the mode switch 0.17.

The follower is now 120/0.15 (was 120/0.3). At the same width the shorter gate gives more gm
per milliampere and about half the gate capacitance on out2, so the stage-2 gain at 1 GHz
rises. On a copy of the ff_hot sample 1 deck of build/signoff/mg-nf-base, with the sink
unchanged, the noise figure went from 3.97 to 3.69 dB. On the kept netlists the follower, its
sink and the mode switch carry 0.095 of the added noise. The 1/f term of the follower, which set its
0.3 um length in the first sizing (doc/notes/noise-flicker.md), stays small at 120 um of width.
The noise bench sweeps from 0.4 GHz, so its figures include that term.

### Intercept at ss_cold

The spread of the intercept at ss_cold comes from the stage-2 current. The intercepts below are those
of build/signoff/mg-iip3-base, and the currents come from copies of the same decks and seeds
with an `.op` in place of the transients. The intercept follows the stage-2 current of the same output closely, while the
stage-1 current has little effect of its own:

| Sample | Stage-1 current | Stage-2 current A, B | IIP3 A, B |
|---|---|---|---|
| 1 | 4.17 mA | 0.556, 0.555 mA | -11.66, -11.68 dBm |
| 6 | 4.50 mA | 0.565, 0.564 mA | -11.41, -11.53 dBm |
| 4 | 4.46 mA | 0.566, 0.571 mA | -11.47, -11.28 dBm |
| 8 | 4.57 mA | 0.601, 0.612 mA | -10.53, -10.23 dBm |
| 3 | 4.52 mA | 0.648, 0.617 mA | -9.52, -10.19 dBm |
| 7 | 4.76 mA | 0.632, 0.659 mA | -9.90, -9.15 dBm |

Below about 0.65 mA the intercept moves by about 0.15 dB per percent of stage-2 current, and
above it the curve flattens near -9.8 dBm. Most of the current spread is common to both
outputs, because both stage-2 pfets mirror the single vbp2 unit MP5. Its terms are the
threshold mismatch of MP5 (one 20/0.15 device), that of MN5 against MN3, and the reference
chain through MP3. MP5 is now four fingers of the 10/0.15 stage-2 finger (40/0.15) at 230 uA
from MN5 (23/1), so its mismatch is halved in variance and the stage-2 current at ss_cold is
about 10% higher. The stage-1 mirror MN4 was narrowed to 9.4/1 to pay for it at the power corner.

### Intercept at ss_hot

At ss_hot the intercept follows the follower current. In attempt 1 the sink was lengthened
to 4/64 um to hold the power, and the worst sample at ss_hot fell from -10.16 to -12.01 dBm.
On copies of the starting deck of that sample (seed 7), the sink alone gave -11.33 dBm, and
the shorter follower on the old 4/46 sink gave -10.22 dBm. The follower
current is (a vdrain - Vgs) / RS, with a the divider ratio at its gate, so it rises with the
supply by a / RS. The gate divider is now 0.96 (R2 0.35/128, was 0.35/32) with the sink at
4/64 um (about 770 ohm), which keeps the current at 1.62 V near its former value and lets it
rise less at 1.8 V.

## Attempts

Every figure below is over eight mismatch samples except the power, which is over 32. All runs
are on the working tree ahead of revision bed037f. The commands are

    signoff sim build/gate_study/drawn/study.toml noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 8 -j 1 --out build/signoff/mg-nf-NAME
    signoff sim signoff/lna.toml twotone --corner ss_cold,ss_hot --samples 8 -j 2 --out build/signoff/mg-iip3-NAME
    signoff sim signoff/lna.toml power --corner ff_cold --samples 32 -j 1 --out build/signoff/mg-power-NAME

with NAME base, a1, a2 and a3 (attempt 3 ran the twotone bench with -j 3). Every twotone run
used the same bench deck, which did not change between the runs. Sigma is the sample standard
deviation.

| Run | Change | NF ff_hot | NF ss_hot | IIP3 ss_cold mean, sigma, mean - 3 sigma | IIP3 ss_hot mean, sigma, mean - 3 sigma | Power mean + 3 sigma |
|---|---|---|---|---|---|---|
| base | starting netlists | 3.966 dB | 3.805 dB | -10.79, 0.72, -12.93 dBm | -9.70, 0.27, -10.51 dBm | 26.28 mW |
| 1 | follower 120/0.15, sink 4/64; MP5 40/0.15, MN5 22/1 | 3.714 dB | 3.676 dB | -10.24, 0.31, -11.15 dBm | -11.48, 0.29, -12.34 dBm | 26.20 mW |
| 2 | as 1, gate divider 0.96 (R2 0.35/128), MN4 9.6/1 | 3.724 dB | 3.682 dB | -10.06, 0.47, -11.48 dBm | -10.30, 0.28, -11.13 dBm | 26.33 mW |
| 3 | as 2, MN4 9.4/1, MN5 23/1 | 3.729 dB | 3.689 dB | -9.56, 0.40, -10.75 dBm | -10.49, 0.27, -11.31 dBm | 26.24 mW |

Attempt 1 met the noise target and the intercept target at ss_cold, but at ss_hot its worst
sample was -12.01 dBm, below the locked row, because the longer sink took current from the
follower. It was undone. Attempt 2 met both targets, with 0.02 dB to spare at ss_cold, but the
power rose by 0.05 mW. Attempt 3 lowered the stage-1 current by a further 2% and raised the
stage-2 current by about 4%, which brought the power back below its starting figure.

Attempt 3 is kept. It meets both targets, with 0.75 dB to spare on the intercept at ss_cold,
0.19 dB at ss_hot and 0.07 dB on the noise figure at ff_hot, and its power is 0.04 mW below the
starting figure. The worst noise figure of each corner is 3.05 dB at tt, 2.70 dB at ss_cold,
3.69 dB at ss_hot, 2.33 dB at ff_cold and 3.73 dB at ff_hot. The worst intercept sample of the
iip3 row moved from -11.68 dBm at ss_cold to -10.98 dBm at ss_hot.

On the operating points of the starting ss_cold seeds, attempt 3 raises the stage-2 current
of the weakest sample from 0.556 to 0.618 mA and lowers its stage-1 current from 4.17 to
3.92 mA, while the follower current stays within 1%.

## Other rows

The figures below are single runs without mismatch of `signoff sim signoff/lna.toml BENCH
--corner CORNER --samples 0` on the kept netlists (build/signoff/mg-ac-a3, mg-startup-a3 and
mg-other-a3). The starting figures come from the same run folders with the six changed
devices set back in cells.spice and the deck rerun by ngspice, except the start-up time,
which is that of doc/notes/reference-mismatch.md. Stability was not run on the starting
netlists.

| Figure | Corner | Before | After |
|---|---|---|---|
| Gain min, S11 max | ss_hot | 17.97 dB, -10.55 dB | 19.12 dB, -10.32 dB |
| Gain min, S11 max | ff_hot | 15.33 dB, -12.42 dB | 16.51 dB, -12.38 dB |
| Isolation | ss_hot, ff_hot | 37.28, 37.63 dB | 38.19, 38.77 dB |
| Start-up settling | ss_cold | 1.68 us | 1.68 us |
| Stability, phase margin | ss_cold, ff_hot | | 70.6, 74.0 deg |
| Detector gain error | ss_cold, ff_hot | 0.94, 0.99 dB | 0.99, 0.92 dB |

The lower stage-1 current costs a little S11 at ss_hot. The shorter follower raises the gain
at both hot corners by about 1 dB.

## Notes with older figures

The following notes describe the follower as 120/0.3 with a 4/46 sink, the vbp2 unit as
20/0.15 at 100 uA and MN4 as 10/1, and their figures were made on those netlists:
noise-fast-hot.md, iip3-slow-corners.md, stage2-mismatch.md, output-coupling.md and
reference-mismatch.md (its power figure of 26.28 mW and the stage-1 currents).

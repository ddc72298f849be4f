# Stage-2 gain spread over mismatch

## Failure

Over the eight mismatch samples at tt the stage-2 gain of the first revision ranged from 1.24
to 1.64, and output A and B differed by up to 1.5 dB in one sample. The spread set the worst
sample of the IIP3 row.

## Cause

The stage-2 load RL was a res_generic_po of W 1 um and L 2 um. The kit gives res_generic_po a
mismatch sigma of 0.12/sqrt(W L), with W and L in um, so the 2 um2 load had a sigma of 8.5%,
and the stage gain follows RL directly. RF2 (1/24 um) had 2.4%.

## Fix

RL is W 8 um, L 17 um (136 um2, 1.0%), RF2 W 2 um, L 48 um (1.2%), RF1 W 3 um, L 39 um (1.1%)
and the new follower sink W 4 um, L 46 um (0.9%). On netlists that differed only in these
resistors, `signoff sim signoff/lna.toml ac --corner tt --samples 8` gave a stage-2 gain of
1.28 to 1.34 after the change and 1.26 to 1.50 before it. On the final netlists, from `make
tt`, it is 1.30 to 1.42 for output A and 1.31 to 1.39 for output B; what remains comes from
the stage-2 devices and their bias. The remaining spread of the total gain at ss_hot,
0.6 dB over eight samples, is common to both outputs. A reference resistor of four times the
area narrowed the IIP3 spread there from 1.06 to 0.75 dB, but its wider res_high_po moves more
with the resistor corner and raised the power at ff to 26.7 mW, so it was not kept.

## Later change

The follower was later shortened to 120/0.15 with a 4/64 um sink and a gate divider of 0.96,
and the vbp2 unit became 40/0.15 at 230 uA, for the noise and intercept margins over
mismatch. The figures above are those of the revision that carried this note, and the
present sizes and figures are given in margins.md.

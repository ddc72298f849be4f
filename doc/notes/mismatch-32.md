# Noise figure, IIP3 and power over 32 mismatch samples

The rows nf, iip3 and power are held over 8 mismatch samples at each corner, and the power
also over 32 in the project row power_3sigma. Where each is closest to its limit it is also run
over 32 samples (seeds 1 to 32): the noise figure at ss_hot and ff_hot, the input IP3 at ss_cold
and ss_hot, and the dual-output power at ff_cold, which its rows run at 1.8 V and 27 C (ff
transistors, low passives). The noise and two-tone runs hold the estimated gate resistance of
every drawn stage (doc/notes/gate-resistance.md), which no sign-off run holds.

## Running

    make samples32 SWEEP_JOBS=2

The target builds the gate-study netlists (`make gate-netlists`) and runs

    signoff sim build/gate_study/drawn/study.toml noise --corner ss_hot,ff_hot --samples 32 -j 2 --out build/samples32/noise
    signoff sim build/gate_study/drawn/study.toml twotone --corner ss_cold,ss_hot --samples 32 -j 2 --out build/samples32/twotone
    signoff sim signoff/lna.toml power --corner ff_cold --samples 32 -j 2 --out build/samples32/power

with their printed lines in build/samples32/BENCH.txt, and `python3 -m lna.sweep_table` writes
build/samples32/table.md. Each sample is judged by its worst output. The mean, the sample
standard deviation and the three-sigma bound (mean + 3 sigma for an upper limit, mean - 3
sigma for a lower one) stand beside the worst, median and best sample. Where signoff leaves a
row out of values.csv because some of its runs are void, the table is taken from the logs of
the runs that printed the figure, and the void runs are counted apart. The target fails when
any run is void.

## Results

The table comes from `make samples32 SWEEP_JOBS=2` on the working tree ahead of revision
bed037f, whose circuits are those committed in 362a5d1. The run took about 58 minutes of wall
time on a machine shared with `make guard-band` and single detector runs: 2 minutes for the
noise runs, 55 minutes for the 64 two-tone runs and under a minute for the power runs. The intercept is taken with -45 dBm tones,
each level also run with the tones inverted, and checked at -55 dBm.

| Row | Figure | Corner | Limit | Design target | Worst | Median | Best | Mean | Sigma | 3 sigma bound | Missed | Void |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nf | nf_max_db | ss_hot | at most 4 dB | 3.8 dB | 3.689 | 3.622 | 3.563 | 3.630 | 0.0368 | 3.740 | 0 | 0 |
| nf | nf_max_db | ff_hot | at most 4 dB | 3.8 dB | 3.734 | 3.676 | 3.620 | 3.684 | 0.0307 | 3.776 | 0 | 0 |
| iip3 | iip3_min_dbm | ss_cold | at least -12 dBm | -11.5 dBm (mean - 3 sigma) | -10.19 | -9.48 | -8.962 | -9.518 | 0.376 | -10.65 | 0 | 0 |
| iip3 | iip3_min_dbm | ss_hot | at least -12 dBm | -11.5 dBm (mean - 3 sigma) | -10.95 | -10.46 | -10.06 | -10.44 | 0.219 | -11.09 | 0 | 0 |
| power | dual_mw | ff_cold | at most 27 mW | 26.5 mW (mean + 3 sigma) | 25.77 | 24.85 | 23.92 | 24.80 | 0.479 | 26.24 | 0 | 0 |

Each row has 32 samples. No sample missed its limit, no run was void and no two-tone run was
refused by the cubic-range check (doc/notes/iip3-cubic-range.md). Every design target is met
over the 32 samples: the worst noise figure is 3.73 dB (mean + 3 sigma 3.78 dB), the intercept
has mean - 3 sigma of -10.65 dBm at ss_cold and -11.09 dBm at ss_hot, and the power mean +
3 sigma is 26.24 mW. The printed lines of the two-tone run also hold the stretch row
iip3_stretch, which misses its -8 dBm at ss_hot as it does in every run.

## Earlier runs

Revision 54a9bb4 (circuits as committed at 8674757) ran only nf and iip3 at ss_hot and ff_hot,
without gate resistance: the worst noise figure was 3.92 dB at ff_hot and the worst intercept
-11.36 dBm at ss_hot. On the circuits before the margin changes, a review of the design found
mean - 3 sigma of -12.13 dBm for the intercept at ss_cold over 24 samples, and the power at
ff_cold over 32 samples had mean + 3 sigma of 28.77 mW (doc/notes/reference-mismatch.md,
step 0). doc/notes/margins.md and doc/notes/reference-mismatch.md record the changes between
those runs and this one.

The first revision, before the fifth corner's repairs, gave 4.16 to 4.86 dB at ff_hot over 32
samples (every one above 4.0 dB) and up to 4.11 dB at ss_hot, with 12 of the 32 ss_hot
two-tone runs refused by the then new cubic-range check at -30 and -40 dBm.

# Noise figure and IIP3 over 32 mismatch samples at the hot corners

The rows nf and iip3 are held over 8 mismatch samples at each corner. At the two hot corners,
ss_hot and ff_hot, where the noise figure and the intercept are closest to their limits, they
are also run over 32 samples (seeds 1 to 32).

## Running

    make samples32

The target runs

    signoff sim signoff/lna.toml noise twotone --corner ss_hot,ff_hot --samples 32 -j 4 --out build/samples32/runs

with its printed lines in build/samples32/runs.txt, and `python3 -m lna.sweep_table` writes
build/samples32/table.md. Each sample is judged by its worst output. Where signoff leaves a
row out of values.csv because some of its runs are void, the table is taken from the logs of
the runs that printed the figure, and the void runs are counted apart. The target fails when
any run is void.

## Results

The table comes from `make samples32` on revision 54a9bb4 (circuits as committed at 8674757).
The intercept is taken with -45 dBm tones, each level also run with the tones inverted, and
checked at -55 dBm.

| Row | Figure | Corner | Limit | Worst | Median | Best | Samples | Missed | Void |
|---|---|---|---|---|---|---|---|---|---|
| nf | nf_max_db | ss_hot | at most 4 dB | 3.712 | 3.557 | 3.436 | 32 | 0 | 0 |
| nf | nf_max_db | ff_hot | at most 4 dB | 3.923 | 3.782 | 3.681 | 32 | 0 | 0 |
| iip3 | iip3_min_dbm | ss_hot | at least -12 dBm | -11.36 | -10.81 | -10.23 | 32 | 0 | 0 |
| iip3 | iip3_min_dbm | ff_hot | at least -12 dBm | -8.027 | -7.828 | -7.605 | 32 | 0 | 0 |

No sample missed its limit and no run was void. The worst noise figure, 3.92 dB at ff_hot,
is the same sample as in the eight-sample row, so the 32 samples show no tail beyond it. The
intercept at ss_hot spreads over 1.1 dB and reaches -11.36 dBm, which meets the design target of
-11.5 dBm by 0.14 dB and the limit by 0.64 dB. Neither corner refused a sample in the
cubic-range check (doc/notes/iip3-cubic-range.md).

The first revision, before the fifth corner's repairs, gave 4.16 to 4.86 dB at ff_hot over the
same 32 samples (every one above 4.0 dB) and up to 4.11 dB at ss_hot, with 12 of the 32 ss_hot
two-tone runs refused by the then new cubic-range check at -30 and -40 dBm.

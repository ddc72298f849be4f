# Noise figure and IIP3 over 32 mismatch samples at the hot corners

The rows nf and iip3 are held over 8 mismatch samples at each corner. At the two hot corners,
ss_hot and ff_hot, they were also run over 32 samples (seeds 1 to 32) for the spread of the
noise figure and of the input intercept.

The design is being revised. The figures below are of revision befce56, with no uncommitted
changes in xschem/ or spice/ when the run started. The twotone bench and its post in the
working tree were newer than befce56 and held the second run 10 dB lower.

## Running

    make samples32

The target runs

    signoff sim signoff/lna.toml noise twotone --corner ss_hot,ff_hot --samples 32 -j 4 --out build/samples32/runs

with its printed lines in build/samples32/runs.txt, and `python3 -m lna.sweep_table` writes
build/samples32/table.md. Each sample is judged by its worst output. Where signoff leaves a
row out of values.csv because some of its runs are void, the table is taken from the logs of
the runs that printed the figure, and the void runs are counted apart. The target fails when
any run is void.

The run took 189 s of wall time and 707 s of CPU time on 4 cores.

## Results

| Row | Figure | Corner | Limit | Worst | Median | Best | Samples | Missed | Void |
|---|---|---|---|---|---|---|---|---|---|
| nf | nf_max_db | ss_hot | at most 4 dB | 4.107 | 3.83 | 3.582 | 32 | 1 | 0 |
| nf | nf_max_db | ff_hot | at most 4 dB | 4.863 | 4.48 | 4.163 | 32 | 32 | 0 |
| iip3 | iip3_min_dbm | ss_hot | at least -12 dBm | -11.83 | -11.25 | -10.23 | 20 | 0 | 12 |
| iip3 | iip3_min_dbm | ff_hot | at least -12 dBm | -8.781 | -8.312 | -7.555 | 32 | 0 | 0 |

Without mismatch, at the same revision, the noise figure is 3.754 dB at ss_hot and 4.365 dB at
ff_hot, and the intercept -10.73 dBm at ss_hot and -8.057 dBm at ff_hot
(`signoff sim signoff/lna.toml noise twotone --corner ss_hot,ff_hot --samples 0`). The ff_hot
noise figure misses its limit before any mismatch is added.

## Failures

Samples over the noise figure limit of 4 dB:

- ss_hot, sample 18: 4.107 dB
- ff_hot, every sample: 4.537, 4.487, 4.466, 4.275, 4.48, 4.266, 4.612, 4.469, 4.48, 4.406,
  4.337, 4.56, 4.559, 4.399, 4.489, 4.322, 4.557, 4.863, 4.483, 4.319, 4.212, 4.549, 4.366,
  4.506, 4.379, 4.163, 4.633, 4.622, 4.505, 4.621, 4.456 and 4.26 dB for samples 1 to 32

No measured sample missed the IIP3 limit of -12 dBm.

Twelve of the 32 twotone runs at ss_hot were void (samples 1, 7, 9, 17, 18, 21, 24, 26, 27,
28, 30 and 32). In each, the post rejected the intercept because one output moved by 0.31 to
0.49 dB between the -30 dBm and the -40 dBm tones, more than the 0.3 dB allowed for a cubic
intercept. The intercepts at -30 dBm that the post reported in these runs lie between -12.30
and -9.05 dBm, and two are below the limit (out_b -12.30 dBm in sample 24, out_a -12.14 dBm
in sample 26). The iip3 row at ss_hot is therefore not settled by this run.

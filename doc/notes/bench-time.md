# Run time of the detector and two-tone benches

The detector and two-tone benches run transients of the extracted core, where every finger is a device of its own. Their time steps are set by the maximum step of each `tran` and not by the truncation error, so the run time follows the number of time points. Device evaluation (the matrix load) takes about three quarters of the analysis time and the LU factorization about a seventh. Each time point costs about two Newton iterations in the two-tone bench and three in the detector bench. Every transient prints its analysis time, time points and Newton iterations to the run log through `rusage`.

## Settings

| Setting | detector.sp before | detector.sp now | twotone.sp before | twotone.sp now |
|---|---|---|---|---|
| Tone switched on | at 50 ns | at 20 ns | 0 to 30 ns onset | 0 to 30 ns onset |
| Transient length | 350 ns | 250 ns | 70 ns | 60 ns |
| Measured window | 20 ns before the tone and the last 20 ns | same | 50 to 70 ns | 50 to 60 ns |
| Maximum step | 10 ps | 10 ps | 5 ps | 5 ps |
| Time points per transient | 35014 | 25014 | 14008 | 12008 |

Tone frequencies and levels, the two polarities and two levels of the two-tone bench, the two single-output runs of the detector bench, the saved vectors and every figure definition are unchanged.

## Why the cuts hold

The detector run starts from its operating point and nothing changes before the tone, so the 20 ns tone-off window can begin at 0. In the 350 ns runs the mean of det_out over the first 20 ns differed from that over 30 to 50 ns by at most 1.1 uV, which is 0.005% of the step.

After the tone is switched on, the reading approaches its final value with a time constant of 27 ns at ff_hot, 31 ns at ss_cold and 37 ns at ss_hot. After 230 ns of tone the reading lies below the reading after 300 ns by 0.05% at tt, 0.15% at ss_cold and about 0.26% at ss_hot. A reading 0.26% low moves the predicted gain by about 0.013 dB. A tone of 220 ns would have left 0.35% at ss_hot. The tt and ss_cold figures come from the earlier runs of the table below, and the hot corners from `signoff sim signoff/lna.toml detector --corner ss_hot,ff_hot --samples 0 -j 2` with the present deck on the same working tree, where the remainder after 230 ns was extrapolated from the time constant.

The tones at 800 and 900 MHz and the IM3 products at 700 and 1000 MHz all lie on the 100 MHz grid of a 10 ns window, so one period separates them exactly, as two periods did. The window still starts at 50 ns, for the reason given in doc/notes/iip3-cubic-range.md, which still holds with the inverted records.

The following changes were tried on the same netlists and not taken:

| Change | Result |
|---|---|
| Detector step 20 ps | tt reading 0.45% lower, gain error 0.020 dB higher |
| Detector step 12.5 ps | tt reading 0.30 to 0.35% lower, gain error 0.014 dB higher |
| Two-tone step 10 ps | ss_cold intercept at -55 dBm 0.055 dB higher |
| Two-tone step 6.25 ps | ss_cold intercept at -55 dBm 0.037 dB higher |
| Two-tone window 40 to 60 ns | ss_cold intercept at -55 dBm 0.028 dB higher |
| Two-tone window 30 to 50 ns | ss_cold fails the cubic-range check (0.39 dB) |
| KLU in place of Sparse 1.3 (`.options klu`) | same figures, a few percent less time, within the spread of the timing |
| Device bypass (`.options bypass=1`) | detector reading 2% higher, two-tone intercepts wrong by more than 10 dB |

## Before and after

Each pair of runs used the same extracted netlists. The run folders came from `signoff sim signoff/lna.toml detector --corner tt,ss_cold --samples 0 -j 2` and the same command for twotone, on the working tree ahead of revision bed037f. In each run folder the bench part of run.sp was replaced by the earlier and by the present deck, and both decks were run at the same time by `ngspice -b run.sp` on one thread each, followed by `python3 -m lna.post detector` or `python3 -m lna.post twotone`. The CPU time is the sum of the transient analysis times that `rusage` prints. It moved by 10 to 20% between repeated runs of the same deck with the load of the machine, while the time points and Newton iterations did not move.

| Figure | tt before | tt now | ss_cold before | ss_cold now |
|---|---|---|---|---|
| detector gain_error_db | 0.01691 | 0.01438 | 0.95091 | 0.94322 |
| detector gain_error_high_db | 0.01691 | 0.01438 | 0.95091 | 0.94322 |
| detector det_step_a_mv | 19.215 | 19.204 | 20.692 | 20.662 |
| detector det_step_b_mv | 19.239 | 19.230 | 20.706 | 20.674 |
| detector gain_true_a_db | 18.267 | 18.267 | 17.707 | 17.707 |
| detector gain_pred_a_db | 18.278 | 18.275 | 18.655 | 18.647 |
| detector gain_pred_b_db | 18.284 | 18.282 | 18.658 | 18.650 |
| twotone iip3_min_dbm | -8.0471 | -8.0456 | -10.518 | -10.516 |
| twotone iip3_a_low_dbm | -8.0151 | -8.0134 | -10.466 | -10.451 |
| twotone iip3_shift_max_db | 0.0320 | 0.0322 | 0.0519 | 0.0649 |
| detector CPU time (s) | 98.3 | 75.5 | 104.3 | 72.5 |
| detector Newton iterations | 195943 | 142897 | 199845 | 145901 |
| twotone CPU time (s) | 60.5 | 53.4 | 61.2 | 48.7 |
| twotone Newton iterations | 115616 | 98924 | 121153 | 103407 |

Outputs a and b gave the same intercepts to within 0.0001 dB, and gain_true_b_db equals gain_true_a_db to within 0.0002 dB. The Newton iterations fell by 27% in the detector bench and by 15% in the two-tone bench. The rest of the two-tone run is the 50 ns ahead of the window and the 5 ps step, and the table of changes not taken shows that shortening either moves the -55 dBm intercept by close to 0.03 dB or more.

## Function bench with output C

The function bench steps through seven modes (dual, a, b, bc, c, ac, abc) in place of four,
which takes the transient from 400 to 700 ns. Its maximum step went from 5 to 10 ps, so the
run costs about the same time points as before. On the schematic at tt, with the same netlist,
the two steps gave a lowest gain of 20.0925 and 20.0915 dB, a lowest gain of the modes with C of
20.0902 and 20.0893 dB and an off-output rejection of 50.236 and 50.235 dB, in 144 and 76 s of
one thread. The 700 MHz tone has 143 points a period at 10 ps. The run folder came from
`signoff sim signoff/lna.toml function --corner tt --schematic --samples 0`, and its run.sp was
run a second time with the 10 ps step by `ngspice -b run.sp`.

## Merged fingers

After revision 1ab6a57 the drawn cells are simulated with the parallel fingers of Magic's
extraction merged into one instance each (doc/notes/merged-fingers.md). With the same time
points and Newton iterations, the first transient of the detector run at tt took 38.7 s in
place of 124.5 s, and a two-tone sample at ss_cold 80 s in place of the 265 s average of the
CI run of c55a250. The time steps, windows and lengths above are unchanged.

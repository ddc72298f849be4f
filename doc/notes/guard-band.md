# Guard band of the tester's gain limit

The tester reads the gain of each output alone at 900 MHz, 1.8 V and 27 C, through the
detector, while the gain row of the specification holds the lowest gain from 0.4 to 1.0 GHz in
every mode over 1.62 to 1.98 V and -40 to 85 C. The former pass limit of 14.2025 dB added only
the worst detector error of the locked rows' 40 draws. The pass limit is now 14 dB plus three
terms (detector error, offset to the band and mode minimum, drop to the worst supply and
temperature), each a mean + 3 sigma over 16 mismatch samples, as doc/tester.md describes.

## Running

    make guard-band

The target writes build/guard_band/guard_band.toml, which includes signoff/lna.toml and adds
four corners at 1.8 V and 27 C (ss_1v8, ff_1v8, ff_1v8_high_rc, ss_1v8_low_rc) and project rows
that only bring the needed figures into spec/values.csv. They stay under build/, because rows
and corners in signoff/lna.toml would reach CI. Three `signoff sim` calls follow, each with
`-j 3` and its own folder under build/guard_band/, and then doc/guard_band.py writes
lna/guard_band.json and the generated tables of doc/tester.md. The script fails on a missing
corner, sample or figure, on a garbled line, and when a corner without detector samples reads
one of the two largest detector errors without mismatch.

| Run | Bench | Corners | Conditions | Samples | Simulations |
|---|---|---|---|---|---|
| build/guard_band/ac | ac | tt, ss_1v8, ff_1v8, ff_1v8_high_rc, ss_1v8_low_rc | 1.62, 1.8, 1.98 V by -40, 27, 85 C | 16 and one without | 765 |
| build/guard_band/detector_nominal | detector | tt, ff_1v8 | 1.8 V, 27 C | none | 2 |
| build/guard_band/detector_sampled | detector | ff_1v8_high_rc, ss_1v8_low_rc, ss_1v8 | 1.8 V, 27 C | 16 and one without | 51 |

The ac bench prints two more figures for this: ac.gain_900_single_db, the lower of out_a in
mode A and out_b in mode B at 900 MHz, and ac.gain_offset_db, that figure less ac.gain_min_db.
The detector bench prints detector.gain_error_high_db, the predicted less the true gain, the
higher of the two outputs, with its sign. A sample keeps its seed at every corner, condition
and bench, and draws the same mismatch (at ss_1v8 the 900 MHz gain of out_a in the ac run follows
the detector bench's true gain within 0.09 dB, sample by sample), so the offset and the drop are
taken sample by sample.

The run recorded here is `make guard-band` with `SWEEP_JOBS=4` on the working tree ahead of
revision bed037f, whose circuits are those committed in 362a5d1 (doc/notes/margins.md), with
the drawn cells simulated from their extracted layouts and the other cells from their
schematics. It took 2497 s of wall time on a machine shared with other runs: about 9 minutes
for the ac grid, 2 minutes for the detector runs without mismatch and 30 minutes for the 51
sampled detector runs, four at a time.

The first run of the target, on the working tree ahead of revision da308d6 before the margin
changes, gave a limit of 18.27 dB (0.72, 0.68 and 2.86 dB for the three terms). Its figures
are kept below where they explain a change.

## Results before the detector trim

The per-corner figures, the terms and the reject shares are the generated tables of
doc/tester.md. The limit is 17.80 dB: 14 dB, 0.69 dB of detector error (ff_1v8_high_rc),
0.67 dB of offset (ss_1v8) and 2.44 dB of drop (ff_1v8_high_rc). The smallest passing step at
-30 dBm is 17.86 mV. At the limit all 16 ss_1v8_low_rc samples are rejected and none of the
other corners. In the first run, 3 of 16 tt samples and all 16 ff_1v8 samples were rejected
too. No sample of any corner fails the former limit of 14.2025 dB.

The drop term fell by 0.42 dB and the gain at 1.8 V and 27 C rose by about 0.8 dB with the
shorter follower of doc/notes/margins.md, which brought tt and ff_1v8 inside the limit. At
ss_1v8_low_rc the detector reads 0.51 to 0.56 dB low, so its parts read 17.49 dB at the
lowest while their lowest gain over the grid is 15.80 dB: they are rejected for the
detector's error, not for their gain.

The detector error is taken with its sign, because only a reading that promises more gain than
the output has can pass a low part. At ss_1v8_low_rc the detector reads low, so its magnitude,
the figure of the detector row, would have put that crossing among the two worst places, while
in the dangerous direction ss_1v8 is second (mean + 3 sigma 0.28 dB). The first run of the
target sampled only the two crossings and was stopped for this reason. ss_1v8 was added to the
sampled corners and the whole target run again.

## Surprises

The drop to the worst supply and temperature is the largest term, 1.9 to 2.4 dB (mean + 3 sigma)
at every corner, and the worst point is 1.62 V and -40 C at every corner, not the hot end. In
the ac run the mean of the lowest gain at tt is 18.86 dB at 1.8 V and 27 C, 17.51 dB at 1.62 V
and 27 C, 16.86 dB at 1.62 V and -40 C, and 17.82 dB at 1.62 V and 85 C. The gain holds over
temperature far better than over supply.

ff_1v8 (ff transistors, low passives) at 1.62 V and -40 C has the lowest gain of the grid,
15.51 dB, with a mean of 15.78 dB and a mean - 3 sigma of 15.30 dB over its 16 samples. No
locked corner holds this combination (ff_cold runs at 1.98 V and ff_hot at 85 C). In the first
run this point read 14.10 dB at the lowest and 13.71 dB at mean - 3 sigma, under the gain row's
limit, and it stood on the pending list. ss_1v8_low_rc at the same point now has a mean -
3 sigma of 15.59 dB.

At ff_1v8_high_rc the detector error is 0.64 to 0.67 dB at 1.8 V, below the 0.81 dB that the
crossings record gives at 1.98 V for the same transistor and passive corners. The tester works
at 1.8 V, so the smaller figure applies.

Adding the terms, each at its own worst corner, costs little here: 14 dB plus the three terms
of ff_1v8_high_rc alone is 17.76 dB, 0.04 dB below the limit, because that corner holds the
worst detector error and the worst drop.

## Not run

The detector bench was not sampled at tt and ff_1v8. Their runs without mismatch read 0.000 and
-0.044 dB, below the sampled ss_1v8 and ff_1v8_high_rc. The skewed corners sf and fs are not
among the tester corners. The crossings record (doc/notes/crossings.md) puts their detector
error at most 0.57 dB in magnitude, and their gain is not run over the supply and temperature
grid here.
The reject share at tt and ff_1v8 comes from the ac bench's 900 MHz gain moved by the detector
error of the run without mismatch, not from the detector bench over mismatch.

## With the detector trim

The run of the trimmed detector was `make guard-band SWEEP_JOBS=7` on the working tree ahead of
revision 6bc301a, with the enlarged coupling and the stacked gate-bias diodes of
doc/notes/detector-trim.md, whose circuits are those committed in bf3a9a4. It took about 28
minutes of wall time, with single detector runs beside it. doc/guard_band.py now computes two
limits from the same runs: the untrimmed one as before, and the trimmed one, whose detector term
is the limit of row detector_trim in signoff/lna.toml. The script fails when the trimmed runs
exceed that limit, and the first evaluation, with the row at 0.35 dB, failed at ss_1v8
(0.397 dB) and ff_1v8_high_rc (0.376 dB), so the row was set to 0.40 dB.

| Limit | Detector term | Offset | Drop | Limit | Rejected |
|---|---|---|---|---|---|
| untrimmed | 0.554 dB, ff_1v8_high_rc | 0.672 dB, ss_1v8 | 2.444 dB, ff_1v8_high_rc | 17.67 dB | 4 of 16 at ss_1v8_low_rc |
| trimmed | 0.400 dB, row detector_trim | 0.672 dB, ss_1v8 | 2.444 dB, ff_1v8_high_rc | 17.52 dB | none |

The larger coupling alone lowered the untrimmed detector term from 0.69 to 0.55 dB and the
limit from 17.80 to 17.67 dB. The trim takes off a further 0.15 dB. The whole amplifier reads
the trimmed error higher than the block does at ss with high passives (0.34 dB mean against
0.19 dB), which makes ss_1v8 the binding corner of the trimmed term. The lowest gain of the grid
is 15.50 dB at ff_1v8, 1.62 V and -40 C (mean - 3 sigma 15.28 dB).

## With output C

The run recorded in doc/tester.md now is `make guard-band SWEEP_JOBS=6` on the working tree
ahead of revision ae00ce2 with output C built, the mode switch with its drain shunt and source
shunt, and the calibration made again. The ac bench runs all seven modes, and the offset and
drop take the lower of the rows gain and gain_c in each run, so the band and mode minimum
covers the modes with C. The tester reads out_c as it reads the other two. The run took 66
minutes of wall time beside other runs.

| Limit | Detector term | Offset | Drop | Limit | Rejected |
|---|---|---|---|---|---|
| untrimmed | 0.580 dB, ff_1v8_high_rc | 0.511 dB, ss_1v8 | 2.365 dB, ff_1v8_high_rc | 17.45 dB | 6 of 16 at ss_1v8_low_rc |
| trimmed | 0.400 dB, row detector_trim | 0.511 dB, ss_1v8 | 2.365 dB, ff_1v8_high_rc | 17.28 dB | none |

The offset fell from 0.67 to 0.51 dB and the drop from 2.44 to 2.36 dB. The largest trimmed
error of the runs is 0.372 dB, at ff_1v8_high_rc and ss_1v8.

## With merged fingers: the trimmed detector term is not met

After the drawn cells were simulated with their parallel fingers merged
(doc/notes/merged-fingers.md), `make guard-band SWEEP_JOBS=4` on revision 6fe2f8f failed in
doc/guard_band.py: the trimmed detector error of the whole amplifier, mean + 3 sigma over the
16 samples, was 0.4062 dB at ff_1v8_high_rc and 0.4051 dB at ss_1v8, above the 0.4 dB of row
detector_trim that the trimmed guard band takes as its detector term. The detector runs were
then made with 32 samples (`signoff sim build/guard_band/guard_band.toml detector --corner
ff_1v8_high_rc,ss_1v8_low_rc,ss_1v8 --samples 32`, whose first 16 samples are the same draws),
and the per-finger netlist of revision 1ab6a57 was run at ff_1v8_high_rc in a separate work
tree with the same command and 16, then 32 samples:

| Netlist, samples | Corner | Mean (dB) | Sigma (dB) | Mean + 3 sigma (dB) |
|---|---|---|---|---|
| per finger, 16 (the runs of doc/tester.md) | ff_1v8_high_rc | 0.3348 | 0.0124 | 0.3720 |
| per finger, 32 | ff_1v8_high_rc | 0.3400 | 0.0155 | 0.3863 |
| merged, 16 | ff_1v8_high_rc | 0.3372 | 0.0230 | 0.4062 |
| merged, 16 | ss_1v8 | 0.3369 | 0.0228 | 0.4051 |
| merged, 32 | ff_1v8_high_rc | 0.3376 | 0.0227 | 0.4058 |
| merged, 32 | ss_1v8 | 0.3373 | 0.0236 | 0.4081 |

The means agree; the sigma differs. Both netlists give a device the same mismatch
distribution (doc/notes/merged-fingers.md, 30 seeds of a 72-finger nfet and a 22-finger pfet
against one merged instance each), but a seed draws other numbers for every device, the
detector's schematic devices included, so the two columns are two sets of draws.
Over 32 samples each at ff_1v8_high_rc the sigmas are 0.0155 and 0.0227 dB, a variance ratio
of 2.1 on 31 and 31 degrees of freedom, which two sets of draws of one distribution exceed about
once in 50 times; it was not traced further. With the per-finger netlist the term holds over
32 samples at ff_1v8_high_rc (0.386 dB); ss_1v8 was not run with it over 32 samples.

The trimmed pass limit in doc/tester.md and lna/guard_band.json stays that of the per-finger
runs (17.28 dB), and doc/guard_band.py writes nothing while the check fails, so `make
guard-band` fails until the trimmed term is met on the netlists that lna.toml simulates. The
term is short by about 0.008 dB there. It stays open in signoff/pending
(guard-band-trimmed). Nothing was changed to meet it: neither the row's 0.4 dB nor the check
in doc/guard_band.py. The ways open are a
detector term that covers the population (a larger row limit, which makes the tester limit
stricter by as much) or a trim whose residual is smaller at the two crossings, where the whole
amplifier reads 0.32 dB above the true gain without mismatch.

# Merged fingers in the simulated netlists of the drawn cells

## Failure

The clean-clone CI run of revision c55a250 took 6361 s of wall time on this machine, and the
same run on the CI machine was cut at its 7200 s limit during the lna spec check. The benches
of that check summed 790 minutes of run time, most of it in the detector, two-tone and
function transients of the whole amplifier.

## Cause

Magic extracts every finger of a drawn transistor as a device of its own. The extracted
lna_stage1 held 158 MOS instances, each lna_stage2 32 and each lna_modesw 17, so the whole
amplifier evaluated 158 + 2 x 32 + 3 x 17 = 273 BSIM4 instances of the drawn core at every
Newton iteration, where its schematics have 2 + 2 x 2 + 3 x 3 = 15 and the merged netlists
below 8 + 2 x 4 + 3 x 5 = 31 (dummy and edge fingers form groups of their own). Device evaluation is about three quarters of
the transient time (doc/notes/bench-time.md), so the time followed the finger count.

## Fix

`make merged` (Makefile) takes each drawn cell's netlist as `signoff extract
signoff/lna_core.toml CELL` writes it (Magic's extraction, capacitances included) and
lna/merge_fingers.py writes build/merged/CELL.spice, where the fingers that share all four
nets, the model, the width, the length and the drain and source areas and perimeters are one
instance with m = N and mult = N. A finger whose drain and source are exchanged is the same
device with ad/pd and as/ps exchanged and joins the group; edge fingers, whose outer
diffusion is not shared, keep their areas and form groups of their own. Every capacitance,
resistor and MIM of the extraction is copied as it stands. The [[cell]] entries of
signoff/lna.toml name these netlists as `extracted`, and signoff checks at every run that
each is an extraction of its cell (a merged lna_modesw with one device removed was refused
with "is not an extraction of this cell" and the row was not measured).

| Cell | MOS fingers as extracted | Instances merged |
|---|---|---|
| lna_stage1 | 158 | 8 |
| lna_stage2 | 32 | 4 |
| lna_modesw | 17 | 5 |

m multiplies the device's currents, charges and noise. mult enters only the kit's mismatch
term, whose threshold shift has a sigma of 1/sqrt(l * w * mult) (sky130_fd_pr
models_fet.spice, subcircuits sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8), so a
group of N fingers draws one shift with the sigma of N fingers' area, the sigma of the mean
of N independent finger shifts. The distribution over samples is therefore that of the
per-finger netlist, but a given seed no longer gives the same part: sample 3 of a row is
another draw than before. Neither netlist models a gradient across the fingers.

signoff/lna_core.toml still signs off the drawn cells on signoff's own per-finger extraction
(DRC, LVS, pex and the block rows), and `make gate-study` extracts from it, because its gate
resistors need one line a finger (benches/gate_study.py refuses a merged device).

## Checks

Each comparison ran the same deck on both netlists on this machine.

| Run | Per finger | Merged |
|---|---|---|
| detector at tt, no mismatch: gain_error_db, det_step_a_mv, gain_true_a_db, gain_pred_b_db | 0.00604988, 28.4382, 19.2494, 19.0658 | 0.00604988, 28.4382, 19.2494, 19.0658 |
| same run: time points, Newton iterations of the first transient | 25014, 71009 | 25014, 71009 |
| same run: analysis time of the first and second transient | 124.5 s, 107.6 s | 38.7 s, 35.5 s |
| twotone at ss_cold, no mismatch: iip3_min_dbm | -9.431 (CI run of c55a250) | -9.4307 |
| twotone at ss_cold, 8 samples: worst iip3_min_dbm | -10.11 (CI run of c55a250) | -10.265 |
| twotone at ss_cold: run time of one sample | 265 s average over the row's runs (CI run of c55a250) | 80 s |
| power at ff_cold, 1.8 V, 27 C, 32 samples: mean + 3 sigma | 26.09 mW (CI run of c55a250) | 26.087 mW |

The per-finger detector run is `signoff sim signoff/lna.toml detector --corner tt --samples 0`
on revision 1ab6a57; the merged one is its run.sp with the merged cells, run by `ngspice -b`,
and then the same command after the change, which printed the same figures. The twotone and
power runs are `signoff sim signoff/lna.toml twotone --corner ss_cold --samples 8` and
`signoff sim signoff/lna.toml power --corner ff_cold --samples 32 --at vdd=1.8 --at temp=27`
after the change. The 8-sample intercepts differ because the samples are other draws; both
lie 1.7 dB or more above the limit of -12 dBm.

tests/test_merge_fingers.py holds a six-finger nfet and a two-finger pfet in the form of
Magic's extraction, checks the grouping, the kept widths and areas and the failures on
garbled lines, and simulates both netlists at one bias on the kit's typical models, where
the DC and AC currents agree to 1e-9.

Over the whole CI runs of c55a250 (per finger) and 6fe2f8f (merged), the 90 figures of the
runs without mismatch agree within 0.17%: supply_kick at ff_hot, the ratio of two small
transient peaks, moved from 0.00146882 to 0.00147126, model_iip3 at ss_hot by 0.009% and every
other figure by less.

## Mismatch of a merged device

To check the mismatch argument on the kit's models, one deck per seed (seeds 1 to 30, the
mismatch switch on, tt, by `ngspice -b`) held either 72 separate nfet_01v8 fingers of 5/0.25 um
(the stage-1 nfet) or one instance of the same finger with m = mult = 72, at vgs = 0.9 V and
vds = 1.0 V, and likewise 22 pfet_01v8 fingers of 10/0.15 um (the stage-2 pfet) against one
instance with m = mult = 22. The relative sigma of the drain current over the 30 seeds:

| Device | Fingers apart | Merged |
|---|---|---|
| nfet_01v8, 72 x 5/0.25 um | 0.384% | 0.409% |
| pfet_01v8, 22 x 10/0.15 um | 0.819% | 0.814% |

The two agree within the scatter of 30 seeds. Over the eight samples of the CI runs of c55a250
(per finger) and 6fe2f8f (merged), the sigma of each sampled row at each corner is in the ratio
0.78 to 2.13 (merged to per finger), geometric mean 1.15; power, NF and S11 lie within 0.81
to 1.13, gain within 1.09 to 1.31, IIP3 within 0.78 to 1.63, and isolation is about twice as
wide at every corner (0.13 to 0.16 dB against 0.07 to 0.09 dB). Every corner runs the same
eight seeds, so the corners do not give independent evidence; these ratios are those of two
sets of eight draws and were not traced further. doc/notes/guard-band.md gives the detector
term of the tester over 16 and 32 samples with both netlists.


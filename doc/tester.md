# Tester procedure

The gain of each output is checked on a low-cost tester with one CW tone and a DC voltmeter.
In test mode (test_en = 1) the source follower of the output chosen by the select code
{det_sel1, det_sel0} drives the test pin det_out, and det_out rises with the amplitude of
that output. The rise with the tone on, read against the level with the tone off, gives the
output amplitude through the detector law. The law's constant is the committed typical
calibration corrected for the part from its own tone-off reading, which follows the threshold
of the detector's followers. lna/tester.py holds the computation and the judgement, and
`python3 -m lna.tester RECORD.csv` judges the record of one part.

## Set-up

| Item | Setting |
|---|---|
| vdd | 1.8 V |
| Ambient temperature | 27 C |
| rf_in | CW tone at 900 MHz, -30 dBm available from a 50 ohm source, switched on and off |
| out_a, out_b, out_c | each loaded with 400 fF in parallel with 1 kohm, as in benches/surroundings.spice |
| det_out | DC voltmeter, 10 Mohm in parallel with 10 pF, 0.1 mV resolution |
| en_a, en_b, en_c, test_en, det_sel1, det_sel0 | CMOS levels on the same 1.8 V supply, driven at all times |

The law and its guard band hold at 27 C and at -30 dBm, the temperature and tone of the
detector row, so the part is tested there. The tone level must be set at the rf_in pin,
because an error in it enters the gain one for one.

## Settings

The select code {det_sel1, det_sel0} biases the detector follower of out_a at 00, of out_b at
01 and of out_c at 10. Code 11 is unused and biases no follower, so det_out then reads low.
Every part is read in the seven settings below, with test_en = 1 throughout. Settings 1 to 3
read each output in its own single-output mode. Settings 4 to 6 apply each output's code with
that output disabled and the two others enabled, so each output is also enabled with the next
one selected, and setting 7 applies the unused code with every output enabled. Every code is
thus read once with only its own output enabled and once with only the others enabled. A
selection that is not the one above misses a step in settings 1 to 3 or shows one in settings
4 to 7, and so does a code that biases a second follower besides its own (design review PR12).

| Setting | en_a | en_b | en_c | det_sel1 | det_sel0 | Output read | Step of a healthy part |
|---|---|---|---|---|---|---|---|
| 1 | 1 | 0 | 0 | 0 | 0 | out_a, enabled | full |
| 2 | 0 | 1 | 0 | 0 | 1 | out_b, enabled | full |
| 3 | 0 | 0 | 1 | 1 | 0 | out_c, enabled | full |
| 4 | 0 | 1 | 1 | 0 | 0 | out_a, disabled | none |
| 5 | 1 | 0 | 1 | 0 | 1 | out_b, disabled | none |
| 6 | 1 | 1 | 0 | 1 | 0 | out_c, disabled | none |
| 7 | 1 | 1 | 1 | 1 | 1 | none | none, det_out low |

## Steps

For each setting, in any order:

1. Apply the pin levels with the tone off and read det_out (tone-off reading).
2. Switch the tone on at -30 dBm and 900 MHz and read det_out again (tone-on reading).
3. Record both readings in volts.

Wait at least 1 us after applying the pin levels and after switching the tone before each
reading. In the block bench of the detector, det_out settles to 1% of an 80 mV step within
0.65 us of entering test mode (365 to 565 ns at 1.8 V and 27 C over the tester corners, 646 ns
at ss, 1.62 V and -40 C) and within 0.2 us of the tone (doc/notes/detector-trim.md). Both
are short against the integration time of a DC voltmeter.

The step is the tone-on reading minus the tone-off reading. It gives the output amplitude A
through

    step = vt ln I0(A / (k vt))

where vt is the thermal voltage at 27 C (25.865 mV). k is corrected for each output of the
part from the tone-off reading of its enabled setting,

    k = k0 exp(s (tone_off_v - reference_v))

with the typical k0 = 1.491328, the slope s = -1.2382 /V and a reference level for each
output (0.5152 V for out_a, 0.5181 V for out_b and out_c), all in lna/calibration.json and
made by `make calibration`. The tester stops when the calibration holds no reference level for one of
the three outputs. k0 and the reference levels of out_a and out_b come from the typical run of the whole
amplifier's detector bench, the reference of out_c from that of the detector_c bench, and s is fitted on the detector block over mismatch samples 9 to
24 at five corners (doc/notes/detector-trim.md). The gain is 20 log10(2 A
/ E), where E is the EMF amplitude of the source (20 mV for -30 dBm available from 50 ohm). A
step of at most one digit (0.1 mV) is taken as no step, because each reading can be off by half
a digit. Settings 4 to 7 are read with the typical k0, as they measure no gain.

The record tests/cases/tester_tt.csv comes from `make tester-record`, which runs the seven
settings on lna_top at tt and 27 C (benches/tester_record.sp, with stages 1 and 2 and the mode
switches extracted) and rounds det_out to the voltmeter's digit. It gives steps of 28.5 mV on
out_a and 27.5 and 27.4 mV on out_b and out_c, where the true gains at 900 MHz are 19.25, 19.07
and 19.07 dB. The tone-off level is the hold level of the selected follower, 0.5152 V for out_a
and 0.5180 to 0.5181 V for out_b and out_c, whichever outputs are enabled. At the unused code
det_out reads 0.0000 V with the tone off and on. Outside test
mode det_out is high impedance and the voltmeter reads 0 V.

## Pass limits

The gain row of the specification requires at least 14 dB from 0.4 to 1.0 GHz, in every mode,
from 1.62 to 1.98 V and from -40 to 85 C. The tester reads each output alone at 900 MHz, 1.8 V
and 27 C, and through the detector. The pass limit is therefore 14 dB plus a guard band of
three terms, each taken from recorded runs of the extracted core:

| Term | Figure per run | Bound |
|---|---|---|
| detector error | gain predicted from the step less the true gain, higher of the two outputs (detector.gain_error_high_db), at 1.8 V and 27 C | mean + 3 sigma over 16 mismatch samples, the largest over the sampled corners |
| offset to the band and mode minimum | 900 MHz gain of each output read alone, the lower one, less the lowest gain from 0.4 to 1.0 GHz in every mode (ac.gain_offset_db), at 1.8 V and 27 C | mean + 3 sigma over 16 mismatch samples, the largest over the corners |
| drop to the worst supply and temperature | lowest gain in band and mode at 1.8 V and 27 C less its lowest over 1.62, 1.8 and 1.98 V and -40, 27 and 85 C, same process corner and sample | mean + 3 sigma over 16 mismatch samples, the largest over the corners |

Every term is taken at the five corners below, each at 1.8 V and 27 C. The first three are
the process corners of the locked rows, and the last two are the crossings of transistor and
capacitor corners. The locked corners pair them so that the two terms of the detector law
cancel, and at the crossings the detector error is largest (doc/notes/crossings.md).

| Corner | Transistors | Passives |
|---|---|---|
| tt | tt | typical |
| ss_1v8 | ss | high |
| ff_1v8 | ff | low |
| ff_1v8_high_rc | ff | high |
| ss_1v8_low_rc | ss | low |

The terms are added, each at its own worst corner, so the limit holds for a part from any of
these corners.

The detector error is taken with its sign. A reading that promises more gain than the output
has lets a low part pass, while a reading that promises less only rejects a good part, which
the reject share below counts. The magnitude, which the detector row of the specification
bounds, would add margin in the direction that cannot let a low part through. The detector
bench takes minutes a run, so it is sampled at three corners only: both crossings, and ss with
high passives, which reads the second largest error in that direction. doc/guard_band.py stops
when a run without mismatch puts one of the two largest errors at a corner without samples.

One voltmeter digit is added to the step at the limit, as the step is the difference of two
readings that can each be off by half a digit. An output passes when all of these hold:

- its step is at least one digit above the step that the pass limit gives at -30 dBm,
- the setting that applies its code with another output enabled shows no step,
- the seven settings show no selection fault and no step at the unused code.

lna/tester.py reads the limit from lna/guard_band.json (the trimmed limit) and derives the
smallest passing step of each output with the law and that output's corrected k. The command
stops with exit code 2 when that file or the trim of lna/calibration.json is missing or
garbled, or the limit is not 14 dB plus its terms.

`make guard-band` runs the benches (outside CI), and doc/guard_band.py writes
lna/guard_band.json and the tables below from their spec/values.csv files. The ac bench runs at
the five corners over the supply and temperature grid with 16 mismatch samples, and the
detector bench runs without mismatch at tt and ff_1v8 and with 16 samples at ff_1v8_high_rc,
ss_1v8_low_rc and ss_1v8 (build/guard_band/guard_band.toml holds the corners). The reject share
counts the mismatch samples at 1.8 V and 27 C whose lower output would fail. Where the detector
is sampled it is read from the detector bench's predicted gain. At tt and ff_1v8 it is the ac
bench's 900 MHz gain moved by the detector error of the run without mismatch.

<!-- begin of the table generated by doc/guard_band.py; do not edit -->

| Corner | Detector error (dB) | Trimmed detector error (dB) | Offset to the band minimum (dB) | Drop to the worst supply and temperature (dB) | Samples |
|---|---|---|---|---|---|
| tt | nominal 0.006 | nominal 0.006 | 0.421 (largest 0.414) | 2.173 (largest 2.120) | 16 |
| ss_1v8 | 0.162 (nominal 0.126) | 0.372 (nominal 0.324) | 0.511 (largest 0.502) | 2.140 (largest 2.075) | 16 |
| ff_1v8 | nominal 0.076 | nominal -0.242 | 0.348 (largest 0.342) | 2.046 (largest 2.010) | 16 |
| ff_1v8_high_rc | 0.580 (nominal 0.551) | 0.372 (nominal 0.322) | 0.460 (largest 0.453) | 2.365 (largest 2.308) | 16 |
| ss_1v8_low_rc | -0.365 (nominal -0.405) | -0.228 (nominal -0.277) | 0.383 (largest 0.376) | 1.805 (largest 1.759) | 16 |

Each figure with samples is mean + 3 sigma over the mismatch samples. The detector errors give the run without mismatch beside it, and the offset and the drop give their largest sample.

With the detector law of the typical calibration, the detector term is the largest detector error above:

| Term | dB | Basis | Run |
|---|---|---|---|
| gain row of the specification | 14.0000 | | |
| detector error | 0.5797 | predicted less true gain, higher output, mean + 3 sigma over 16 samples at ff_1v8_high_rc | build/guard_band/detector_sampled |
| offset to the band and mode minimum | 0.5107 | 900 MHz single-output gain less the lowest gain from 0.4 to 1.0 GHz in every mode, mean + 3 sigma over 16 samples at ss_1v8 | build/guard_band/ac |
| drop to the worst supply and temperature | 2.3645 | band and mode minimum at 1.8 V and 27 C less its lowest over 1.62 to 1.98 V and -40 to 85 C, mean + 3 sigma over 16 samples at ff_1v8_high_rc (lowest at 1.62 V, -40 C) | build/guard_band/ac |
| pass limit | 17.4549 | sum of the above | |

With the law trimmed per part, the detector term is the limit of row detector_trim in signoff/lna.toml, which every sample of the detector block must meet. The largest trimmed error of the runs is 0.372 dB at ff_1v8_high_rc (mean + 3 sigma over 16 samples), within that limit:

| Term | dB | Basis | Run |
|---|---|---|---|
| gain row of the specification | 14.0000 | | |
| trimmed detector error | 0.4000 | limit of row detector_trim (detector_trim.block_error_trimmed_db), above the largest trimmed predicted less true gain of the runs, 0.3720 dB at ff_1v8_high_rc (mean + 3 sigma over 16 samples) | signoff/lna.toml |
| offset to the band and mode minimum | 0.5107 | 900 MHz single-output gain less the lowest gain from 0.4 to 1.0 GHz in every mode, mean + 3 sigma over 16 samples at ss_1v8 | build/guard_band/ac |
| drop to the worst supply and temperature | 2.3645 | band and mode minimum at 1.8 V and 27 C less its lowest over 1.62 to 1.98 V and -40 to 85 C, mean + 3 sigma over 16 samples at ff_1v8_high_rc (lowest at 1.62 V, -40 C) | build/guard_band/ac |
| pass limit | 17.2752 | sum of the above | |

The runs are those of `make guard-band` on the working tree ahead of revision ae00ce2:

- build/guard_band/ac: `signoff sim build/guard_band/guard_band.toml ac --corner tt,ss_1v8,ff_1v8,ff_1v8_high_rc,ss_1v8_low_rc --at vdd=1.62,1.8,1.98 --at temp=-40,27,85 --samples 16`
- build/guard_band/detector_nominal: `signoff sim build/guard_band/guard_band.toml detector --corner tt,ff_1v8 --samples 0`
- build/guard_band/detector_sampled: `signoff sim build/guard_band/guard_band.toml detector --corner ff_1v8_high_rc,ss_1v8_low_rc,ss_1v8 --samples 16`

With one voltmeter digit added, the smallest passing step at -30 dBm under the typical calibration is 19.53 mV at the trimmed limit, which reads as 17.30 dB, and 20.23 mV at the untrimmed limit, which reads as 17.48 dB (formerly 10.48 mV at 14.2025 dB).

The former and the untrimmed limits are applied to the untrimmed readings, and the trimmed limit to the trimmed readings.

| Corner | Samples | Reading from | Lowest reading (dB) | Lowest trimmed reading (dB) | Rejected at 14.2025 dB | Rejected at 17.45 dB, untrimmed | Rejected at 17.28 dB, trimmed |
|---|---|---|---|---|---|---|---|
| tt | 16 | ac bench, moved by the nominal detector error | 18.98 | 18.98 | 0 | 0 | 0 |
| ss_1v8 | 16 | detector bench | 20.27 | 20.39 | 0 | 0 | 0 |
| ff_1v8 | 16 | ac bench, moved by the nominal detector error | 17.82 | 17.51 | 0 | 0 | 0 |
| ff_1v8_high_rc | 16 | detector bench | 20.77 | 20.48 | 0 | 0 | 0 |
| ss_1v8_low_rc | 16 | detector bench | 17.36 | 17.48 | 0 | 6 | 0 |

<!-- end of the table generated by doc/guard_band.py -->

These tables come from the runs of the per-finger netlists named above. The drawn cells are
now simulated with their parallel fingers merged (doc/notes/merged-fingers.md), and the same
detector runs with the merged netlists, over 32 samples, give a trimmed detector error of
0.406 dB at ff_1v8_high_rc and 0.408 dB at ss_1v8 as mean + 3 sigma, above the 0.40 dB that the
trimmed pass limit takes as its detector term, so doc/guard_band.py fails on them and the
trimmed limit of 17.28 dB is short of its own bound by about 0.008 dB there. The per-finger
netlist over 32 samples gives 0.386 dB at ff_1v8_high_rc, within the term. This is open in
signoff/pending (guard-band-trimmed), with the runs in doc/notes/guard-band.md. The untrimmed
limit of 17.45 dB is not affected by that check.

In these runs the drop to 1.62 V and -40 C is the largest term at every corner. Averaged over
the samples, the lowest gain falls by 1.2 to 1.4 dB from 1.8 V to 1.62 V and by a further 0.4 to
0.8 dB from 27 C to -40 C, which a reading at 1.8 V and 27 C cannot see.

The trim lowers the pass limit from 17.45 to 17.28 dB. Untrimmed, the detector reads the
ss_1v8_low_rc parts low (0.41 dB without mismatch) and the limit rejects 6 of their 16
samples. Trimmed, they read 0.28 dB low without mismatch and none is rejected, nor is any
sample of the other corners. The trim moves the largest error in the direction that can pass a
low part from ff_1v8_high_rc (0.58 dB) to the trimmed row's limit, 0.40 dB, above the 0.37 dB
of the runs at ff_1v8_high_rc and ss_1v8, because the tone-off reading cannot tell the
resistor corner from the transistor corner (doc/notes/detector-trim.md). The band and mode
minimum of these runs covers all seven modes of the three outputs. doc/notes/guard-band.md
gives the details.

A step of two digits in settings 4 to 6 means at least 6.8 mV on the disabled output, about
23 dB below the typical enabled output and well outside the 30 dB of the isolation row.

## Faults

Each fault below changes the steps of the seven settings (full step or none) as shown. A
selection fault fails all three outputs with one finding. A step at the unused code fails all
three outputs as well, unless its pattern is one of the stuck bits. Otherwise each output is
judged from its own two settings.

| Fault | 1 | 2 | 3 | 4 | 5 | 6 | 7 | Finding |
|---|---|---|---|---|---|---|---|---|
| none | full | full | full | none | none | none | none | pass, or gain below limit for a low output |
| out_b and out_c selections crossed | full | none | none | none | full | full | none | selection of out_b and out_c crossed |
| out_a and out_b selections crossed | none | none | full | full | full | none | none | selection of out_a and out_b crossed |
| out_a and out_c selections crossed | none | full | none | full | none | full | none | selection of out_a and out_c crossed |
| det_sel0 stuck at 0 | full | none | full | none | full | none | full | det_sel0 stuck at 0 |
| det_sel0 stuck at 1 | none | full | none | full | none | none | none | det_sel0 stuck at 1 |
| det_sel1 stuck at 0 | full | full | none | none | none | full | full | det_sel1 stuck at 0 |
| det_sel1 stuck at 1 | none | none | full | full | none | none | none | det_sel1 stuck at 1 |
| code 11 biases one or more followers | full | full | full | none | none | none | full | step at the unused code |
| code 00 also biases the follower of out_b or out_c | full | full | full | full | none | none | none | step while disabled for out_a |
| code 01 also biases the follower of out_a or out_c | full | full | full | none | full | none | none | step while disabled for out_b |
| code 10 also biases the follower of out_a or out_b | full | full | full | none | none | full | none | step while disabled for out_c |
| out_a dead | none | full | full | none | none | none | none | dead output for out_a |
| out_b dead | full | none | full | none | none | none | none | dead output for out_b |
| out_c dead | full | full | none | none | none | none | none | dead output for out_c |
| out_a not switched off | full | full | full | full | none | none | none | step while disabled for out_a |
| out_b not switched off | full | full | full | none | full | none | none | step while disabled for out_b |
| out_c not switched off | full | full | full | none | none | full | none | step while disabled for out_c |

The findings mean the following:

| Finding | Meaning |
|---|---|
| pass | the output's step is at or above the limit step, its code read no step with the other outputs enabled, and the part shows no selection fault |
| gain below limit | the selection is sound, but the output's step lies below the limit step |
| dead output | the output shows no step in either of its settings, so no tone reaches its detector follower |
| step while disabled | the output's code reads a step while only the two other outputs are enabled, so the output is not switched off or its code also biases the follower of an enabled output |
| step only while disabled | the output's code reads the enabled output of another setting and not its own |
| selection of out_x and out_y crossed | the two codes bias each other's follower |
| det_sel0 or det_sel1 stuck at 0 or 1 | the decoder sees that select bit at a fixed level |
| step at the unused code | code 11 biases a follower |

Crossed enables read like the crossed selection of the same two outputs. An output that is
not switched off reads like a code that also biases another follower. Each of these faults
fails the part. Two dead outputs no longer read like a stuck select bit, because each stuck
bit shows a step in one of settings 4 to 6. When no setting shows a step, a tone-off reading
near 0 V in settings 1 to 6 points to a detector that never entered test mode.

## Record format

A record holds the seven settings of one part, one row each, in any order. It is a CSV file
with a header line, or a JSON file with a list of objects with the same fields.

| Field | Unit | Content |
|---|---|---|
| en_a, en_b, en_c, det_sel1, det_sel0 | | pin levels, 0 or 1 |
| tone_dbm | dBm | available tone power, -30 |
| tone_off_v | V | reading with the tone off |
| tone_on_v | V | reading with the tone on |

The record of that run, tests/cases/tester_tt.csv, holds its readings rounded to 0.1 mV.

```
en_a,en_b,en_c,det_sel1,det_sel0,tone_dbm,tone_off_v,tone_on_v
1,0,0,0,0,-30.0,0.5152,0.5437
0,1,0,0,1,-30.0,0.5181,0.5456
0,0,1,1,0,-30.0,0.5181,0.5455
0,1,1,0,0,-30.0,0.5152,0.5152
1,0,1,0,1,-30.0,0.5180,0.5180
1,1,0,1,0,-30.0,0.5180,0.5180
1,1,1,1,1,-30.0,0.0000,0.0000
```

A record cannot be judged, and the part must be retested, when:

- a field is missing, empty or unknown, or a CSV row has more values than the header,
- a reading is not a finite number, or lies outside the 0 to 1.8 V that det_out can reach,
- the tone-on reading lies more than one digit below the tone-off reading,
- a pin level is not 0 or 1, a setting is not one of the seven, or a setting is missing or
  read twice,
- the tone is not -30 dBm.

## Command

    python3 -m lna.tester RECORD.csv

The command prints one line per output and then PASS or FAIL. For the typical record, with
reference levels equal to its own tone-off readings, it prints:

```
out_a: pass, gain 19.27 dB from a 28.5 mV step (at least 19.5 mV), k 1.491 from a tone-off level of 0.5152 V
out_b: pass, gain 19.08 dB from a 27.5 mV step (at least 19.5 mV), k 1.491 from a tone-off level of 0.5181 V
out_c: pass, gain 19.06 dB from a 27.4 mV step (at least 19.5 mV), k 1.491 from a tone-off level of 0.5181 V
PASS
```

The limit is taken from lna/guard_band.json. `--guard-band FILE` reads another file of the same
form, and `--calibration FILE` another calibration.

| Exit code | Meaning |
|---|---|
| 0 | every output passes |
| 1 | at least one output fails |
| 2 | the record, the calibration or the guard band cannot be read, and nothing is printed to stdout |

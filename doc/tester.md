# Tester procedure

The gain of each output is checked on a low-cost tester with one CW tone and a DC voltmeter.
In test mode (test_en = 1) the source follower of the output chosen by det_sel drives the
test pin det_out, and det_out rises with the amplitude of that output. The rise with the tone
on, read against the level with the tone off, gives the output amplitude through the detector
law. The law's constant is the committed typical calibration corrected for the part from its
own tone-off reading, which follows the threshold of the detector's followers. lna/tester.py
holds the computation and the judgement, and `python3 -m lna.tester RECORD.csv` judges the
record of one part.

## Set-up

| Item | Setting |
|---|---|
| vdd | 1.8 V |
| Ambient temperature | 27 C |
| rf_in | CW tone at 900 MHz, -30 dBm available from a 50 ohm source, switched on and off |
| out_a, out_b | each loaded with 400 fF in parallel with 1 kohm, as in benches/surroundings.spice |
| det_out | DC voltmeter, 10 Mohm in parallel with 10 pF, 0.1 mV resolution |
| en_a, en_b, test_en, det_sel | CMOS levels on the same 1.8 V supply, driven at all times |

The law and its guard band hold at 27 C and at -30 dBm, the temperature and tone of the
detector row, so the part is tested there. The tone level must be set at the rf_in pin,
because an error in it enters the gain one for one.

## Settings

Every part is read in the four settings below, with test_en = 1 throughout. Settings 1 and 3
read each output in its own single-output mode. Settings 2 and 4 point det_sel at the output
that is disabled, so a wrong selection or a wrong enable reads differently from a healthy part.

| Setting | en_a | en_b | det_sel | Output read | Step of a healthy part |
|---|---|---|---|---|---|
| 1 | 1 | 0 | 0 | out_a, enabled | full |
| 2 | 1 | 0 | 1 | out_b, disabled | none |
| 3 | 0 | 1 | 1 | out_b, enabled | full |
| 4 | 0 | 1 | 0 | out_a, disabled | none |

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

with the typical k0 = 1.491004, the slope s = -1.2379 /V and the reference levels
0.5167 V for out_a and 0.5172 V for out_b, all in
lna/calibration.json and made by `make calibration`. k0 and the reference levels come from the
typical run of the whole amplifier's detector bench, and s is fitted on the detector block over
mismatch samples 9 to 24 at five corners (doc/notes/detector-trim.md). The gain is 20 log10(2 A
/ E), where E is the EMF amplitude of the source (20 mV for -30 dBm available from 50 ohm). A
step of at most one digit (0.1 mV) is taken as no step, because each reading can be off by half
a digit.

At tt and 27 C, the detector bench on the extracted core as committed in bf3a9a4 gives
a step of 29.1 mV and a gain of 19.37 dB at 900 MHz on both outputs. The tone-off level is the
hold level of the detector, 0.517 V for both outputs in that run. Outside test mode det_out is
high impedance and the voltmeter reads 0 V.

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
- its disabled setting shows no step,
- the four settings show no selection fault.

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
| tt | nominal 0.001 | nominal 0.001 | 0.565 (largest 0.559) | 2.244 (largest 2.161) | 16 |
| ss_1v8 | 0.168 (nominal 0.128) | 0.397 (nominal 0.326) | 0.672 (largest 0.665) | 2.217 (largest 2.129) | 16 |
| ff_1v8 | nominal 0.068 | nominal -0.253 | 0.461 (largest 0.456) | 2.110 (largest 2.039) | 16 |
| ff_1v8_high_rc | 0.554 (nominal 0.526) | 0.376 (nominal 0.301) | 0.627 (largest 0.620) | 2.444 (largest 2.357) | 16 |
| ss_1v8_low_rc | -0.360 (nominal -0.403) | -0.223 (nominal -0.282) | 0.501 (largest 0.495) | 1.860 (largest 1.792) | 16 |

Each figure with samples is mean + 3 sigma over the mismatch samples. The detector errors give the run without mismatch beside it, and the offset and the drop give their largest sample.

With the detector law of the typical calibration, the detector term is the largest detector error above:

| Term | dB | Basis | Run |
|---|---|---|---|
| gain row of the specification | 14.0000 | | |
| detector error | 0.5541 | predicted less true gain, higher output, mean + 3 sigma over 16 samples at ff_1v8_high_rc | build/guard_band/detector_sampled |
| offset to the band and mode minimum | 0.6720 | 900 MHz single-output gain less the lowest gain from 0.4 to 1.0 GHz in every mode, mean + 3 sigma over 16 samples at ss_1v8 | build/guard_band/ac |
| drop to the worst supply and temperature | 2.4443 | band and mode minimum at 1.8 V and 27 C less its lowest over 1.62 to 1.98 V and -40 to 85 C, mean + 3 sigma over 16 samples at ff_1v8_high_rc (lowest at 1.62 V, -40 C) | build/guard_band/ac |
| pass limit | 17.6703 | sum of the above | |

With the law trimmed per part, the detector term is the limit of row detector_trim in signoff/lna.toml, which every sample of the detector block must meet. The largest trimmed error of the runs is 0.397 dB at ss_1v8 (mean + 3 sigma over 16 samples), within that limit:

| Term | dB | Basis | Run |
|---|---|---|---|
| gain row of the specification | 14.0000 | | |
| trimmed detector error | 0.4000 | limit of row detector_trim (detector_trim.block_error_trimmed_db), above the largest trimmed predicted less true gain of the runs, 0.3967 dB at ss_1v8 (mean + 3 sigma over 16 samples) | signoff/lna.toml |
| offset to the band and mode minimum | 0.6720 | 900 MHz single-output gain less the lowest gain from 0.4 to 1.0 GHz in every mode, mean + 3 sigma over 16 samples at ss_1v8 | build/guard_band/ac |
| drop to the worst supply and temperature | 2.4443 | band and mode minimum at 1.8 V and 27 C less its lowest over 1.62 to 1.98 V and -40 to 85 C, mean + 3 sigma over 16 samples at ff_1v8_high_rc (lowest at 1.62 V, -40 C) | build/guard_band/ac |
| pass limit | 17.5163 | sum of the above | |

The runs are those of `make guard-band` on the working tree ahead of revision 6bc301a:

- build/guard_band/ac: `signoff sim build/guard_band/guard_band.toml ac --corner tt,ss_1v8,ff_1v8,ff_1v8_high_rc,ss_1v8_low_rc --at vdd=1.62,1.8,1.98 --at temp=-40,27,85 --samples 16`
- build/guard_band/detector_nominal: `signoff sim build/guard_band/guard_band.toml detector --corner tt,ff_1v8 --samples 0`
- build/guard_band/detector_sampled: `signoff sim build/guard_band/guard_band.toml detector --corner ff_1v8_high_rc,ss_1v8_low_rc,ss_1v8 --samples 16`

With one voltmeter digit added, the smallest passing step at -30 dBm under the typical calibration is 20.48 mV at the trimmed limit, which reads as 17.54 dB, and 21.11 mV at the untrimmed limit, which reads as 17.69 dB (formerly 10.48 mV at 14.2025 dB).

The former and the untrimmed limits are applied to the untrimmed readings, and the trimmed limit to the trimmed readings.

| Corner | Samples | Reading from | Lowest reading (dB) | Lowest trimmed reading (dB) | Rejected at 14.2025 dB | Rejected at 17.67 dB, untrimmed | Rejected at 17.52 dB, trimmed |
|---|---|---|---|---|---|---|---|
| tt | 16 | ac bench, moved by the nominal detector error | 19.21 | 19.21 | 0 | 0 | 0 |
| ss_1v8 | 16 | detector bench | 20.53 | 20.75 | 0 | 0 | 0 |
| ff_1v8 | 16 | ac bench, moved by the nominal detector error | 18.02 | 17.70 | 0 | 0 | 0 |
| ff_1v8_high_rc | 16 | detector bench | 21.03 | 20.80 | 0 | 0 | 0 |
| ss_1v8_low_rc | 16 | detector bench | 17.61 | 17.72 | 0 | 4 | 0 |

<!-- end of the table generated by doc/guard_band.py -->

In these runs the drop to 1.62 V and -40 C is the largest term at every corner. Averaged over
the samples, the lowest gain falls by 1.2 to 1.4 dB from 1.8 V to 1.62 V and by a further 0.4 to
0.8 dB from 27 C to -40 C, which a reading at 1.8 V and 27 C cannot see.

The trim lowers the pass limit from 17.67 to 17.52 dB. Untrimmed, the detector reads the
ss_1v8_low_rc parts 0.37 to 0.42 dB low and the limit rejects 4 of their 16 samples, although
their lowest gain over the supply and temperature grid is 15.79 dB. Trimmed, they read 0.25 to
0.31 dB low and none is rejected, nor is any sample of the other corners. The trim moves the
largest error in the direction that can pass a low part from ff_1v8_high_rc (0.55 dB) to
ss_1v8 (0.40 dB), because the tone-off reading cannot tell the resistor corner from the
transistor corner (doc/notes/detector-trim.md). The lowest gain of the grid is 15.50 dB, at
ff_1v8, 1.62 V and -40 C (mean - 3 sigma 15.28 dB over its 16 samples). doc/notes/guard-band.md
gives the details.

A step of two digits in a disabled setting means at least 6.8 mV on the disabled output, about
23 dB below the typical enabled output and well outside the 30 dB of the isolation row. The
disabled outputs read -0.01 mV in the typical run given under Steps.

## Faults

| Fault | Setting 1 | Setting 2 | Setting 3 | Setting 4 | Report |
|---|---|---|---|---|---|
| none | full | none | full | none | pass, or gain below limit for a low output |
| crossed selection | none | full | none | full | crossed selection, both outputs fail |
| det_sel stuck at 0 | full | full | none | none | selection stuck on out_a, both outputs fail |
| det_sel stuck at 1 | none | none | full | full | selection stuck on out_b, both outputs fail |
| out_a dead | none | none | full | none | dead output for out_a |
| out_b dead | full | none | none | none | dead output for out_b |
| out_b not switched off | full | full | full | none | step while disabled for out_b |
| out_a not switched off | full | none | full | full | step while disabled for out_a |

A stuck selection reads the same output at both det_sel settings, so one mode shows the full
step twice and the other shows none. Crossed enables read like a crossed selection,
and an enable that is inverted in one output reads like a stuck selection. The readings cannot
tell these apart, and each of them fails the part. When no setting shows a step, a tone-off
reading near 0 V points to a detector that never entered test mode. Any other pattern is
reported per output as a dead output, a step while disabled, or a step only while disabled.

## Record format

A record holds the four settings of one part, one row each, in any order. It is a CSV file
with a header line, or a JSON file with a list of objects with the same fields.

| Field | Unit | Content |
|---|---|---|
| en_a, en_b, det_sel | | pin levels, 0 or 1 |
| tone_dbm | dBm | available tone power, -30 |
| tone_off_v | V | reading with the tone off |
| tone_on_v | V | reading with the tone on |

The record of the typical run, tests/cases/tester_tt.csv, holds the detector bench readings
rounded to 0.1 mV. Settings 2 and 4 come from the same deck run with det_sel inverted.

```
en_a,en_b,det_sel,tone_dbm,tone_off_v,tone_on_v
1,0,0,-30.0,0.5167,0.5457
1,0,1,-30.0,0.5172,0.5172
0,1,1,-30.0,0.5172,0.5463
0,1,0,-30.0,0.5167,0.5167
```

A record cannot be judged, and the part must be retested, when:

- a field is missing, empty or unknown, or a CSV row has more values than the header,
- a reading is not a finite number, or lies outside the 0 to 1.8 V that det_out can reach,
- the tone-on reading lies more than one digit below the tone-off reading,
- a pin level is not 0 or 1, a setting is not one of the four, or a setting is missing or
  read twice,
- the tone is not -30 dBm.

## Command

    python3 -m lna.tester RECORD.csv

The command prints one line per output and then PASS or FAIL.

```
out_a: pass, gain 19.36 dB from a 29.0 mV step (at least 20.5 mV), k 1.491 from a tone-off level of 0.5167 V
out_b: pass, gain 19.38 dB from a 29.1 mV step (at least 20.5 mV), k 1.491 from a tone-off level of 0.5172 V
PASS
```

The limit is taken from lna/guard_band.json. `--guard-band FILE` reads another file of the same
form.

| Exit code | Meaning |
|---|---|
| 0 | both outputs pass |
| 1 | at least one output fails |
| 2 | the record, the calibration or the guard band cannot be read, and nothing is printed to stdout |

# Tester procedure

The gain of each output is checked on a low-cost tester with one CW tone and a DC voltmeter.
In test mode (test_en = 1) the source follower of the output chosen by det_sel drives the
test pin det_out, and det_out rises with the amplitude of that output. The rise with the tone
on, read against the level with the tone off, gives the output amplitude through the detector
law and the committed typical calibration. lna/tester.py holds the computation and the
judgement, and `python3 -m lna.tester RECORD.csv` judges the record of one part.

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

In the block bench of the detector, det_out settles within 0.3 us of a setting change or of the
tone (doc/notes/detector.md), which is short against the integration time of a DC voltmeter.

The step is the tone-on reading minus the tone-off reading. It gives the output amplitude A
through

    step = vt ln I0(A / (k vt))

where vt is the thermal voltage at 27 C (25.865 mV) and k = 1.684778 is the typical
calibration in lna/calibration.json, made by `make calibration`. The gain is 20 log10(2 A / E),
where E is the EMF amplitude of the source (20 mV for -30 dBm available from 50 ohm). A step
of at most one digit (0.1 mV) is taken as no step, because each reading can be off by half a
digit.

At tt and 27 C, the detector bench on the extracted core of revision 8efffe1 gives a step of
20.5 mV and a gain of 18.62 dB at 900 MHz on both outputs. The tone-off level is the hold level
of the detector, 0.524 V for out_a and 0.526 V for out_b in that run. Outside test mode det_out
is high impedance and the voltmeter reads 0 V.

## Pass limits

The gain row of the specification requires at least 14 dB. The detector row holds the
difference between the gain predicted from the step and the true gain. Its worst figure over
the five locked corners and eight mismatch samples on the extracted core is 0.2025 dB (CI run
of revision a0b2e6c). This figure is the guard band on the gain, and one voltmeter digit on
the step is added to it, because the step is the difference of two readings.

An output passes when all of these hold:

- its step less one digit predicts a gain of at least 14.2025 dB, which at -30 dBm is a step
  of at least 8.4 mV (read as 14.27 dB),
- its disabled setting shows no step,
- the four settings show no selection fault.

The constant DETECTOR_ERROR_DB in lna/tester.py holds the 0.2025 dB, and the step limit is
derived from it with the law.

A step of two digits in a disabled setting means at least 7.7 mV on the disabled output, about
21 dB below the typical enabled output and well outside the 30 dB of the isolation row. The
disabled outputs read -0.03 mV at tt in the run above.

Note that the test reads the gain at 900 MHz in a single-output mode. On the extracted core at
revision 8efffe1 the ac bench puts the lowest gain of the band (at 1.0 GHz, dual mode) 0.54 dB
below that reading at tt and 0.46 dB below it at ff_hot. The band edge and the dual mode are
therefore covered by the ac row of the design and not by this test.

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
1,0,0,-30.0,0.5243,0.5449
1,0,1,-30.0,0.5258,0.5258
0,1,1,-30.0,0.5258,0.5464
0,1,0,-30.0,0.5243,0.5243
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
out_a: pass, gain 18.63 dB from a 20.6 mV step (at least 8.4 mV)
out_b: pass, gain 18.63 dB from a 20.6 mV step (at least 8.4 mV)
PASS
```

| Exit code | Meaning |
|---|---|
| 0 | both outputs pass |
| 1 | at least one output fails |
| 2 | the record or the calibration cannot be read, and nothing is printed to stdout |

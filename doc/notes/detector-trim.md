# Detector trim

The tester reads each output through the law step = vt ln I0(A / (k vt)), where k = n / r
holds the slope factor n of the follower and the coupling ratio r of its coupling MIM against
the follower gate. A single typical k is wrong at the crossings of transistor and capacitor
corners, where the two terms no longer cancel as they do at the locked corners. The trim has
two parts: a coupling MIM about 20 times the gate capacitance, so that r hardly moves, and a
correction of k for each part from its own tone-off reading,

    k_part = k exp(s (tone_off_v - reference_v))

with the slope s and the reference level of each output in lna/calibration.json.

## Circuit

| Device | Before | Now | Reason |
|---|---|---|---|
| C1, C2 (cap_mim_m3_1) | 8.5 x 8.5 um, bottom plate on the gate | 15.7 x 15.7 um, bottom plate on the output | about 500 fF against 24 fF of gate, so a MIM corner moves r by about 0.06 dB; the plate's 6 fF to substrate loads the output, not the gate |
| M7, M8 with M9, M10 (nfet_01v8) | one diode of W 0.42, L 6 | two stacked diodes of W 30, L 1 in weak inversion | the tone-off level follows the thresholds and not the bias resistor corner |

The gate bias of each follower is the voltage of the diodes fed from its sel line through the
200 kohm R3 or R4. A long single diode in strong inversion moved by about 45 mV between the
resistor corners at equal transistors, which swamped the 12 mV between ff and ss. Two diodes in
weak inversion move by a few mV with the current, so the tone-off level now spans 0.502 to
0.550 V from ss to ff and by 8 to 10 mV between resistor corners. The wire estimate on in_a and
in_b rises from 5 to 11 fF for the larger bottom plate.

The input capacitance of each output in normal mode is 30.0 to 31.0 fF at 1.8 V and 27 C
(24.1 fF before), bounded by the follower gate behind the coupling.

## k, n and r at each corner

detector_trim runs at 1.8 V and 27 C, without mismatch, with an 80 mV tone at each input. The
figures are out_a (out_b gives the same). k is solved from the step and the true amplitude, r
comes from an AC run at 900 MHz, and n = k r. The error is that of the typical k at tt.

| Corner | Before: k, n, r, error | Coupling only: k, n, r, error | Now: k, n, r, error | Tone-off level now |
|---|---|---|---|---|
| tt | 1.703, 1.463, 0.859, 0 dB | 1.526, 1.455, 0.954, 0 dB | 1.525, 1.456, 0.955, 0 dB | 0.520 V |
| ss, high passives | 1.688, 1.475, 0.874, -0.08 dB | 1.530, 1.467, 0.958, +0.03 dB | 1.531, 1.469, 0.959, +0.04 dB | 0.502 V |
| ff, low passives | 1.687, 1.424, 0.844, -0.08 dB | 1.492, 1.415, 0.948, -0.19 dB | 1.490, 1.415, 0.950, -0.20 dB | 0.550 V |
| ff, high passives | 1.591, 1.396, 0.877, -0.59 dB | 1.447, 1.389, 0.960, -0.46 dB | 1.445, 1.388, 0.960, -0.47 dB | 0.541 V |
| ss, low passives | 1.797, 1.508, 0.839, +0.47 dB | 1.581, 1.497, 0.947, +0.31 dB | 1.584, 1.502, 0.948, +0.33 dB | 0.510 V |

The runs are `signoff sim signoff/lna.toml detector_trim --corner
tt,ss_cold,ff_cold,ff_1v8_high_rc,ss_1v8_low_rc --samples 0 --at vdd=1.8 --at temp=27` on
the working tree ahead of revision 6bc301a, with the circuit of each column.

The larger coupling cut the r term from 0.38 dB to 0.11 dB between the capacitor corners, as
planned. The n term did not behave as the plan assumed. n moves with the transistor corner by
about 0.5 dB, but also by 0.16 to 0.2 dB with the resistor corner at equal transistors, because
the sink current from vbn follows the bias cell's resistor and sets how far into weak
inversion the follower runs. The tone-off level follows the thresholds, but a single reading
cannot separate the two terms of n, so the correction leaves the resistor term.

## Fit and result

`make calibration` fits s over samples 9 to 24 at tt, ss with high passives, ff with low
passives and both crossings (160 points of both outputs). It gave s = -1.238 /V with a
residual of 0.175 dB rms. The reference levels are those of the whole amplifier's typical
detector run, 0.5167 V for out_a and 0.5172 V for out_b, and the block keeps its own (0.5203 V)
because it lacks the supply package and the decoder of lna_top. The row detector_trim judges
samples 1 to 8, which the fit did not use, at the same five points.

| Corner | Untrimmed error, largest of 8 | Trimmed error, largest of 8 | Trimmed mean, sigma |
|---|---|---|---|
| tt | 0.025 dB | 0.060 dB | 0.031, 0.018 dB |
| ss, high passives | 0.044 dB | 0.218 dB | 0.186, 0.024 dB |
| ff, low passives | 0.226 dB | 0.147 dB | 0.121, 0.023 dB |
| ff, high passives | 0.484 dB | 0.301 dB | 0.270, 0.024 dB |
| ss, low passives | 0.338 dB | 0.245 dB | 0.217, 0.023 dB |

The trim brings the worst error of the block from 0.48 to 0.30 dB. It makes ss with high
passives worse, from 0.04 to 0.22 dB, because that corner's tone-off level reads it as slower
than its n is. The plan expected about 0.13 dB after the trim, and the resistor term of n is
the difference. Mismatch moves k by about 0.01 dB at each corner, so the spread is set by the
corners.

The row's limit is 0.40 dB, the detector term of the trimmed guard band. On the block the
largest mean + 3 sigma is 0.34 dB (ff with high passives). On the whole amplifier, in the
detector runs of `make guard-band` over 16 samples, the trimmed error in the direction that can
pass a low part has mean + 3 sigma of 0.397 dB at ss with high passives and 0.376 dB at ff with
high passives, against 0.554 dB untrimmed at ff with high passives. A first limit of 0.35 dB
failed against these runs and was raised to 0.40 dB. The tester limit falls from 17.67 dB
untrimmed to 17.52 dB (doc/tester.md, doc/notes/guard-band.md).

The figures are from `signoff run` of the row on the working tree ahead of revision 6bc301a
(the row then stood in a configuration of its own, with the same corners, samples and deck).

## Settling

benches/blocks/detector_block.sp now takes its supply from {vdd} and its vbn from lna_bias, so
it runs at any corner. At 1.8 V and 27 C det_out settles to 1% of an 80 mV step 457 ns after
entering test mode at tt, 565 ns at ss with high passives, 365 ns at ss with low passives and
559 ns at ff with high passives. At ss, 1.62 V and -40 C it takes 646 ns, and at ss, 1.62 V and
85 C 628 ns. The tone settles within 147 to 189 ns at all of them. The 500 fF coupling MIMs are
charged through the 200 kohm feed, so entry takes about twice its former time. The tester
procedure now waits 1 us, and the bench's own check on entry follows that figure. The block
bench's segments were lengthened to suit (tone at 1.11 us).

## Not done

A bias of the sink that does not follow the resistor corner, or a reading that tells the
resistor corner apart, would remove the remaining term. Neither was tried. The crossings
record (doc/notes/crossings.md) was made before this change and was not rerun.

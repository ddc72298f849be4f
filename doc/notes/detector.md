# Detector (lna_detector)

The detector turns the amplitude of the selected LNA output into a DC step at the test pin det_out. Each output is coupled by a MIM capacitor to the gate of its own NMOS source follower, whose body is on vss and which runs near weak inversion. Both followers share one source node (the hold node) with a hold MIM and a current sink mirrored from vbn. A transmission gate connects the hold node to det_out in test mode and isolates it otherwise.

The sink fixes the average follower current, so a tone of amplitude A at the output raises the hold node by Vt ln I0(r A / (n Vt)), where r = Cd / (Cd + Cp) is the coupling ratio of the coupling capacitor Cd against the capacitance Cp at the follower gate. The tester reads det_out with tone off and with tone on and inverts this law with one typical value of n.

## Gate bias and selection

Every follower has its own bias branch, fed by its sel line. When sel_a is high, a 200 kohm res_high_po carries about 3 uA from sel_a into a long diode-connected nfet. The diode voltage (1.2 V at tt) reaches the gate through a 50 kohm res_high_po, which is large against the gate capacitance at 900 MHz. When sel_a is low, the same two resistors hold the gate at vss, the follower gate sits more than 1 V below its operating point and the branch draws nothing. No inverter is needed.

The sel lines therefore act as the bias supply and must be full CMOS levels on the same vdd, which the decoder outputs are. The bias current is drawn from the sel line and not from vdd.

The diode places the hold node between 0.42 and 0.55 V at the corners run. There the nfet of the transmission gate conducts well even at 1.62 V, and the sink drain stays well above its saturation voltage of about 0.2 V. In normal mode the sink switch and the transmission gate are off, both gates are at vss and the cell draws leakage only.

## Ports

| Port | Direction | Use |
|---|---|---|
| in_a, in_b, in_c | input | LNA outputs out_a, out_b and out_c, AC-coupled |
| sel_a, sel_b, sel_c | input | CMOS, high biases that output's follower, all low in normal modes and at select code 11 |
| det_on, det_on_b | input | CMOS complementary, det_on high in test mode (sink on, gate closed) |
| vbn | input | NMOS mirror gate of the bias cell, one gate of load, no DC current |
| det_out | output | test pin, high impedance outside test mode |
| vdd, vss | supply | 1.62 to 1.98 V |

## Devices

| Device | Size | Reason |
|---|---|---|
| C1, C2 (cap_mim_m3_1) | 15.7 x 15.7 um, about 500 fF | coupling, about 20 times Cp, bottom plate on the output (first 8.5 x 8.5 um, 150 fF) |
| R1, R2 (res_high_po) | 0.35 x 48 um, 50 kohm | isolates the gate from the bias node |
| M1, M2 (nfet_01v8) | W 20, L 0.15, nf 4 | near weak inversion at the sink current, small gate capacitance |
| R3, R4 (res_high_po) | 0.35 x 200 um, 200 kohm | bias feed from sel, fast enough for the gate to settle at entry |
| M7, M8 over M9, M10 (nfet_01v8) | W 30, L 1 each | two stacked diodes in weak inversion that set the hold node near 0.5 V (first one diode of W 0.42, L 6) |
| C3 (cap_mim_m3_1) | 31 x 31 um, 1.94 pF | hold capacitor, ripple at det_out near 1% of the step |
| M3 (nfet_01v8) | W 2.2, L 1 | 18 uA sink from vbn (W 10, L 1 at 100 uA), W raised for the narrow-width threshold |
| M4 (nfet_01v8) | W 2, L 0.15 | sink switch, gate det_on |
| M5 (nfet_01v8) | W 4, L 0.15 | transmission gate nfet, carries the low hold level |
| M6 (pfet_01v8) | W 2, L 0.15 | transmission gate pfet |

Wire loads are estimated at 11 fF on in_a and in_b (5 fF before the larger coupling), 2 fF on each gate and bias node, 5 fF on the hold node and 10 fF on det_out.

The gate capacitance Cp was first estimated from the kit model's operating-point capacitances of M1 at 10 uA (gate to source, drain and body with overlaps, about 20 fF), plus 0.9 fF of poly resistor parasitic at the gate end and the 2 fF wire estimate. The bench measures it at the test-mode operating point as Cp = Cd (1/r - 1), where r = |v(gate_a) / v(in_a)| from an AC run at 900 MHz. At tt this gives r = 0.859 and Cp = 24.6 fF, so Cd/Cp is 6.1. At the low MIM corner (1.78 fF/um2, edge 0.055 um) Cd falls to 130 fF, which is still 5.3 times Cp. Because 1 - r is 0.14, a 15% move of Cd moves r by about 2% (0.2 dB).

## Results

Figures come from benches/blocks/detector_block.sp, which runs from the repository root and prints one `name = value` line per figure. The tone source sits behind 120 ohm with the mixer load of 400 fF in parallel with 1 kohm, det_out drives 10 Mohm in parallel with 10 pF, and vbn comes from an nfet_01v8 diode (W 10, L 1) fed by 100 uA at every corner. Both outputs carry the same tone. The tone steps at 900 MHz through source amplitudes of 92, 46 and 138 mV, then only the unselected output keeps it. The bench ends with `checks_failed = 0` and exit code 0 only if every check evaluated and passed. A missing line is a failure.

| Figure | tt, 27 C, 1.8 V | ss, -40 C, 1.62 V | ff, -40 C, 1.98 V |
|---|---|---|---|
| output amplitude A (mV) | 39.7, 79.4, 119.1 | 39.7, 79.4, 119.1 | 39.7, 79.4, 119.1 |
| step at det_out (mV) | 4.55, 16.84, 35.14 | 4.86, 18.02, 37.06 | 5.41, 19.98, 40.76 |
| n fitted at 80 mV | 1.51 | 1.60 | 1.52 |
| law against step at 40 mV | -3.3% | -6.7% | -7.6% |
| law against step at 120 mV | +6.1% | +7.8% | +8.0% |
| coupling ratio r | 0.859 | 0.854 | 0.859 |
| gate capacitance Cp (fF) | 24.6 | 25.7 | 24.6 |
| off reading (V) | 0.555 | 0.419 | 0.534 |
| off reading settled to 1% of the 80 mV step (ns after entry) | 269 | 253 | 228 |
| 80 mV reading settled to 1% (ns after tone on) | 157 | 145 | 161 |
| ripple at det_out, 80 mV (% of step, peak to peak) | 1.0 | 0.9 | 1.6 |
| ripple at the hold node, 80 mV (% of step) | 23 | 22 | 20 |
| reading with only the unselected output toned (% of step) | 0.002 | 0.002 | 0.002 |
| vdd current, test mode (uA) | 18.4 | 17.2 | 19.1 |
| sel line current, test mode (uA) | 2.9 | 2.4 | 3.9 |
| vdd current, normal mode (pA) | 8.5 | 6.6 | 12.4 |
| det_out against in_a, normal mode, 900 MHz (dB) | -172 | -173 | -175 |
| input capacitance, normal mode, 900 MHz (fF) | 24.1 | 24.0 | 24.4 |
| input capacitance, selected, 900 MHz (fF) | 26.2 | 26.9 | 26.1 |

The amplitude triples list the 40, 80 and 120 mV segments. Input b gives the same figures as input a to the printed precision, and its unselected gate sits at vss while a is read and the other way round. The settling times are taken on the raw det_out against a band of 1% of the 80 mV step, so the det_out ripple uses part of that band and the figures are conservative. The larger ripple at the hold node is filtered by the transmission gate into the 10 pF of the voltmeter.

The figures were made by these commands, run from the repository root with PDK_ROOT set:

| Corner | Command |
|---|---|
| tt | `make build/xschem/lna_detector.spice && mkdir -p build/detector && ngspice -b benches/blocks/detector_block.sp > build/detector/tt.log` |
| ss cold | `sed -e 's/sky130.lib.spice tt$/sky130.lib.spice ss/' -e 's/^\.temp 27$/.temp -40/' -e 's/^\.param supply=1.8$/.param supply=1.62/' benches/blocks/detector_block.sp > build/detector/ss_cold.sp && ngspice -b build/detector/ss_cold.sp > build/detector/ss_cold.log` |
| ff cold | `sed -e 's/sky130.lib.spice tt$/sky130.lib.spice ff/' -e 's/^\.temp 27$/.temp -40/' -e 's/^\.param supply=1.8$/.param supply=1.98/' benches/blocks/detector_block.sp > build/detector/ff_cold.sp && ngspice -b build/detector/ff_cold.sp > build/detector/ff_cold.log` |

A run takes about 80 s of CPU on one thread.

## Law and calibration

The step follows Vt ln I0(r A / (n Vt)) only with an effective n. In the kit's BSIM4 model the subthreshold slope of M1 is set by its own slope factor and not by the body effect alone, so the source transconductance is not I/Vt. The law with n fitted at 80 mV therefore lies 3 to 8% above the step at 40 mV and 6 to 8% below it at 120 mV. The error is smallest near the 70 to 100 mV that a -30 dBm tone gives at the typical output, which is where the tester calibrates. The fitted n moves from 1.51 to 1.60 between tt and ss at -40 C, and most of the change in the step between the three runs comes from Vt at -40 C.

## Design failures

| Case | Cause | Fix |
|---|---|---|
| Gate biased straight from sel (at vdd): det_out lagged the hold node by 0.1 V and the off reading took 497 ns | The hold node sat near 1.1 V, where the nfet of the transmission gate loses its drive to the body effect and the pfet is close to its threshold. At 1.62 V and -40 C the gate would not have conducted at all. | Local diode bias from sel, which puts the hold node near 0.5 V |
| Sink of W 1, L 1 gave 8.3 uA instead of 10 uA | The narrow device has a higher threshold than the W 10 reference | W trimmed |
| Off reading settled in 316 ns with a 15 uA sink and a 400 kohm feed | The hold node and the 10 pF voltmeter are charged by the follower's source transconductance (about 30 ns time constant), and the gate bias ramped slowly through the coupling capacitor | Feed lowered to 200 kohm, sink raised to 18 uA, 269 ns at tt |
| A 1.5 pF hold MIM with 20 kohm gate resistors gained only 20 ns | The voltmeter capacitance dominates the hold time constant, and the bias node is no AC ground, so 20 kohm cut r to 0.837 and Cd/Cp to 5.1 | Kept 2 pF and 50 kohm |
| Coupling MIM of 8 x 8 um | Only 5.4 times Cp at nominal and 4.8 times at the low MIM corner | 8.5 x 8.5 um |
| Outputs sat at 0 V in the first transient runs of the bench | The offset of a SIN source replaces its DC value in a transient | The first tone source carries the output level as its offset |

## Open points

The test-mode supply current is 18.4 uA from vdd plus 2.9 uA from the selected sel line at tt, against the 10 uA planned for the cell. The 10 pF of the voltmeter sets the speed, and the settling budget of 300 ns was kept instead. The off reading keeps 10% of margin to that budget at tt.

Only tt, ss at -40 C and ff at -40 C were run. The hot corners, 27 C at ss and ff, the passive crossings (the combined kit sections used here keep resistors and MIM at nominal) and mismatch were not run with this bench. At every corner the bench feeds vbn from an ideal 100 uA, while the bias cell's current moves with the corner, so the sink current and the settling time will follow it in the full circuit.

## Later change

The coupling MIMs were enlarged and the single gate-bias diode replaced by two stacked diodes,
so that the tester can correct the law from the tone-off reading (doc/notes/detector-trim.md).
The Results table above, the gate bias figures (3 uA, 1.2 V) and the settling budget of
300 ns describe the first sizing. The block bench now takes its supply from {vdd} and vbn
from lna_bias and runs under signoff at any corner, so the sed commands above no longer apply.

## Third follower

Output c has a follower of its own (C4, R5 and M11, fed by R6 and the diodes M12 over M13 from
sel_c), a copy of the trimmed follower of out_b with the same wire loads. Its source joins the
shared hold node. The decoder asserts at most one sel line: select code {det_sel1, det_sel0} = 00
reads out_a, 01 reads out_b and 10 reads out_c. Code 11 biases no follower, so the sink pulls
the hold node and det_out to vss (-5 uV at tt after 1 us, in a run of detector_trim with every
sel line low and the tone on in_a). Path C is read against the k calibrated on out_a and out_b
and has no trim reference of its own.

The block benches drive sel_c low from a kit inverter (a source at vss in detector_trim) and
load in_c like the other inputs, without a tone. The third follower moves their figures at tt
by about 0.001 dB:

| Figure at tt, 1.8 V, 27 C | Two followers | Three followers |
|---|---|---|
| detector_block, block_error_db | 0.2694 dB | 0.2705 dB |
| detector_block, block_error_trimmed_db | 0.2851 dB | 0.2862 dB |
| detector_block, step at 80 mV | 21.413 mV | 21.419 mV |
| detector_block, off reading settled to 1% | 456.2 ns | 456.3 ns |
| detector_block, vdd current in normal mode | 8.6 pA | 10.5 pA |
| detector_trim, step at 80 mV | 21.495 mV | 21.499 mV |
| detector_trim, k_true | 1.5250 | 1.5248 |
| detector_trim, block_error_db | 0 dB | 0.0010 dB |

The off readings (0.5189 V in detector_block, 0.5203 V in detector_trim) did not move. On the
whole amplifier at tt, benches/detector_c.sp reads out_c with only en_c high and code 10. Its
tone-off level equals that of out_b within 0.1 mV, and the reading predicts the gain of out_c
within 0.02 dB against the calibration made before path C was added. The figures come from
`signoff sim signoff/lna.toml BENCH --corner tt --samples 0` for detector_block, detector_trim
and detector_c.

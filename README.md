# temtap-lna

temtap-lna is a wideband, inductorless low-noise amplifier with three outputs for a multi-band
LTE receiver with carrier aggregation, drawn at transistor level on the open SKY130 PDK. It
gives at least 14 dB of voltage gain (2 Vout/Vs) from 0.4 to 1.0 GHz into each mixer input of
400 fF in parallel with 1 kohm, from a 50 ohm source behind 200 fF of pad. Static mode pins
enable any set of outputs A, B and C, and every pair of outputs stays within 27 mW. A detector
test mode reads the selected output onto a test pin, so a low-cost tester can check the gain
with one CW tone and a DC voltmeter.

The datasheet is doc/datasheet.md, and the production test procedure is doc/tester.md.

The input stage is a self-biased CMOS inverter with shunt feedback RF1, whose pfet current
is set by a reference, so its gm holds over supply and temperature. It drives two identical
inverter stages with feedback RF2 and a resistive load, which stay on in every mode, so the
input match and the noise figure hardly move between modes. Each output is an AC-coupled nmos
source follower, which drives its pin through an on-chip MIM, so its bias does not depend on
where the mixer returns its input. Output A follows the second stage out2a, and outputs B and
C are two followers on out2b, so the third output adds one follower current and no second
stage. The mode switches act on the followers only: a series pfet in the follower supply, an
nmos shunt that holds that supply at vss, and an nmos shunt on the follower source. The
follower gate has no shunt, so an off follower does not load the follower beside it with its
coupling MIM (doc/notes/off-follower.md). An on-chip array of damped nmos gate capacitance
decouples the supply, which the inverter stages use as their RF ground, from the package. The
topology follows "A Wideband Inductorless LNA for Inter-band and Intra-band Carrier
Aggregation in LTE-Advanced and 5G" (Gyaang, Lee, Kim), Sections III and IV.

## Block diagram

```
                 vbn, vbp, vbp2 (lna_bias: weak-inversion reference with start-up)
                    |                                          vdd -- lna_decap -- vss
rf_in --[C_in]--+-- lna_stage1 --out1--+-- lna_stage2 a --out2a-- lna_buffer a -||-+-- out_a
  |             |                      |                          lna_modesw a     |
 pad            +------ RF1 ------+    +-- lna_stage2 b --out2b-- lna_buffer b -||-+-- out_b
                                                         |        lna_modesw b     |
                                                         +------- lna_buffer c -||-+-- out_c
                                                                  lna_modesw c     |
                                                     lna_detector <----------------+-- det_out
en_a en_b en_c test_en det_sel1 det_sel0 -- lna_ctrl (sky130_fd_sc_hd cells)
                                         -- off_a off_b off_c det_on sel_a sel_b sel_c
```

The detector reads out_a at select code 00 (det_sel1, det_sel0), out_b at 01 and out_c at 10.
Code 11 biases no follower, so det_out reads low.

## Results

The table gives the worst figure of each row over the eight fixed-seed mismatch samples at
each locked corner, and for the rows without samples the figure of their one run. It comes
from the signoff run of `bash .ci/run` in a clean clone of revision 6fe2f8f, with lna_stage1,
both lna_stage2 and the three lna_modesw simulated from their extracted layouts (parallel
fingers merged, doc/notes/merged-fingers.md) and every other cell from its schematic, and is
written by doc/results_table.py from the run's spec/values.csv. The power row runs every process corner at 1.8 V and 27 C, so ss_cold and
ss_hot, and ff_cold and ff_hot, hold the same power figure. The detector row runs at 27 C, so
ss_cold and ss_hot give the same detector figure too. power_3sigma is the dual-output power at
ff with low passives, 1.8 V and 27 C over 32 mismatch samples as mean + 3 sigma. Rows
detector_tt, isolation_tt and model_gain_tt are the short typical rows that the planted faults
fail, and model_band and model_iip3 compare the model with the transistors over the band and
on IIP3. The project corners ff_1v8_high_rc and ss_1v8_low_rc are the crossings of transistor
and capacitor corners at the tester's 1.8 V and 27 C. The rows without a corner list of their
own run there too, and detector_trim and detector_untrimmed hold the detector block with and
without the per-part correction (lna_detector and lna_bias from their schematics, as neither is
drawn).

The locked rows hold modes A, B and A+B with output C present and off. The rows ending in _c
and _c_corners hold the modes with output C (C, A+C, B+C and A+B+C) with the specification's
limits: gain_c, s11_c and isolation_c over eight samples at every locked corner, iip3_bc (B and
C on together) and nf_c over eight samples at their worst corners and once at the others,
iip3_ac, detector_c, function_c and model_c. power_pairs_c holds the pairs with C to the 27 mW
of the power row, and power_three holds all three outputs to a budget of 29.3 mW as mean +
3 sigma over 32 samples. modesw_off_gate holds the gate of an off follower at vss.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_1v8_high_rc | ss_1v8_low_rc |
|---|---|---|---|---|---|---|---|---|
| gain | at least 14 dB | 18.53 | 17.7 | 18.69 | 18.56 | 16.21 |  |  |
| s11 | at most -9 dB | -12.34 | -11.22 | -10.04 | -13.81 | -12.09 |  |  |
| nf | at most 4 dB | 3.023 | 2.69 | 3.663 | 2.299 | 3.692 |  |  |
| iip3 | at least -12 dBm | -8.62 | -10.27 | -10.8 | -8.253 | -8.079 |  |  |
| isolation | at least 30 dB | 42.58 | 42.76 | 39.27 | 47.68 | 39.83 |  |  |
| detector | at most 1.5 dB | 0.03541 | 0.03444 | 0.03444 | 0.217 | 0.07267 |  |  |
| power | at most 27 mW | 21.47 | 18.8 | 18.8 | 25.32 | 25.32 |  |  |
| bandwidth | at least 2 GHz (stretch) | 1.123 | 1.037 | 0.9934 | 1.294 | 1.172 | 1.106 | 1.13 |
| iip3_stretch | at least -8 dBm (stretch) | -8.392 | -9.431 | -10.65 | -7.957 | -7.922 | -9.941 | -7.884 |
| function_tt | at least 14 dB | 19.85 |  |  |  |  |  |  |
| function | at least 14 dB | 19.85 | 19.42 | 20.37 | 19.56 | 17.39 | 21.25 | 18.7 |
| stability | at least 45 deg | 72.7 | 70.94 | 73.38 | 72.56 | 74.09 | 74.28 | 71.49 |
| startup | at most 5 us | 0.5471 | 1.682 | 0.8127 | 0.332 | 0.5111 | 0.5806 | 0.5156 |
| model | at most 0.5 dB | 0.07858 | 0.05824 | 0.04766 | 0.07428 | 0.0854 | 0.0266 | 0.09503 |
| logic | at most 0 | 0 |  |  |  |  |  |  |
| logic_reset | at most 0 | 0 |  |  |  |  |  |  |
| flow_slack | at least 0 ns | 0.3655 |  |  |  |  |  |  |
| flow_violations | at most 0 | 0 |  |  |  |  |  |  |
| supply_kick | at most 0.01 | 0.001371 | 0.001318 | 0.00135 | 0.001426 | 0.001471 |  |  |
| power_3sigma | at most 27 mW |  |  |  | 26.09 |  |  |  |
| detector_tt | at most 1.5 dB | 0.00605 |  |  |  |  |  |  |
| isolation_tt | at least 30 dB | 42.8 |  |  |  |  |  |  |
| gain_c | at least 14 dB | 18.54 | 17.7 | 18.7 | 18.56 | 16.21 |  |  |
| s11_c | at most -9 dB | -12.34 | -11.22 | -10.04 | -13.81 | -12.1 |  |  |
| isolation_c | at least 30 dB | 42.58 | 42.76 | 39.26 | 47.68 | 39.84 |  |  |
| power_pairs_c | at most 27 mW |  |  |  | 25.33 |  |  |  |
| power_three | at most 29.3 mW |  |  |  | 28.49 |  |  |  |
| iip3_bc | at least -12 dBm |  | -9.85 | -10.71 |  |  |  |  |
| iip3_bc_corners | at least -12 dBm | -8.345 |  |  | -7.955 | -7.792 |  |  |
| iip3_ac | at least -12 dBm | -8.392 |  |  |  |  |  |  |
| nf_c | at most 4 dB |  |  | 3.665 |  | 3.693 |  |  |
| nf_c_corners | at most 4 dB | 2.972 | 2.607 |  | 2.253 |  |  |  |
| detector_c | at most 1.5 dB | 0.007567 |  |  |  |  |  |  |
| detector_c_corners | at most 1.5 dB |  | 0.009315 |  | 0.1765 | 0.04996 |  |  |
| function_c | at least 14 dB | 19.85 | 19.41 | 20.36 | 19.56 | 17.39 | 21.24 | 18.7 |
| modesw_off_gate | at most 5 mV | 0.01008 | 1.856e-05 | 0.02381 | 0.002351 | 2.068 |  |  |
| model_band | at most 0.5 dB | 0.1312 | 0.1237 | 0.1125 | 0.2741 | 0.1713 |  |  |
| model_c | at most 0.5 dB | 0.07684 | 0.05335 | 0.04134 | 0.07428 | 0.0854 |  |  |
| model_iip3 | at most 1 dB | 0.1013 | 0.1425 | 0.1132 | 0.2237 | 0.0898 |  |  |
| model_gain_tt | at least 14 dB | 20.14 |  |  |  |  |  |  |
| detector_trim | at most 0.4 dB | 0.0602 | 0.2179 |  | 0.147 |  | 0.3003 | 0.2444 |
| detector_untrimmed | at most 1.5 dB | 0.02481 | 0.0443 |  | 0.2262 |  | 0.4838 | 0.3372 |

Every binding row and every project row is met at every locked corner after extraction. The
closest to their limits are the noise figure at ff_hot (3.692 dB against 4.0 dB), the input IP3
at ss_hot (-10.8 dBm against -12 dBm), S11 at ss_hot (-10.04 dB against -9 dB) and the power at
ff (25.32 mW against 27 mW, and 26.09 mW as mean + 3 sigma over 32 samples).
doc/notes/extraction.md gives what extraction cost each row and why: mostly capacitance at the
input and at out1 (S11 up to 2.4 dB worse, the upper -3 dB corner about 12% lower), and for the
power, the kit's models, which shift the threshold of a 5 um finger further at the fast
corners than that of one wide device. The design targets are met: S11 -10 dB; with the
estimated gate resistance of every drawn stage, which no sign-off run holds, the noise figure
is at most 3.73 dB over 32 samples at ss_hot and ff_hot (target 3.8 dB); the input IP3 has mean -
3 sigma of -10.65 dBm at ss_cold and -11.09 dBm at ss_hot over 32 samples (target -11.5 dBm);
and the power mean + 3 sigma is 26.24 mW (target 26.5 mW) (doc/notes/mismatch-32.md,
doc/notes/margins.md). The upper -3 dB corner misses its stretch goal at every corner. The
input IP3 is taken with -45 dBm tones and checked 10 dB lower, each level also run with the
tones inverted.

The typical figures (tt without mismatch), the minimum and maximum of every row, the plots
and the application notes are in the datasheet, doc/datasheet.md. The production test with
its pass limit is doc/tester.md. signoff/pending holds what is still open, and doc/notes/
holds each design failure met so far with its cause and fix.

![Gain and S11 at tt in every mode](doc/plots/ac_tt.png)

The plot is drawn by doc/plots/make_plots.py from the typical ac run of `make typical`.

### The drawn core

lna_stage1, lna_stage2 and lna_modesw are drawn in Magic by the short scripts in layout/,
which place the kit's devices with magic::gencell and wire them. `make layout` writes
build/layout/CELL.gds, which is never committed. The top places lna_stage2 and lna_modesw
twice and lna_modesw three times, so the paths share their drawings. signoff/lna_core.toml (kind analog) runs DRC
in the kit's KLayout deck and Magic's full rules, LVS against the schematics and the
extraction of all three cells, with one block row each at tt, ss_hot, ff_cold and ff_hot.
signoff/lna.toml names the same layouts in its [[cell]] entries, so every bench of every row
simulates their extracted netlists, while lna_bias, lna_buffer, lna_decap, lna_detector and
the decoder's kit cells stay schematic. The netlists that lna.toml simulates are Magic's
extraction as `signoff extract` writes it, with the parallel fingers of each device written
as one instance with m and mult equal to the finger count (`make merged`,
lna/merge_fingers.py), which keeps every figure at a given bias and the mismatch sigma of the
whole device and runs the transients about three times faster; signoff checks at every run
that each is an extraction of its cell (doc/notes/merged-fingers.md).

| Cell | Size | Contents |
|---|---|---|
| lna_stage1 | 156.5 x 161.9 um | DC-block bank of 16 MIM units (30 x 30 um) with the bottom plates on rf_in; nfet of 80 and pfet of 74 fingers of 5 um in two rows, with dummies at the ends; RF1 between the rows; pfet coupling of two 29 x 29 um units; pfet gate resistor above the rows |
| lna_stage2 | 102.0 x 104.0 um | inverter, coupling MIMs, RF2, load RL with its bank of four 30 x 30 um units |
| lna_modesw | 13.4 x 12.6 um | series pfet of 12 fingers, drain shunt of one 1 um finger on vdrain, source shunt of 4 fingers of 6 um at the src pin |

The block rows of signoff/lna_core.toml, each on its cell alone with its bias from a kit pfet
mirror unit at the typical current, without mismatch, from the run of `bash .ci/run` on
revision c55a250 with the redrawn lna_modesw (the same figures as on 82e55c4 and 1386dd3):

| Row | Limit | tt | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| stage1_gain, vout1/vin into both second stages as R and C, 0.4 to 1.0 GHz | at least 7 | 8.40 | 7.60 | 9.42 | 7.57 |
| stage2_gain, vout2/vout1 into the follower input at 0.7 GHz | at least 1.1 | 1.42 | 1.49 | 1.42 | 1.13 |
| modesw_drop, series pfet at 1.3 mA | at most 60 mV | 35.8 mV | 45.6 mV | 28.8 mV | 37.1 mV |

Magic's extraction puts 2057 fF of wiring capacitance in lna_stage1, 649 fF in lna_stage2 and
64 fF in lna_modesw, of which about 82 fF for every 30 x 30 um MIM unit is the overlap of its
plates that Magic adds beside the device (doc/notes/extraction.md).

In stage 1 the drains of each row sit on a centre strap and the sources on straps on both
sides, so the supply rails rather than out1 face the gate bars, and the out1 straps of both
rows meet on a metal-4 riser at the right. ng feeds the bottom gate bar of the nfet along its
length from the top-plate spine of the bank below it, and the top bar through metal-4 links
at the ends of the row. The right-hand link is the only place where ng crosses out1, on metal 4
over the metal-2 drain strap. Every gate finger
has a poly contact in line with it at both ends, on a poly bar that the script adds, because
the generator contacts alternate ends below 0.26 um. The faults met while drawing are in
doc/notes/layout-drawing.md, and what extraction cost each row in doc/notes/extraction.md.

The gate resistance of the drawn stages enters no sign-off run, because the kit's MOS models
have no gate resistance and extraction is capacitance only. It enters only through
`make gate-contacts`, which `make check` runs in CI: it reads the built GDS of lna_stage1 and
lna_stage2 with KLayout's Python module, fails on any finger without a poly contact in line
with it at both ends, and estimates the gate resistance of the drawn fingers (stage 1: 1.00 ohm
for the nfet, 1.36 ohm for the pfet; stage 2: 8.03 ohm and 11.16 ohm). `make gate-study`
(doc/notes/gate-resistance.md) puts a resistor in series with the gate of every extracted
finger and gives 0.040 to 0.042 dB of noise figure for stage 1 and 0.013 to 0.017 dB for each second
stage. lna_modesw is not checked, because its gates take only DC control levels. Its
multi-finger shunt and series pfet are strapped at both ends of their gate rows, but each
finger is fed from one end.

![lna_stage1](doc/plots/layout_lna_stage1.png)
![lna_stage2](doc/plots/layout_lna_stage2.png)
![lna_modesw](doc/plots/layout_lna_modesw.png)

The pictures are drawn from the built GDS by doc/layout_png.py (`make layout-plots`).

### Outside CI

| Command | What it runs | Record |
|---|---|---|
| `make crossings` | ac, noise, twotone, detector and the block benches at 15 crossings of process, supply, temperature and passives | doc/notes/crossings.md |
| `make samples32` | rows nf (ss_hot, ff_hot), iip3 (ss_cold, ss_hot) and power (ff_cold at 1.8 V, 27 C) with 32 mismatch samples, noise and two-tone with the estimated gate resistance | doc/notes/mismatch-32.md |
| `make returns` | noise and twotone with the mixer input returned to vss, AC-coupled and to 0.9 V | doc/notes/output-coupling.md |
| `make gate-study` | noise with the estimated gate resistance of the drawn stages | doc/notes/gate-resistance.md |
| `make calibration` | the typical detector calibration and its trim, fitted on the detector block over samples 9 to 24 at five corners, lna/calibration.json | doc/notes/detector-trim.md |
| `make guard-band` | ac over the supply and temperature grid at the tester's five process and passive corners with 16 mismatch samples, and the detector with 16 samples at three of them and without mismatch at the other two; doc/guard_band.py then writes lna/guard_band.json | doc/tester.md, doc/notes/guard-band.md |
| `make tester-record` | the tester's seven settings on lna_top at tt, written as the record tests/cases/tester_tt.csv by lna/tester_record.py | tests/cases/tester_tt.csv, doc/tester.md |
| `make schematic-rows` | every row with the drawn cells taken from their schematics | the schematic columns above |
| `make layout-plots` | the pictures of the drawn cells in doc/plots/ | |
| `make typical` | every bench at tt without mismatch, into build/signoff/typical | the typical figures of the datasheet |
| `make datasheet` | the plots and doc/datasheet.md from the whole run in build/signoff/lna and the typical runs (RUN and TYPICAL_RUN name them) | doc/datasheet.md |

Of these records, the calibration, the guard band, the tester record, the layout plot of
lna_modesw, the typical runs and the datasheet were made again with output C. The crossings, the 32-sample runs, the return study
and the gate study are of revisions before output C, each named in its record, and were not
rerun.

## Use

On a fresh machine of this project's kind (ngspice, xschem, Magic, Netgen, Yosys, OpenVAF, Icarus, OpenROAD with its flow scripts in $FLOW_HOME, KLayout, signoff and
the SKY130 PDK under $PDK_ROOT installed):

```
python3 -m pip install -r requirements.txt && make tt
bash .ci/run
```

The first command builds every netlist, the layouts and the decoder from source, runs the
typical benches and prints the table of results. The second is the test command: it installs
what it uses, builds everything, runs the pytest suite of the measurement code and the
decoder and the gate-contact check, then `signoff run signoff/lna_core.toml` and `signoff run
signoff/lna.toml`, and prints the pending list.

Eight faults are planted as [[fault]] entries, each a patch under tests/faults/ that signoff
applies to a copy. Each fails a short row, because a fault reruns its row at every corner and
sample of that row.

| Configuration | Fault | Row it fails |
|---|---|---|
| lna.toml | sel_a and sel_b crossed at the detector | detector_tt (one detector run at tt) |
| lna.toml | the gate of the source shunt of lna_modesw on vss instead of off, in the schematic and the drawing alike | isolation_tt (one ac run at tt) |
| lna.toml | the gate of the drain shunt of lna_modesw on vss instead of off, in the schematic and the drawing alike, so an off follower's supply floats | modesw_off_gate (one modesw_block run at each locked corner) |
| lna.toml | the follower coupling MIM entered as 2.8 x 2.8 um in place of 28 x 28 um | model_gain_tt (one model bench run at tt) |
| lna.toml | the two selection bits decoded in the wrong order in the decoder RTL | logic |
| lna_core.toml | the pg route of stage 1 drawn into the vdd rail | LVS |
| lna_core.toml | the stage-1 gate bars without their added contacts, which pass DRC and LVS | `make gate-contacts` |
| lna_core.toml | the stage-2 gate bars without their added contacts, so every finger is fed from one end | `make gate-contacts` |

### Model, decoder and tester

model/lna.va is a Verilog-A model of lna_top for OpenVAF (`make model` writes
build/model/lna.osdi). It follows the signal through the circuit: the input match as a
resistance and a capacitance, a second-order low corner, the stage-1 pole, the dual-mode dip
at out1 (the second follower loads out1 by an amount that changes with frequency), the cubic
of each path behind out1, where the circuit compresses, then the output pole and zero of each
path. A disabled output is attenuated by the isolation. The detector follows the law
vt ln I0(A/(k vt)) with its tone-off level, and the supply current follows the modes.

The model rows are one command bench, `python3 -m lna.model_bench`. At each corner it
simulates the front end (with the supply package and lna_decap), one output path and the
detector as blocks (benches/model/), fits the parameters over 0.1 to 3 GHz with the low corner
bounded below the band and the poles above it (lna/model_fit.py), takes the cubic from a
two-tone run of the front end at out1, runs the compiled model in the testbench surroundings,
and compares it with lna_top as transistors: the single-output gain at 0.7 GHz (row model),
the gain at 0.4, 0.7 and 1.0 GHz in every mode of the three outputs (row model_band), and the dual-mode
IIP3 at 800/900 MHz against a transistor two-tone run that the bench makes itself with the
tones and level of the twotone bench (row model_iip3). The fitted card of each corner is left
in its run folder as lna_fitted.model, and doc/model_curves.py draws P1dB and IIP3 over the
band from it. doc/notes/model-fit.md gives the fit's failures and fixes.

The decoder has a self-checking Icarus testbench (benches/logic/) that runs rtl/lna_ctrl.sv
and its Yosys netlist of kit cells against a reference table written apart from the RTL, over
all 64 input vectors and from unknown inputs (`make logic`). flow/run_flow.sh runs the stock
OpenROAD flow scripts on lna_ctrl with the sky130hd platform against a 10 ns virtual clock
with a 5% derate, times the routed result at the slow and fast Liberty corners, and counts
route DRC, GDS DRC, antenna and unrouted-net violations (`make flow`, results in build/flow).

doc/tester.md is the production test procedure: one CW tone, a DC voltmeter on det_out,
tone on minus tone off in seven settings of the mode and selection pins, which also catch a
crossed, stuck or doubled selection, and the gain through the committed calibration, whose law constant is
corrected for each part from its own tone-off reading (`python3 -m lna.tester RECORD.csv`,
doc/notes/detector-trim.md). Its pass limit is 14 dB plus a guard band of three
terms from recorded runs (`make guard-band`, written into lna/guard_band.json and the tables of
doc/tester.md by doc/guard_band.py): the detector error, the offset from the 900 MHz
single-output reading to the band and mode minimum, and the drop to the worst supply and
temperature. The detector term is the limit of the project row detector_trim, which holds
the corrected error of the detector block at tt, ss_cold, ff_cold and both crossings of
transistor and capacitor corners (project corners ff_1v8_high_rc and ss_1v8_low_rc) at the
tester's 1.8 V and 27 C over eight samples, while detector_untrimmed prints the error with
the typical constant. doc/tester.md gives the guard band with and without the correction.
With the merged netlists the whole amplifier's trimmed detector error reaches 0.406 dB at
ff_1v8_high_rc and 0.408 dB at ss_1v8 (mean + 3 sigma over 32 samples), above that 0.40 dB
term, so the trimmed limit is short of its bound by about 0.008 dB there, while the per-finger
netlist gives 0.386 dB at ff_1v8_high_rc over 32 samples; this is open (pending row
guard-band-trimmed, doc/notes/guard-band.md).

signoff labels every figure of signoff/lna.toml "schematic" in its tables, although the
drawn cells are simulated from their extractions (pending row netlist-label, a tool
limitation). The figures of this README say which cells were extracted.

signoff is a tool this project needs. It is the project's sign-off, and only SIGNOFF PASS on
the last line of `signoff run` is signed off. While items stand in signoff/pending the run
ends with SIGNOFF OPEN.

## Ports of lna_top

| Port | Direction | Use |
|---|---|---|
| rf_in | input | RF input pad, 50 ohm source behind 200 fF |
| out_a, out_b, out_c | output | mixer inputs, 400 fF in parallel with 1 kohm each; AC-coupled on chip (7.2 pF), so the 1 kohm may return to vss, to any DC level, or through a capacitor; 18 kohm to vss holds the pin's DC level |
| det_out | output | detector test pin, read by a DC voltmeter (10 Mohm, 10 pF), high impedance outside test mode |
| en_a, en_b, en_c | input | output enables, CMOS levels |
| test_en | input | detector on |
| det_sel1, det_sel0 | input | detector selection: 00 reads out_a, 01 out_b, 10 out_c, 11 none |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C; the benches feed vdd through 1 nH and 0.5 ohm of package, against which lna_decap (about 310 pF behind 1.2 ohm) is sized, and tie vss directly to the ground of the source, pad and loads with no package; the input stage's nfet source is on vss, so ground inductance degrades the input match (S11 fails its limit with 1 nH and 0.5 ohm there): keep the ground return short and check it before use |

Every set of outputs may be enabled. The specification's rows hold modes A, B and A+B with
output C present and off, and the project rows of path C hold modes C, A+C, B+C and A+B+C
with the same limits. Every pair stays within the 27 mW of the power row, while all three
outputs draw about one follower current more (row power_three, a budget of 29.3 mW).

The mode pins must be driven at all times. A floating pin is an integration error. A mode
change steps each switched pin through its coupling capacitor by about the follower's source
level, down when the output turns off and up when it turns on, and the mixer's return brings
it back (function.pin_min_v and pin_max_v). The detector is read in a single-output mode
(each output enabled with its own select code) as the reading with the tone on minus the
reading with the tone off, and the amplitude follows from the calibration in
lna/calibration.json, made by `make calibration`: the typical constant, corrected for the part
from the tone-off reading of the same setting. Wait at least 1 us after a setting change and
after the tone before each reading.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (lna_decap, lna_bias, lna_stage1, lna_stage2, lna_buffer, lna_modesw, lna_detector) and xschemrc |
| spice/ | lna_top.spice, hand-written |
| rtl/ | lna_ctrl.sv and its Yosys mapping to a transistor netlist of kit cells |
| flow/ | the OpenROAD flow set-up of lna_ctrl and flow/run_flow.sh |
| model/ | lna.va, the Verilog-A model |
| layout/ | Magic scripts of the drawn cells (lna_stage1, lna_stage2, lna_modesw) |
| benches/ | ngspice testbenches of every row, the shared surroundings, benches/core/ for the block rows of the drawn cells, benches/blocks/ for block benches, benches/model/ for the model fit, benches/logic/ for the decoder testbench, benches/probe_top.py (writes the probed top of the stability bench), benches/sweeps.mk and benches/gate_study.py (runs outside CI) |
| lna/ | measurement code (numpy, scipy, scikit-rf), the gate-contact check (KLayout's Python module), the detector calibration, the model fit and bench, the tester computation and its generated guard band (guard_band.json) |
| signoff/ | lna.toml (every row, kind models), lna_core.toml (the drawn cells, kind analog), the copy of the locked limits, pending list |
| tests/ | pytest suite, tests/cases/ (inputs the project writes), tests/faults/ (planted faults) |
| doc/ | datasheet.md and its generator datasheet.py (with the template datasheet.md.in), tester.md, design_review.rst, notes/ (design failures with cause and fix, and the records of the runs outside CI), plots/ and the scripts that draw them, guard_band.py, model_curves.py, results_table.py, bench_times.py, layout_png.py |

## CI run time

A whole `bash .ci/run` of revision feb91d3 in a clean clone with an empty HOME took 1465 s
(24.4 minutes) of wall time on 8 cores and ended SIGNOFF PASS for lna_core and SIGNOFF PASS
for lna, with exit code 0: the pytest suite (611 tests, 110 s), lna_core (DRC, LVS, pex, its
four block rows and three planted faults), the lna spec check (40 items) in 1217 s and its five
planted faults in 66 s. Its spec/values.csv is identical to that of the run of revision
6fe2f8f that the results table comes from, which took 2321 s (38.7 minutes) on the same
machine earlier the same day, with the spec check in 1936 s and the faults in 72 s; the same
benches summed 255.3 minutes there and 159.8 minutes here (the detector bench 90.1 and 45.2),
so the machine's speed moved by up to a factor of two between the two runs. After 6fe2f8f,
revision feb91d3 changed only documents (the datasheet's template and the run description in
doc/guard_band.py among them), the guard band's detector sample count (outside CI) and the
pending list. The last run, of revision 7049300 (the finger merge in one pass with the same
netlists, a test of the merge that drives an AC source, and the guard band's sample count
taken from its variable), took 1638 s (27.3 minutes) with exit code 0 and SIGNOFF PASS for
both, the spec check in 1381 s and the faults in 78 s, and its spec/values.csv is again
identical.

The CI run of revision c55a250 took 6361 s on this machine, and on the CI machine the same
revision was cut at 7200 s during the lna spec check. The change since is the netlist of the
drawn cells: Magic extracts every finger as a device of its own, 273 BSIM4 instances in the
drawn core of the whole amplifier, and lna.toml now simulates the same extraction with the
parallel fingers of each device written as one instance (31 in all), with the same figures at
any bias and the same mismatch sigma (doc/notes/merged-fingers.md). The transients run about
three times faster with the same time points and Newton iterations; no bench, window, step or
row was changed.

The benches of the lna spec check of feb91d3, from the times at which each run folder's files
were written (doc/bench_times.py on the run's spec folder). The runs share the 8 cores, so the
summed run time is CPU time rather than wall time, and the spec check's wall time is close to
the sum over 8.

| Bench | Runs | Summed run time (min) | Longest run (s) |
|---|---|---|---|
| detector | 41 | 45.2 | 86 |
| twotone | 47 | 40.7 | 86 |
| twotone_bc | 19 | 19.5 | 78 |
| function | 7 | 14.6 | 181 |
| detector_trim | 40 | 11.1 | 22 |
| model | 7 | 7.3 | 75 |
| stability | 7 | 6.1 | 61 |
| detector_c | 4 | 3.1 | 55 |
| ac | 47 | 2.6 | 4 |
| power | 64 | 2.6 | 3 |
| power_c | 32 | 1.8 | 4 |
| noise | 40 | 1.5 | 3 |
| flow | 1 | 1.5 | 90 |
| twotone_ac | 1 | 0.9 | 56 |
| noise_c | 19 | 0.8 | 3 |
| startup | 7 | 0.4 | 5 |
| modesw_block | 5 | 0.1 | 1 |
| logic | 1 | 0.0 | 0 |

The benches that the rows of the locked limits need (detector, twotone, function, model,
stability, ac, power, noise, startup, flow and logic, at the five locked corners and at the two
project corners that every row without a corner list also runs; several project rows read
their figures from the same runs) sum 122.5 of the 159.8 minutes, about 15 minutes of spec
check on 8 cores. The benches of project rows alone (twotone_bc 19.5, detector_trim 11.1,
detector_c 3.1, power_c 1.8, twotone_ac 0.9, noise_c 0.8, modesw_block 0.1 minutes) sum 37.3
minutes, about 5 minutes of wall time. In the slower run of 6fe2f8f the same two shares were
214.6 and 40.7 of 255.3 minutes, and the whole run took 38.7 minutes, above the 30. What was
cut before to hold the time: the function bench's step went from 5 to 10 ps
(doc/notes/bench-time.md) and the model's two-tone records from 70 to 60 ns
(doc/notes/model-fit.md). What would save more without easing a row: a configuration of its
own for the two project corners of the detector trim, whose rows are the only ones that need
them, would save the function, stability, startup, model, ac and two-tone runs there, 9.9
summed minutes in the run of feb91d3 (13.6 in that of 6fe2f8f), about a minute of wall time.

The faults of lna reran one row each, timed from their folders in the CI run of feb91d3
(patch, build and run): crossed_detector_select one detector run (62 s),
follower_coupling_cap_decimal one model bench run (52 s), output_shunt_gate_on_vss one ac run
with its layout rebuilt, extracted and merged (11 s), drain_shunt_gate_on_vss five
modesw_block runs with the same rebuild (7 s) and crossed_select_lines the logic bench (3 s);
signoff gave 66 s for the five.

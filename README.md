# temtap-lna

temtap-lna is a wideband, inductorless, dual-output low-noise amplifier for a multi-band LTE
receiver with carrier aggregation, drawn at transistor level on the open SKY130 PDK. It
gives at least 14 dB of voltage gain (2 Vout/Vs) from 0.4 to 1.0 GHz into each of two mixer
inputs of 400 fF in parallel with 1 kohm, from a 50 ohm source behind 200 fF of pad. Static
mode pins select output A, output B or both. A detector test mode reads the selected output
onto a test pin, so a low-cost tester can check the gain with one CW tone and a DC voltmeter.

The input stage is a self-biased CMOS inverter with shunt feedback RF1, whose pfet current
is set by a reference, so its gm holds over supply and temperature. It drives two identical
inverter stages with feedback RF2 and a resistive load, which stay on in every mode, so the
input match and the noise figure are the same in single and dual mode. Each second stage
drives an AC-coupled nmos source follower, which drives its pin through an on-chip MIM, so
its bias does not depend on where the mixer returns its input. The mode switches act on the
followers only (a series pfet in the follower supply and nmos shunts on its gate and output).
An on-chip array of damped nmos gate capacitance decouples the supply, which the inverter
stages use as their RF ground, from the package. The topology follows "A Wideband
Inductorless LNA for Inter-band and Intra-band Carrier Aggregation in LTE-Advanced and 5G"
(Gyaang, Lee, Kim), Sections III and IV.

## Block diagram

```
                 vbn, vbp, vbp2 (lna_bias: weak-inversion reference with start-up)
                    |                                          vdd -- lna_decap -- vss
rf_in --[C_in]--+-- lna_stage1 --out1--+-- lna_stage2 a --out2a-- lna_buffer a -||-+-- out_a
  |             |                      |                          lna_modesw a     |
 pad            +------ RF1 ------+    +-- lna_stage2 b --out2b-- lna_buffer b -||-+-- out_b
                                                                  lna_modesw b     |
                                                     lna_detector <----------------+-- det_out
en_a en_b test_en det_sel -- lna_ctrl (sky130_fd_sc_hd cells) -- off_a off_b det_on sel_a sel_b
```

## Results

### At typical

These figures come from the schematic netlists (estimated wire loads, no layout extracted),
from the run `make tt` of revision b332a71, which calls `signoff sim signoff/lna.toml BENCH
--corner tt` for each bench. The typical column is the run without mismatch, and the range
column covers the eight fixed-seed mismatch samples of the rows that have them.

| Row | Limit | Typical | Mismatch range at tt | Bench |
|---|---|---|---|---|
| gain, each active output, every mode | at least 14 dB | 18.5 dB | 18.0 to 18.8 dB | ac |
| S11, every mode | at most -9 dB | -13.5 dB | -13.6 to -13.1 dB | ac |
| noise figure, single-output modes | at most 4.0 dB | 2.95 dB | 2.88 to 3.11 dB | noise |
| input IP3, dual mode | at least -12 dBm | -8.96 dBm | -9.25 to -8.57 dBm | twotone |
| isolation at 1 GHz, single-output modes | at least 30 dB | 39.6 dB | 39.4 to 39.6 dB | ac |
| detector gain error (calibrated at this corner) | at most 1.5 dB | 0.009 dB | 0.011 to 0.036 dB | detector |
| dual-mode power at 1.8 V, 27 C | at most 27 mW | 21.7 mW | 19.9 to 22.6 mW | power |
| upper -3 dB corner (stretch) | at least 2.0 GHz | 1.26 GHz | | ac |
| input IP3 (stretch) | at least -8 dBm | -8.96 dBm | | twotone |
| whole circuit with its logic, every mode change | at least 14 dB | 19.4 dB | | function |
| phase margin, every loop, source and open input | at least 45 deg | 73.2 deg | | stability |
| ringing at out1 after a supply kick (project row) | at most 0.01 | 0.0016 | | stability |
| start-up settling after the supply ramp | at most 5 us | 0.39 us | | startup |

The input IP3 is taken with -45 dBm tones and checked 10 dB lower, each level also run with
the tones inverted (doc/notes/iip3-cubic-range.md). The first revision's -7.8 dBm at tt was
read at -30 dBm, where a fifth-order term still cancels part of the IM3 products, so the
stretch goal of -8 dBm is not shown at tt.

![Gain and S11 at tt in every mode](doc/plots/ac_tt.png)

The plot is drawn by doc/plots/make_plots.py from the typical ac run that `make tt` leaves
in build/.

### Over the corners

The table gives the worst figure of each row over the eight fixed-seed mismatch samples at
each locked corner (the stretch rows and those without samples, from their one run). It comes
from the signoff run of `bash .ci/run` on revision a169fe4, on the schematic netlists
with the supply package in every bench, and was written by doc/results_table.py from that
run's spec/values.csv. ss_cold and ss_hot, and ff_cold and ff_hot, hold the same power figure,
because the power row runs every process corner at 1.8 V and 27 C; the detector row runs at
27 C, so ss_cold and ss_hot give the same detector figure too.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| gain | at least 14 dB | 18 | 17.21 | 18.42 | 17.67 | 15.5 |
| s11 | at most -9 dB | -13.14 | -12.64 | -10.95 | -13.73 | -12.53 |
| nf | at most 4 dB | 3.106 | 2.749 | 3.712 | 2.406 | 3.923 |
| iip3 | at least -12 dBm | -9.249 | -11.74 | -11.36 | -8.476 | -8.027 |
| isolation | at least 30 dB | 39.42 | 39.96 | 36.06 | 44.02 | 36.14 |
| detector | at most 1.5 dB | 0.03553 | 0.1602 | 0.1602 | 0.08242 | 0.2283 |
| power | at most 27 mW | 22.56 | 20.05 | 20.05 | 26.1 | 26.1 |
| bandwidth | at least 2 GHz (stretch) | 1.258 | 1.171 | 1.115 | 1.436 | 1.288 |
| iip3_stretch | at least -8 dBm (stretch) | -8.96 | -9.718 | -10.74 | -8.332 | -7.818 |
| function_tt | at least 14 dB | 19.42 |  |  |  |  |
| function | at least 14 dB | 19.42 | 19.19 | 20.09 | 18.88 | 16.73 |
| stability | at least 45 deg | 73.16 | 71.09 | 73.75 | 73.21 | 74.85 |
| startup | at most 5 us | 0.3879 | 0.9466 | 0.6033 | 0.1769 | 0.305 |
| supply_kick | at most 0.01 | 0.001551 | 0.001487 | 0.001525 | 0.001601 | 0.001659 |

Every binding row is met at every locked corner. The noise figure at ff_hot (at most 3.92 dB)
and the input IP3 at ss_cold and ss_hot (at least -11.74 and -11.36 dBm) are the closest to
their limits. The design targets that leave room for extraction (noise figure 3.8 dB at tt,
ss_cold, ss_hot and ff_cold and 4.0 dB at ff_hot, S11 -10 dB, power 26.5 mW at ff) are met,
and the intercept target of -11.5 dBm is missed at ss_cold by 0.24 dB
(doc/notes/iip3-cubic-range.md). The upper -3 dB corner misses its stretch goal at every
corner.

The gate resistance of the stage-1 devices enters no sign-off run, because the kit's MOS
models have no gate resistance and extraction is capacitance only. It enters only through the
recorded estimate of `make gate-study` (doc/notes/stage1-input-estimates.md): with the planned
5 um fingers contacted at both ends it adds about 0.04 dB to the noise figure.

The rows of the model, the logic bench and the logic flow have no figure yet. They and every
part of the specification that is not built yet stand in signoff/pending with their reasons,
and doc/notes/ holds each design failure met so far.

### Outside CI

| Command | What it runs | Record |
|---|---|---|
| `make crossings` | ac, noise, twotone, detector and the block benches at 15 crossings of process, supply, temperature and passives | doc/notes/crossings.md |
| `make samples32` | rows nf and iip3 with 32 mismatch samples at ss_hot and ff_hot | doc/notes/mismatch-32.md |
| `make returns` | noise and twotone with the mixer input returned to vss, AC-coupled and to 0.9 V | doc/notes/output-coupling.md |
| `make gate-study` | noise with the estimated stage-1 gate resistance | doc/notes/stage1-input-estimates.md |
| `make calibration` | the typical detector calibration, lna/calibration.json | |

## Use

On a fresh machine of this project's kind (ngspice, xschem, Yosys, signoff and the SKY130
PDK under $PDK_ROOT installed):

```
python3 -m pip install -r requirements.txt && make tt
bash .ci/run
```

The first command builds every netlist and the decoder from source, runs the typical
benches and prints the table of results. The second is the test command: it installs what
it uses, builds everything, runs the pytest suite of the measurement code and the decoder,
then `signoff run signoff/lna.toml`, and prints the pending list.

Two circuit faults are planted as [[fault]] entries of signoff/lna.toml, each a patch under
tests/faults/ that signoff applies to a copy: sel_a and sel_b crossed at the detector (must
fail the detector row) and the gate of an output shunt in lna_modesw labelled vss instead of
off (must fail the isolation row).

signoff is a tool this project needs. It is the project's sign-off, and only SIGNOFF PASS on
the last line of `signoff run` is signed off. While items stand in signoff/pending the run
ends with SIGNOFF OPEN.

## Ports of lna_top

| Port | Direction | Use |
|---|---|---|
| rf_in | input | RF input pad, 50 ohm source behind 200 fF |
| out_a, out_b | output | mixer inputs, 400 fF in parallel with 1 kohm each; AC-coupled on chip (7.2 pF), so the 1 kohm may return to vss, to any DC level, or through a capacitor; 18 kohm to vss holds the pin's DC level |
| det_out | output | detector test pin, read by a DC voltmeter (10 Mohm, 10 pF), high impedance outside test mode |
| en_a, en_b | input | output enables, CMOS levels |
| test_en | input | detector on |
| det_sel | input | 0 reads out_a, 1 reads out_b |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C; the benches feed vdd through 1 nH and 0.5 ohm of package, against which lna_decap (about 310 pF behind 1.2 ohm) is sized |

| en_a | en_b | Mode |
|---|---|---|
| 0 | 0 | both outputs off, amplifier stages and bias on |
| 1 | 0 | output A |
| 0 | 1 | output B |
| 1 | 1 | dual output |

The mode pins must be driven at all times. A floating pin is an integration error. The
detector is read in a single-output mode (en_a with det_sel = 0, or en_b with
det_sel = 1) as the reading with the tone on minus the reading with the tone off, and the
amplitude follows from the committed typical calibration in lna/calibration.json, made by
`make calibration`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (lna_decap, lna_bias, lna_stage1, lna_stage2, lna_buffer, lna_modesw, lna_detector) and xschemrc |
| spice/ | lna_top.spice, hand-written |
| rtl/ | lna_ctrl.sv and its Yosys mapping to a transistor netlist of kit cells |
| benches/ | ngspice testbenches of every row, the shared surroundings, benches/blocks/ for block benches, benches/probe_top.py (writes the probed top of the stability bench), benches/sweeps.mk and benches/gate_study.py (runs outside CI) |
| lna/ | measurement code (numpy, scipy, scikit-rf) and the detector calibration |
| signoff/ | configuration, the copy of the locked limits, pending list |
| tests/ | pytest suite, tests/cases/ (inputs the project writes), tests/faults/ (planted faults) |
| doc/ | design_review.rst, notes/ (design failures with cause and fix, and the records of the runs outside CI), plots/, results_table.py |

## CI run time

A whole `bash .ci/run` of revision a169fe4 in a fresh clone with an empty HOME took
17.7 minutes of wall time and 97 minutes of CPU on 8 cores, and ended SIGNOFF OPEN with exit
code 0. The spec check took 461 s and the two planted faults 539 s, because each fault reruns
its row at every corner and sample. On a machine of 2 cores it is expected to take about three
times as long.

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
drives an AC-coupled nmos source follower. The mode switches act on the followers only (a
series pfet in the follower supply and nmos shunts on its gate and output). The topology
follows "A Wideband Inductorless LNA for Inter-band and Intra-band Carrier Aggregation in
LTE-Advanced and 5G" (Gyaang, Lee, Kim), Sections III and IV.

## Block diagram

```
                 vbn, vbp, vbp2 (lna_bias: weak-inversion reference with start-up)
                    |
rf_in --[C_in]--+-- lna_stage1 --out1--+-- lna_stage2 a --out2a-- lna_buffer a --+-- out_a
  |             |                      |                          lna_modesw a   |
 pad            +------ RF1 ------+    +-- lna_stage2 b --out2b-- lna_buffer b --+-- out_b
                                                                  lna_modesw b   |
                                                     lna_detector <--------------+-- det_out
en_a en_b test_en det_sel -- lna_ctrl (sky130_fd_sc_hd cells) -- off_a off_b det_on sel_a sel_b
```

## Results at typical

All figures come from the schematic netlists (estimated wire loads, no layout extracted),
from the run `make tt` of this revision, which calls `signoff sim signoff/lna.toml BENCH
--corner tt` for each bench. The typical column is the run without mismatch, and the range
column covers the eight fixed-seed mismatch samples of the rows that have them.

| Row | Limit | Typical | Mismatch range at tt | Bench |
|---|---|---|---|---|
| gain, each active output, every mode | at least 14 dB | 18.8 dB | 17.9 to 19.2 dB | ac |
| S11, every mode | at most -9 dB | -17.1 dB | -17.3 to -16.4 dB | ac |
| noise figure, single-output modes | at most 4.0 dB | 3.26 dB | 3.18 to 3.44 dB | noise |
| input IP3, dual mode | at least -12 dBm | -7.8 dBm | -8.4 to -7.6 dBm | twotone |
| isolation at 1 GHz, single-output modes | at least 30 dB | 41.9 dB | 40.6 to 41.8 dB | ac |
| detector gain error (calibrated at this corner) | at most 1.5 dB | 0.00 dB | 0.017 to 0.080 dB | detector |
| dual-mode power at 1.8 V, 27 C | at most 27 mW | 21.5 mW | 20.3 to 22.0 mW | power |
| upper -3 dB corner (stretch) | at least 2.0 GHz | 1.31 GHz | | ac |
| input IP3 (stretch) | at least -8 dBm | -7.8 dBm | | twotone |
| whole circuit with its logic, every mode change | at least 14 dB | 19.7 dB | | function |
| phase margin, every loop, source and open input | at least 45 deg | 71.5 deg | | stability |
| start-up settling after the supply ramp | at most 5 us | 0.39 us | | startup |

![Gain and S11 at tt in every mode](doc/plots/ac_tt.png)

The plot is drawn by doc/plots/make_plots.py from the typical ac run that `make tt` leaves
in build/.

Over the corners of signoff/lna.limits.toml (tt, ss_cold, ss_hot and ff_cold, each with
eight mismatch samples) every binding row on transistors is met on the schematic in the
signoff run of this revision: the gain stays at or above 17.4 dB, S11 at or below -13.0 dB,
the noise figure at or below 3.96 dB (ss_hot), the input IP3 at or above -11.9 dBm (ss_hot),
the isolation at or above 38.0 dB, the detector error at or below 0.21 dB and the dual power
at or below 25.5 mW (ff with low resistors, 1.8 V, 27 C). The noise figure and the input IP3
at ss_hot are the closest to their limits. The upper -3 dB corner (1.16 to 1.50 GHz) misses
its stretch goal at every corner. The rows of the model, the logic bench and the logic flow
have no figure yet. They and every part of the specification that is not built yet stand in
signoff/pending with their reasons, and doc/notes/ holds each design failure met so far.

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

signoff is a tool this project needs. It is the project's sign-off, and only SIGNOFF PASS on
the last line of `signoff run` is signed off. While items stand in signoff/pending the run
ends with SIGNOFF OPEN.

## Ports of lna_top

| Port | Direction | Use |
|---|---|---|
| rf_in | input | RF input pad, 50 ohm source behind 200 fF |
| out_a, out_b | output | mixer inputs, 400 fF in parallel with 1 kohm to vss each |
| det_out | output | detector test pin, read by a DC voltmeter (10 Mohm, 10 pF), high impedance outside test mode |
| en_a, en_b | input | output enables, CMOS levels |
| test_en | input | detector on |
| det_sel | input | 0 reads out_a, 1 reads out_b |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |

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
| xschem/ | leaf schematics (lna_bias, lna_stage1, lna_stage2, lna_buffer, lna_modesw, lna_detector) and xschemrc |
| spice/ | lna_top.spice, hand-written |
| rtl/ | lna_ctrl.sv and its Yosys mapping to a transistor netlist of kit cells |
| benches/ | ngspice testbenches of every row, benches/blocks/ for block benches |
| lna/ | measurement code (numpy, scipy, scikit-rf) and the detector calibration |
| signoff/ | configuration, the copy of the locked limits, pending list |
| tests/ | pytest suite, tests/cases/ (inputs the project writes) |
| doc/ | design_review.rst, notes/ (design failures with cause and fix) |

## CI run time

A whole `bash .ci/run` of this revision's circuits took 11.5 minutes of wall time and
79 minutes of CPU on 8 cores, about 4 of those minutes in the planted fault, which reruns the
detector row at every corner and sample. On a machine of 2 cores it is expected to take
about three times as long.

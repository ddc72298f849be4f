# Model fit over the band

## Design

model/lna.va follows the signal through lna_top. The input match is a resistance and a
capacitance at rf_in. A second-order low corner with its own quality factor stands for the
coupling capacitors, followed by the stage-1 pole and the gain to out1. Each follower that is
switched on changes the load of its second stage and, through it, out1. With two outputs
enabled, out1 therefore moves by a band-pass shape (depth, centre and quality factor), and
every further follower adds the same shape again. The cubic of each path acts on that out1
signal, so it sits behind the stage-1 pole, and the output pole and zero of each path come
after it.

Paths b and c are two followers on the one second-stage node out2b. Path b is fitted apart
from path a, because out2b also carries the follower of c. With c off, out_b alone lies 0.14 dB
below out_a alone at 0.4 GHz, 0.19 dB at 1.0 GHz and 0.62 dB at 3 GHz in the front block at
tt. Path c takes the values of path b, since it is the same follower on the same node, and
the two outputs agree within 0.001 dB in every mode of the front block and of lna_top. With b
and c both on, the second follower loads out2b, and both paths take a shelf (level, zero and
pole) on top of the out1 shape. At tt the shelf is -0.01 dB at 0.4 GHz, +0.05 dB at 1.0 GHz
and +0.28 dB at 3 GHz.

| Outputs enabled | out1 shape | Shelf |
|---|---|---|
| one | none | none |
| a and b, a and c | once | none |
| b and c | once | on b and c |
| a, b and c | twice | on b and c |

The detector reads the output that the select code {det_sel1, det_sel0} picks (00 a, 01 b,
10 c). At the unused code 11 no follower is picked, and det_out is pulled to 0 V in test
mode. The supply current counts each enabled follower, and the detector current flows only
while a follower is picked.

The model bench (`python3 -m lna.model_bench`) fits the card at each corner from these runs:

| Deck | Circuit | Used for |
|---|---|---|
| benches/model/front.spice | bias, stage 1, the three paths, idle detector, supply package and lna_decap, mode levels set directly | input match, gain to out1 and to out_a (output a alone), out1 shape (a and b over a alone), path b (b alone), shelf (b and c over b alone), two-tone with outputs a and b on |
| benches/model/path.spice | one second stage and follower, on and off | isolation, follower current |
| benches/model/detector.spice | lna_detector in test mode | law constant, tone-off level, hold time |
| benches/model/top.spice | lna_top in the seven modes | reference gain at 0.4, 0.7 and 1.0 GHz |
| benches/model/top_twotone.spice | lna_top with outputs a and b, -45 dBm tones at 800 and 900 MHz, both polarities | reference IIP3 |

The gain fit runs over 0.1 to 3 GHz. It divides the measured responses by the input transfer
that the fitted match gives behind 50 ohm and the pad, fits the gain to out1 and to out_a
together, and counts the output response three times inside 0.4 to 1.0 GHz. The low corner is
bounded to 1 to 100 MHz, the poles to 1 to 100 GHz and the zero to 0.1 to 100 GHz. Path b is
then fitted to out_b from the source with the part ahead of out1 held, so that its gain, pole
and zero take up what the front fit leaves, as path a's do. The out1 shape is fitted to out_a
with a and b on over out_a alone. The shelf is fitted to out_b with b and c on over out_b
alone, divided by one out1 shape. The cubic is taken from the tones at out1 and the IM3
products at each output, so it holds every product that the amplifier makes behind out1,
those that both second stages put back onto out1 with a and b on included. The model's IIP3
and P1dB are then input-referred through the gain ahead of out1, which falls with the stage-1
pole, so both rise over the band (doc/model_curves.py).

## Failures and fixes

**First-order low corner.** The first model had one first-order low corner, which left 2.6 dB
of fit residual and put a pole on the fit bound of 1e12 Hz, outside the range that the OSDI
parameter declared, so the compiled model refused the card. A second-order low corner and a
zero were added, and the upper ranges of the frequency parameters were opened.

**Dual mode from out1 over rf_in.** Splitting the front-end runs into dual and single mode
took the mid-band error at tt from 0.35 to 0.19 dB. The change was still applied as one flat step
(-0.26 dB), taken from out1 over rf_in at 0.7 GHz, which leaves out that the input match moves
with the load on out1. From the source, the transistors give +0.05 dB at 0.2 GHz, -0.04 dB at
0.4 GHz, -0.15 dB at 1.0 GHz and -0.07 dB at 3 GHz. The dip fitted to the ratio of the output
gains from the source follows this within 0.06 dB at tt (depth -0.16 dB at 1.23 GHz, quality
factor 0.61).

**Fit at one point.** The earlier card was fitted so that it met the blocks exactly at 0.7 GHz,
over 10 MHz to 3 GHz without bounds that held the corners apart. The low corner landed on the
first pole (both 111 MHz) with a zero at 276 MHz, the residual was 2.05 dB, and against the
transistors at tt the model was 0.11 dB high at 0.4 GHz and 0.50 dB low at 1.0 GHz in
single-output mode, and 0.61 dB low at 1.0 GHz in dual mode. The bounds above keep the low
corner below the fitted band and the poles above the specified one.

**Blocks with an ideal supply.** The product of the front-end and path blocks differed from
lna_top by -0.38 dB at 0.4 GHz, -0.15 dB at 0.7 GHz and +0.29 dB at 3 GHz at tt, and V(rf_in)
by 0.6 dB at 0.4 GHz. The blocks fed vdd from an ideal source, while in lna_top the 1 nH of
package resonates with lna_decap near 290 MHz, and the inverter stages use that supply as
their RF ground. With the package and lna_decap in the front block the difference fell to
0.03 to 0.11 dB, and the idle detector on the outputs took the rest (below 0.01 dB up to
3 GHz).

**Low corner of equal real poles.** Two equal real low-corner poles left 0.52 dB of residual
over 0.1 to 3 GHz at tt, most of it between 0.1 and 0.3 GHz, where the low corners of out1
and of the path together fall faster than two real poles can follow. A free quality factor
brought the residual to 0.23 dB (0.20 dB inside the band). Counting the band three times
brought the in-band residual to 0.08 dB, at 0.32 dB over the whole range.

**Cubic of the path alone.** The cubic was first taken from the path block, driven at out1
from 120 ohm. At ss_cold the model's IIP3 was then 3.16 dB optimistic (-6.33 dBm against
-9.49 dBm). The path's cubic depended on the source resistance at out1 (-0.35, -0.54 and
-0.80 V^-2 from 40, 120 and 300 ohm, with 14 to 19 mV tones at out1, while 12 and 18 mV
from 120 ohm gave -0.54 and -0.53 V^-2). This points to products that the second stage's
input makes, which the resistance at out1 turns into voltage. In lna_top that node also carries the
products of the other path's second stage. The cubic is now taken from the front block with
both outputs on.

**Phase of the products.** With the cubic from the front block, the products at 700 and
1000 MHz were turned by up to 116 degrees against a memoryless cubic at ss_cold, so the real
part of their mean came out expansive (+0.12 V^-2) and the bench stopped, and at tt the real
part left the model 0.59 dB optimistic. The model now takes the magnitude of the larger
product with the sign of compression, which sets the lower of the two intercepts as the
twotone bench reads it. The bench prints the phase (cubic_phase_deg).

**Two-tone time with three paths.** With the third follower, its mode switch and the
detector's third input, the transistor two-tone reference of lna_top took 88 s alone at tt
against 69 s for the circuit with two outputs. Both runs had the same 14008 time points and
about 29300 Newton iterations, so every time point cost about a quarter more. The four
two-tone transients of the bench were cut from 70 to 60 ns, with an odd-tone window of one
10 ns period from 50 ns, as in the twotone bench (doc/notes/bench-time.md). At tt the
intercepts moved by at most 0.0004 dB.

## Results

From `signoff sim signoff/lna.toml model --corner tt` and `--corner ss_hot,ff_hot -j 2` in the
working tree ahead of revision ae00ce2, with lna_stage1, lna_stage2 and lna_modesw extracted
and without mismatch. The error columns give the worst point and where it lies.

| Figure | tt | ss_hot | ff_hot |
|---|---|---|---|
| mid-band error, out_a or out_b alone (dB) | 0.079 | 0.048 | 0.085 |
| mid-band error, out_c alone (dB) | 0.077 | 0.041 | 0.085 |
| worst error at 0.4, 0.7, 1.0 GHz, seven modes (dB) | 0.131, a alone at 0.4 GHz | 0.112, out_c of a+b+c at 1.0 GHz | 0.171, out_c of b+c at 0.4 GHz |
| IIP3 with a and b on, transistors, out_a and out_b (dBm) | -8.39, -8.35 | -10.65, -10.34 | -7.85, -7.92 |
| IIP3 with a and b on, model, out_a and out_b (dBm) | -8.29, -8.25 | -10.54, -10.24 | -7.90, -8.01 |
| IIP3 error (dB) | 0.101 | 0.113 | 0.090 |
| fit residual of path a, 0.1 to 3 GHz (dB) | 0.36 | 0.29 | 0.43 |
| fit residual of path a, 0.4 to 1.0 GHz (dB) | 0.089 | 0.075 | 0.106 |
| fit residual of path b, 0.4 to 1.0 GHz (dB) | 0.088 | 0.076 | 0.114 |
| phase of the larger IM3 product (deg) | 8 | 25 | 21 |

In lna_top, switching c on beside b raises out_b by 0.049, 0.055 and 0.078 dB at 0.4, 0.7 and
1.0 GHz at tt (0.057 to 0.107 dB at ss_hot, 0.025 to 0.051 dB at ff_hot). The model's error
in mode b+c differs from its error with b alone by at most 0.006 dB at these points, so the
out1 shape and the shelf carry the shared node, and the worst errors come from the fit of
the front end itself. The model's IIP3 from its own two-tone run and from the card's
equations (lna/model_fit.py) agree within 0.002 dB at each corner.

A bench run at tt took 181 s, against 182 s for the bench of revision ae00ce2 with two
outputs, both running at once on this machine. The ac runs added for path b, the shelf and
the seven modes take about 6 s of it.

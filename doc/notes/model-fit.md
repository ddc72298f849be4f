# Model fit over the band

## Design

model/lna.va follows the signal through lna_top. The input match is a resistance and a
capacitance at rf_in. A second-order low corner with its own quality factor stands for the
coupling capacitors, followed by the stage-1 pole and the gain to out1. With both outputs
enabled, out1 is lowered by a band-pass dip (depth, centre and quality factor), because the
second follower loads out1 through its second stage by an amount that changes with frequency.
The cubic of each path acts on that out1 signal, so it sits behind the stage-1 pole, and the
output pole and zero of each path come after it. The detector and the supply current are
unchanged.

The model bench (`python3 -m lna.model_bench`) fits the card at each corner from these runs:

| Deck | Circuit | Used for |
|---|---|---|
| benches/model/front.spice | bias, stage 1, both paths, idle detector, supply package and lna_decap, mode levels set directly | input match, gain to out1 and to out_a (output a alone), dual-mode dip, two-tone with both outputs on |
| benches/model/path.spice | one second stage and follower, on and off | isolation, follower current |
| benches/model/detector.spice | lna_detector in test mode | law constant, tone-off level, hold time |
| benches/model/top.spice | lna_top, output a, output b, both | reference gain at 0.4, 0.7 and 1.0 GHz |
| benches/model/top_twotone.spice | lna_top in dual mode, -45 dBm tones at 800 and 900 MHz, both polarities | reference IIP3 |

The gain fit runs over 0.1 to 3 GHz. It divides the measured responses by the input transfer
that the fitted match gives behind 50 ohm and the pad, fits the gain to out1 and to out_a
together, and counts the output response three times inside 0.4 to 1.0 GHz. The low corner is
bounded to 1 to 100 MHz, the poles to 1 to 100 GHz and the zero to 0.1 to 100 GHz. The cubic
is taken from the tones at out1 and the IM3 products at each output, so it holds every
product that the amplifier makes behind out1, those that both second stages put back onto
out1 in dual mode included. The model's IIP3 and P1dB are then input-referred through the
gain ahead of out1, which falls with the stage-1 pole, so both rise over the band
(doc/model_curves.py).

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

## Results

From `signoff sim signoff/lna.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` in
the working tree ahead of revision da308d6, lna_stage1, lna_stage2 and lna_modesw extracted,
without mismatch. The runs at tt and ss_hot were repeated alone and gave the same figures.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| mid-band error, single output (dB) | 0.068 | 0.046 | 0.040 | 0.065 | 0.078 |
| worst error at 0.4, 0.7, 1.0 GHz, every mode (dB) | 0.121 | 0.126 | 0.097 | 0.298 | 0.176 |
| IIP3, transistors (dBm) | -8.44 | -9.49 | -10.13 | -7.92 | -7.43 |
| IIP3, model (dBm) | -8.36 | -9.32 | -9.96 | -8.15 | -7.48 |
| IIP3 error (dB) | 0.086 | 0.169 | 0.177 | 0.232 | 0.052 |
| fit residual, 0.1 to 3 GHz (dB) | 0.32 | 0.43 | 0.38 | 0.64 | 0.38 |
| fit residual, 0.4 to 1.0 GHz (dB) | 0.08 | 0.10 | 0.07 | 0.20 | 0.12 |
| phase of the larger IM3 product (deg) | 8 | 116 | 5 | 12 | 7 |

The model's IIP3 from its own two-tone run and from the card's equations (lna/model_fit.py)
agree within 0.002 dB at every corner. The largest fit residual is at ff_cold, at the ends of
the fitted band. One bench run took 64 s at tt and 67 s at ss_hot, both running at once on
this machine, of which the two transients of the transistor two-tone take about 35 s.

The signoff run of `bash .ci/run` in a clean clone of revision 93cbba2 gave the same figures
at every corner, to the digits shown.

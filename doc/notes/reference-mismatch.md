# Reference mismatch and the dual-mode power at ff

Every bias current of the amplifier is a copy of the lna_bias reference. The stage-1 pfet
(74 fingers of 5/0.2 um) is mirrored 74:1 from the vbp unit MP4, which takes 100 uA through
MP3, MN3 and MN4 from the beta-multiplier core. The stage-2 pfets follow vbp2 in the same way.
A random error in the core or in any mirror of this chain therefore moves the whole supply
current, and the dual-mode power at ff with low passives, 1.8 V and 27 C is where it counts.

## Failure

Over 32 and 60 mismatch samples at ff_cold with `--at vdd=1.8 --at temp=27`, 4 and 6 samples
exceeded the specification's 27 mW (worst 27.85 mW). The mean was 25.9 mW and the sigma 0.93 to
0.99 mW, so mean + 3 sigma was 28.7 to 28.9 mW. The reference current had a sigma of 2.7% and
correlated at 0.85 with the stage-1 current. The stage1_bias testbench, with its own draw of
samples, gives 3.95% for the reference (step 0 below).

The cause is area. The reference resistor was one res_high_po of 0.35 x 2 um, whose kit
mismatch is about 4% in the body and 8% in the contact heads. The core mirror MP1/MP2 was
16/1 and MP3 64/1. The vbp unit MP4 is a single 5/0.2 finger, which must stay a copy of the
stage-1 finger.

## Steps

Each step was measured over 32 mismatch samples at ff_cold with 1.8 V and 27 C, on the working
tree ahead of revision bed037f. The reference and stage-1 current come from

    signoff sim signoff/lna.toml stage1_bias --corner ff_cold --schematic --at vdd=1.8 --at temp=27 --samples 32

and the power from

    signoff sim signoff/lna.toml power --corner ff_cold --at vdd=1.8 --at temp=27 --samples 32

Sigma is the sample standard deviation over the 32 run logs. The run decks hold `.temp 27`
and `vdd=1.8`. All power runs of the table used the same netlists of the other cells.

| Step | Change | Reference sigma | Stage-1 current sigma | Power mean | Power sigma | Mean + 3 sigma |
|---|---|---|---|---|---|---|
| 0 | as before | 3.95% | 4.55% | 25.85 mW | 0.97 mW | 28.77 mW |
| 1 | resistor as 16 units of 0.35 x 2 um, 4 in series by 4 in parallel | 1.41% | 3.86% | 25.92 mW | 0.68 mW | 27.97 mW |
| 2 | MN1 100/1 (10 fingers), MN2A and MN2B 400/1 (40 fingers each) | 1.34% | 3.89% | 25.32 mW | 0.65 mW | 27.28 mW |
| 3 | MP1 and MP2 32/2 (4 fingers), MP3 128/2 (16 fingers) | 0.93% | 3.41% | 25.41 mW | 0.50 mW | 26.90 mW |
| 4 | MP4 two 5/0.2 fingers at 200 uA, MN4 20/1, dropped | 0.93% | 2.67% | 25.59 mW | 0.44 mW | 26.91 mW |
| 5 | step 3 with resistor units of 0.35 x 2.1 um | 0.91% | 3.46% | 24.81 mW | 0.49 mW | 26.28 mW |

The resistor array keeps the value of one unit and quarters its mismatch, because each unit
has its own draw. The core nfets at the same W/L and twice the length gave little on the
reference but lowered it by 3.4% at ff and 27 C. With step 3 the reference fell by 2.7% at
ss_cold to 4.3% at ff_cold against step 0. A core of 200/0.5 and 800/0.5 devices with the same
area lowered it by 6.5% at tt and 8.7% at ss_cold, so the longer devices were kept.

After step 3 the reference contributes less than 1% and the stage-1 current is set by its
mirrors. Three further units of MP4 and MN4 (400 uA in the vbp branch) bring the stage-1 sigma
to 2.21%. A diagnostic run with MN3 and MN4 at 40/4 gave 3.12%, but MN3 must keep the length
of the detector sink that it feeds. Step 4 shows that each extra 100 uA in the vbp branch
costs about as much mean power as it saves in 3 sigma, so MP4 stays one finger.

With the spread cut, the mean was set by the length of the resistor units. At 2.1 um the
mean + 3 sigma meets the design target of 26.5 mW. Units of 2.15 um gave a mean of 24.52 mW
and 25.98 mW at 3 sigma, but would lower every current further.

## Fix

| Device | Before | After |
|---|---|---|
| R1 to R16 | one 0.35 x 2 um | 16 units of 0.35 x 2.1 um, 4 in series by 4 in parallel |
| MN1 | 50/0.5, 5 fingers | 100/1, 10 fingers |
| MN2A, MN2B | 200/0.5, 20 fingers each | 400/1, 40 fingers each |
| MP1, MP2 | 16/1, 2 fingers | 32/2, 4 fingers |
| MP3 | 64/1, 8 fingers | 128/2, 16 fingers |
| MN3, MN4, MN5, MP4, MP5 | unchanged | unchanged |

The reference and the stage-1 current without mismatch, from `signoff sim signoff/lna.toml
stage1_bias --corner CORNER --schematic --samples 0` (the last line adds `--at vdd=1.8 --at
temp=27`):

| Corner | Reference before | Reference after | Stage-1 current before | Stage-1 current after |
|---|---|---|---|---|
| tt | 25.5 uA | 23.8 uA | 6.97 mA | 6.55 mA |
| ss_cold | 18.6 uA | 17.5 uA | 4.58 mA | 4.35 mA |
| ss_hot | 25.8 uA | 24.2 uA | 6.76 mA | 6.42 mA |
| ff_cold | 25.0 uA | 23.1 uA | 7.08 mA | 6.59 mA |
| ff_hot | 32.5 uA | 30.4 uA | 8.44 mA | 8.02 mA |
| ff, low passives, 1.8 V, 27 C | 29.1 uA | 27.0 uA | 7.92 mA | 7.45 mA |

The row power_3sigma of signoff/lna.toml holds the figure. On the working tree ahead of
revision bed037f, `signoff sim signoff/lna.toml power --corner ff_cold --samples 32` gives
26.28 mW for mean + 3 sigma and 25.83 mW for the highest sample.

## Other figures

At the nominal point the lower current costs noise figure at both hot corners and 0.7 dB of
intercept at ss_cold, while the smaller spread helps the worst sample. The single runs are
`signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0`, and the last two rows use
`--samples 8`. Before and after were run back to back on the working tree ahead of revision
bed037f, with the same netlists of the other cells.

| Figure | Corner | Before | After |
|---|---|---|---|
| NF | ff_hot | 3.79 dB | 3.86 dB |
| NF | ss_hot | 3.61 dB | 3.69 dB |
| IIP3 | ss_cold | -9.82 dBm | -10.52 dBm |
| IIP3 | ss_hot | -10.01 dBm | -9.65 dBm |
| Gain, S11 | ss_hot | 18.23 dB, -10.63 dB | 17.97 dB, -10.55 dB |
| Gain, S11 | ff_hot | 15.50 dB, -12.35 dB | 15.33 dB, -12.42 dB |
| Start-up settling | tt, ss_cold, ff_cold | 0.41, 0.98, 0.19 us | 0.55, 1.68, 0.33 us |
| NF, 8 samples | ff_hot | 3.73 to 3.94 dB | 3.81 to 3.91 dB |
| IIP3, 8 samples | ss_cold | -12.26 to -9.26 dBm | -11.68 to -9.90 dBm |

The larger core and mirror gates slow the start-up, which stays well inside 5 us. The
intercept over 8 samples at ss_cold improves by 0.57 dB at its worst sample, because its
sigma falls from 1.09 to 0.72 dB.

The largest remaining term of the power spread is the vbp unit MP4 against the stage-1 pfet,
followed by MN3 against MN4. Both can only be reduced by more current in the vbp branch or by a
vbn mirror of its own for MN4.

The stage-1 mirror MN4 was later narrowed to 9.4/1 and the vbp2 branch raised to 230 uA for
the intercept margin, which left mean + 3 sigma at 26.24 mW (margins.md).

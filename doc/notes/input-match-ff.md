# Input match lost at ff_cold

## Failure

The first full signoff run gave S11 = -8.89 dB at ff_cold (sample 8), against at most -9 dB,
worst at 0.4 GHz. At ff the stage-1 gm rises to about 130 mS and RF1 falls by 19% with the
low resistor corner, so the input resistance drops below 50 ohm across the band. At the low
band edge the 20 pF DC block, 15% smaller at the low cap corner, adds about 23 ohm of
reactance on top.

## Fix

RF1 was raised to 2/20 um (about 510 ohm, was 460 ohm), which sets the typical input resistance a
little above 50 ohm so that ff moves towards the match, and the DC block is 6 x 5 pF. The
stage-2 load fell to 2.5 squares to give back the gain that the larger RF1 added. With
`signoff sim signoff/lna.toml ac --corner CORNER --samples 0`, S11 is -15.0 dB at tt,
-11.2 dB at ff_cold and -16.7 dB at ss_cold, and the noise figure at ss_hot fell from
3.94 to 3.87 dB (noise bench, same command form).

RF1 was later raised once more, to 2/22 um (about 560 ohm), for the noise figure at ss_hot
(see iip3-slow-corners.md). The signoff run given in the README then gives an S11 of
-13.0 dB or less at every corner and mismatch sample.

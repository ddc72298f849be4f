# Noise figure above 4 dB in the first sizing

## Failure

The first sizing (stage 1 at 6 mA with nfet 160/0.15 and pfet 300/0.2, RF1 about 410 ohm,
stage 2 at 1.2 mA with nfet 12/0.15, follower 20/0.15) gave a noise figure of 4.9 dB at
0.4 GHz and 4.2 dB at 1.0 GHz at tt. The .noise breakdown at 0.4 GHz showed the 1/f part
of the stage-1 nfet alone at 0.22 of the noise factor, and the 1/f parts of the follower and
the stage-2 nfet at 0.11 and 0.09. The kit's short-channel nfet models carry a flicker
corner that still matters at 0.4 GHz.

## Fix

- Stage 1 raised to about 7 mA with nfet 400/0.25 and pfet 400/0.2, and RF1 to about 460 ohm,
  so that gm1 and the stage-1 gain rise together and the match holds.
- The stage-2 nfet is 32/0.25 and the follower 40/0.3. The longer gates cut the flicker
  terms roughly by the area ratio.

The noise bench then gave 3.6 dB at tt, with the shares of RF1, stage 1 and the second
stages printed beside it. Later changes for the corners (input-match-ff.md and
iip3-slow-corners.md) brought it to the figure in the README table. The sizing runs were plain
ngspice runs of the cells at tt and were not kept.

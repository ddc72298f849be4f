# Stage-2 pfet in triode on the two-tone envelope

## Failure

With the stage-2 pfet biased from the same vbp as stage 1 (pfet unit 5/0.2 at 100 uA,
source-gate voltage 1.2 V at tt), the input IP3 in dual mode was -12.1 dBm at tt. The
intercepts of the inner nodes showed that out1 stays linear (about 0 dBm referred to the
input) while out2 sets the result. The pfet's overdrive of about 0.7 V left it only
0.35 V of drain-source margin, and the out2 envelope of about 0.3 V pushed it into triode
on every upward peak.

Taking the stage-2 dc feedback from a divider of out2, as the plan allows, moved out2 up and
made the result worse (-12.7 dBm), which confirmed that the pfet and not the nfet was
the limit.

## Fix

lna_bias has a second pfet bias line, vbp2, from a unit of 10/0.15 at 100 uA, and the
stage-2 pfet is 12 of those units (120/0.15) at an overdrive near 0.35 V. The stage-2 load
was also lowered to about 160 ohm, which brought the total gain from 21.5 to about 19 dB.
The twotone bench now gives about -10.3 dBm at tt. Stage 1 keeps the smaller pfet unit,
because the larger unit would have doubled the capacitance at the input gate.

At 1.62 V this was still not enough, and the vbp2 unit was widened once more (see
iip3-slow-corners.md).

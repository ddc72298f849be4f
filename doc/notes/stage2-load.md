# Gain sloping down across the band

## Failure

In the first cut the gain fell from 17.2 dB at 0.28 GHz to 13.4 dB at 1 GHz. The stage-2
load resistor sat behind a 1.85 pF MIM, so the load only became resistive above its corner
near 0.56 GHz, and stage 2 gave 1.66 at the low edge and 1.1 at the top.

## Fix

The load MIM is 60 x 60 um (7.4 pF), which puts that corner below 0.15 GHz, and the load
resistor was resized with it. The ac bench gives a flat gain within 0.6 dB from 0.4 to
1.0 GHz at tt.

# Stage-1 input node as it will be drawn

Two parts of the drawn input node are missing from the first schematic: the bottom plate of
the DC-block MIM bank and the gate resistance of the stage-1 devices. Both were estimated
before the cell is drawn.

## DC-block bottom plate

The bank is 16 units of cap_mim_m3_1, 30 x 30 um, about 29 pF. With the kit's 12.4 aF/um2
and 41 aF/um of the metal-3 bottom plate to substrate, it carries about 240 fF. The
schematic holds that estimate as CPLATE, the wire load of the net that carries the bottom
plates, until the cell is drawn. The plates go on rf_in, beside the 200 fF pad. With the
plate on rf_in the noise figure was 0.01 dB lower than with it on ng (3.52 against 3.53 dB at
ss_hot, 3.83 against 3.84 dB at ff_hot), and S11 0.1 dB better at ss_hot, from single runs of
the noise and ac benches on netlists edited for each case. The bank is therefore drawn with
its c1 terminal (the bottom plate) on rf_in, as the schematic now shows.

## Gate resistance

The kit's MOS models have no gate resistance and extraction is capacitance only, so no
sign-off run contains it. It is estimated from the silicided gate poly of 48.2 ohm per square
as R = 48.2 Wf / (k L nf) for fingers of width Wf, with k = 12 for fingers contacted at both
ends and k = 3 for one end. `make gate-study` writes stage-1 netlists with that resistance in
series with each gate (benches/gate_study.py) and runs the noise bench with them.

| Case | nfet | pfet | NF tt | NF ss_hot | NF ff_hot |
|---|---|---|---|---|---|
| none | 0 | 0 | 2.947 dB | 3.544 dB | 3.770 dB |
| drawn: 5 um fingers, both ends | 1.00 ohm | 1.36 ohm | 2.986 dB | 3.584 dB | 3.810 dB |
| 10 um fingers, both ends | 4.02 ohm | 5.43 ohm | 3.101 dB | 3.704 dB | 3.929 dB |
| 10 um fingers, one end | 16.1 ohm | 21.7 ohm | 3.541 dB | 4.159 dB | 4.382 dB |

The figures come from `make gate-study` on the revision that carries this note, single runs
without mismatch. Stage 1 is drawn with fingers of 5 um (nfet 80, pfet 74), every finger
contacted at both ends, which adds 0.04 dB at each corner, below the 0.05 dB allowed. Fingers
of 10 um would add 0.16 dB even when contacted at both ends. The schematic carries nf = 80 and
74 so that its junction areas are those of the drawn fingers, and the pfet fingers equal the
5 um of the vbp unit, which the current ratio follows.

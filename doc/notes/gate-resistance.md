# Gate resistance of the drawn stages

The kit's MOS models have no gate resistance and extraction is capacitance only, so no
sign-off run contains it. It is estimated from the silicided gate poly of 48.2 ohm per square
as R = 48.2 Wf / (k L nf) for nf fingers of width Wf, with k = 12 for fingers contacted at both
ends and k = 3 for one end. Below L 0.26 um the kit's generator contacts the fingers at
alternate ends, so both stages are drawn with poly bars across the gate ends and a contact in
line with every finger at both ends. `make gate-contacts` checks every finger of lna_stage1 and
lna_stage2 on the GDS and prints the estimate of each poly group.

## Drawn fingers

| Cell | Device | W / L | Fingers | Gate resistance |
|---|---|---|---|---|
| lna_stage1 | XMN | 400 / 0.25 um | 80 of 5 um | 1.00 ohm |
| lna_stage1 | XMP | 370 / 0.2 um | 74 of 5 um | 1.36 ohm |
| lna_stage2 | XMN | 32 / 0.25 um | 8 of 4 um | 8.03 ohm |
| lna_stage2 | XMP | 240 / 0.15 um | 24 of 10 um | 11.16 ohm |

Every finger is contacted at both ends. The stage-1 pfet fingers equal the 5 um of the vbp
unit, which the current ratio follows. Stage 2 was first drawn with the generator's contacts
alone, so every finger was fed from one end: 4 nfet fingers of 8 um (128.5 ohm) and 24 pfet
fingers of 10 um (44.6 ohm). The nfet is now split into 8 fingers of 4 um at the same W and
L, so the bias is unchanged, and the pfet keeps its fingers. Each extracted finger is one
device in the transient benches, so fingers are not made shorter than the noise figure needs.
The schematics carry the drawn nf so that their junction areas are those of the layout.

## Noise figure

`make gate-study` extracts both stages with `signoff extract`, and benches/gate_study.py
writes for each case netlists in which every finger on ng or pg has its own resistor in
series with its gate. Each case gets a build/gate_study/CASE/study.toml that includes
signoff/lna.toml and takes the two stages from these netlists. The noise bench then runs at
tt, ss_hot and ff_hot. The case stage2_one_end gives the extracted fingers of the present
stage 2 the totals of its first drawing.

| Case | Stage 1 | Stage 2 | NF tt | NF ss_hot | NF ff_hot |
|---|---|---|---|---|---|
| none | none | none | 2.947 dB | 3.579 dB | 3.628 dB |
| stage1 | drawn | none | 2.987 dB | 3.620 dB | 3.670 dB |
| drawn | drawn | drawn | 3.000 dB | 3.633 dB | 3.686 dB |
| stage2_one_end | drawn | first drawing | 3.072 dB | 3.704 dB | 3.777 dB |

The gate resistance of stage 1 costs 0.040 dB at tt, 0.041 dB at ss_hot and 0.042 dB at
ff_hot, below the 0.05 dB allowed, and that of the second stage in the measured path 0.013 dB
at tt and ss_hot and 0.017 dB at ff_hot, below the 0.02 dB allowed. The first stage-2 drawing
cost 0.085 dB at tt and 0.108 dB at ff_hot.

The figures come from `make gate-study` on the circuits of revision 362a5d1 (the follower,
bias and stage-2 sizes of doc/notes/margins.md), single runs without mismatch. The same
study.toml serves the run over the five locked corners with mismatch, `signoff sim
build/gate_study/drawn/study.toml noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 8`,
whose worst samples are in doc/notes/margins.md (attempt 3), and `make samples32`, whose
32-sample figures at ss_hot and ff_hot are in doc/notes/mismatch-32.md.

## Stage-1 DC-block bottom plate

The bank is 16 units of cap_mim_m3_1, 30 x 30 um, about 29 pF. With the kit's 12.4 aF/um2
and 41 aF/um of the metal-3 bottom plate to substrate, it carries about 240 fF. The
schematic holds that estimate as CPLATE, the wire load of the net that carries the bottom
plates, until the cell is drawn. The plates go on rf_in, beside the 200 fF pad. With the
plate on rf_in the noise figure was 0.01 dB lower than with it on ng (3.52 against 3.53 dB at
ss_hot, 3.83 against 3.84 dB at ff_hot), and S11 0.1 dB better at ss_hot, from single runs of
the noise and ac benches on netlists edited for each case. The bank is therefore drawn with
its c1 terminal (the bottom plate) on rf_in, as the schematic now shows.

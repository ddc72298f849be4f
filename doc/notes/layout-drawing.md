# Faults met while drawing the core

lna_stage1, lna_stage2 and lna_modesw are drawn by the Magic scripts in layout/ and checked
by `signoff run signoff/lna_core.toml`. These faults were found on the way, each by the check
named.

## Coupling capacitor stubs short of the top plates (LVS)

The first stage-1 drawing joined the top plates of the pfet coupling capacitor (XCP, two
29 x 29 um units) to the ng spine with metal-4 stubs that stopped 0.2 um below the plates,
because the generator draws a single-row array with its top plates 0.34 um inside the
bottom-plate strips, unlike the 4 x 4 bank. LVS found two extra nets and Magic's DRC a
metal-4 spacing error. The stubs now overlap the plates, and the two bottom plates are joined
on metal 3 as well.

## pg route on the vdd rail (LVS)

When the source straps of the stage-1 rows were split to both sides of a centre drain strap,
the lower vdd rail of the pfet row moved down to 81.15 um, into the metal-3 route that brings
pg from the coupling capacitor (79.5 to 82.5 um). LVS reported pg merged into vdd. The route
now runs from 79.0 to 80.7 um. The same slip is kept as the planted layout fault
tests/faults/stage1_pg_route_on_vdd_rail.patch, which must fail lvs of lna_core.

## Schematic fault hidden by the layout (faults check)

The planted fault output_shunt_gate_on_vss labelled the gate of the output shunt vss in the
lna_modesw schematic only. Once lna_modesw was simulated from its layout, the patch no longer
reached any bench, and the first signoff run with extracted cells reported that no item of
spec:isolation went from pass to fail. The patch now makes the same slip in the schematic and
in the drawing, so LVS still matches and only the isolation row sees it (29.3 dB at tt).

## lna_modesw with drain and source shunts (redraw)

For the third output on the shared second stage, lna_modesw lost its gate shunt and gained a
drain shunt MD (one finger of 1 um) on vdrain, and its second shunt MO (4 fingers of 6 um)
moved from the output pin to the follower source src. The supply switch and its straps are
drawn as before. MO keeps the left edge of its guard ring in the same place, and MD is placed
above it, right of the vdrain spine, with its ring on the same right column, so the vss line
contacts both rings. MD's drain joins the spine on metal 2, and its single finger is
contacted at both ends by the generator, with a gate bar from the off line to each end. The
cell is 13.36 by 12.56 um (167.8 um2) and passed DRC and LVS as first drawn.

| Corner | modesw_drop | Off gate | Off vdrain | Pfet leakage | Isolation |
|---|---|---|---|---|---|
| tt | 35.8 mV | 0.01 mV | 0.01 mV | 13 nA | 46.3 dB |
| ss_hot | 45.6 mV | 0.02 mV | 0.02 mV | 20 nA | 43.6 dB |
| ff_hot | 37.1 mV | 2.07 mV | 2.16 mV | 2.34 uA | 44.0 dB |
| ss_cold | 46.0 mV | below 0.01 mV | below 0.01 mV | 0.02 nA | 46.7 dB |
| ff_cold | 28.8 mV | below 0.01 mV | below 0.01 mV | 4.6 nA | 51.0 dB |

The figures come from the modesw_block bench on the extracted cell. Extraction carries no nrd
or nrs, so the drop reads about 12% below the schematic (40.9 mV at tt).

Two planted faults tie a shunt gate to vss in the schematic and in the drawing alike, so LVS
still matches. In output_shunt_gate_on_vss both gate bars of MO run into the vss line, which
takes the block isolation at tt from 46.3 to 28.1 dB and isolation_tt of the ac bench from
42.8 to 24.9 dB. In drain_shunt_gate_on_vss the gate bars of MD run into the vss line, so the
switched supply of an off follower floats on the leakage of the series pfet, and the off gate
rises to 178 mV at ff_hot (1.7 mV at tt), which fails modesw_off_gate.

## Noise post bound to a device name (bench)

The noise post checked that RF1 makes noise by looking for "xrf1" in the noise vector names.
Extraction names RF1 x1 (r.xdut.xstage1.x1.rsky130_fd_pr__res_generic_po), so the first
noise run on the extracted stage 1 stopped with "RF1 makes no noise". The post now takes the
resistors of stage 1 by their kind (r) and their place (xstage1), whatever their names, and
reports their share as share_stage1_resistors.

## Output coupling on the finger strips (extraction)

The first stage-1 drawing put the drains on a strap beside the top gate bar and kept the
generator's metal 1 on the whole length of every source and drain strip. Its extraction held
76 fF from out1 to vss, 74 fF from out1 to vdd and 19 fF from ng to out1, which the stage-1
gain multiplies at the input. With the drains on a centre strap, so that the rails face the
gate bars, ng to out1 fell to 15 fF and S11 at tt improved from -12.2 to -12.4 dB (stage 2 still
schematic in that run). The strips that carry out1 now keep metal 1 only over their middle
30% (viasrc 30), where the centre strap takes them, and out1 to vss and vdd fell to 54 and
53 fF, ng to out1 to 12 fF.

## Stage-2 fingers fed from one end (gate-contact check)

The first stage-2 drawing kept the generator's gate contacts, which alternate between the two
ends of the fingers below L 0.26 um. DRC, LVS and every simulation passed, but the gate-contact
check failed all 28 fingers when it was run on lna_stage2 (514 ohm a finger on the nfet,
1071 ohm on the pfet). Stage 2 now has gate bars like stage 1, the nfet as 8 fingers of 4 um
(doc/notes/gate-resistance.md), and `make gate-contacts` covers both stages. The same slip is
kept as the planted layout fault tests/faults/stage2_gate_contacts_one_end.patch.

## Stage-2 pfet bars short of the fingers (gate-contact check)

The stage-2 gate bars were first drawn as tall as the generator's contact pads. On the pfet
(L 0.15 um) those pads stop 0.025 um short of the fingers that have no contact at that end,
so each bar joined only the fingers the generator had already contacted. The check found two
poly groups of 12 fingers, each fed from one end. The pfet bars now reach to 0.1 um of the
diffusion.

# Reference current 19% high at ff with low resistors

## Failure

The first lna_bias core (nfet 20/1 against 8 x 20/1, a res_high_po of width 1 um) carried
35 uA at ff, 1.8 V, 27 C against 29 uA at tt, 19% more where the plan allows 15%. Two
causes added up. The 1 um wide res_high_po falls by 13.6% at the low resistor corner, and
the core ran in moderate inversion, where its voltage across the resistor still rises with
the device's strength.

## Fix

- The resistor is 0.35 um wide, the narrowest res_high_po, which falls by only 11.7%.
- The core devices are 50/0.5 and 8 x 50/0.5, about five times deeper in weak inversion.

The block bench benches/blocks/stage1_bias.sp now gives 25.5 uA at tt and 29.1 uA at ff
with low resistors, 1.8 V and 27 C (+13.9%), from `signoff sim signoff/lna.toml
stage1_bias --corner ff_cold --schematic --at temp=27 --at vdd=1.8`.

## Later change

The reference resistor and the core and output mirrors of lna_bias were later enlarged to cut
the mismatch spread of the supply current, which lowered the reference by 2.7 to 4.3% over
the corners. The figures above are those of the revision that carried this note, and the
present sizes and currents are given in reference-mismatch.md.

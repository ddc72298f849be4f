# Dual-mode power over the limit at ff

## Failure

After the noise fix the dual-mode supply current was 13.7 mA at tt and 16.4 mA at ff, 1.8 V,
27 C, which is 29.5 mW against the specification's 27 mW. Each follower sink carried
0.8 mA while the 1 kohm mixer input already took about 0.45 mA of the follower's current,
and the reference still rose by 19% at ff (see reference-spread.md).

## Fix

The sinks are 3 units of vbn (0.3 mA each) and the reference was reworked. The power bench
gives 20.3 mW at tt and 23.9 mW at ff with low resistors, both at 1.8 V and 27 C, from
`signoff sim signoff/lna.toml power --corner CORNER --samples 0`.

## Later change

The reference resistor and the core and output mirrors of lna_bias were later enlarged to cut
the mismatch spread of the supply current, which lowered the reference by 2.7 to 4.3% over
the corners. The figures above are those of the revision that carried this note, and the
present sizes and currents are given in reference-mismatch.md.

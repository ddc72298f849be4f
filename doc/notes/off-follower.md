# Off follower on a shared second stage

Outputs B and C are two followers on out2b. Whenever one of them is off, its follower still
hangs on out2b through its 1.6 pF coupling MIM, and two faults of the mode switch showed up in
the two-tone bench, which the ac bench cannot see.

## Floating switched supply

### Failure

With the gate shunt of lna_modesw removed, the off follower's gate is held only by its bias
divider (about 28.6 kohm from the switched supply vdrain to the gate and 730 kohm to vss),
and vdrain itself floats on the leakage of the off series pfet. In dual mode A and B with C
off, the intercept of out_b at tt read -9.03 dBm at -45 dBm tones, -10.86 dBm at -55 dBm and
-14.09 dBm at -60 dBm, while out_a read -9.0 to -8.6 dBm. The post of the twotone bench fails
such a run, because the two levels differ by more than 0.3 dB. The same held for out_c in dual
mode A and C. With B and C both on the intercepts agreed within 0.16 dB.

### Attempts

1. Tighter tolerances (vntol 1 nV with abstol 1e-14, or reltol 1e-4) moved nothing, so the
   effect is in the circuit, not in the transient.
2. A pull-up of 20 kohm from vdd to the off gate (strong inversion) took the intercept of
   out_b to -12.55 dBm, and 100 kohm to -10.80 dBm.
3. An ideal 1 ohm from the off follower's vdrain to vss, or 27 kohm from its gate to vss,
   brought out_b to -9.01 and -8.89 dBm at the two levels, equal to out_a.

### Fix

lna_modesw gains a drain shunt MD (1 um, L = 0.15 um), driven by off, which holds vdrain and
with it the gate at vss. The off gate sits at 0.01 mV at tt and 2.4 mV at ff_hot, where the
pfet leaks 2.3 uA (modesw_block), and the project row modesw_off_gate holds it at 5 mV or
less at every locked corner. Path B loses 0.03 dB of gain to the 27.5 kohm that the gate node
now places behind the MIM.

## Output shunt diode at the hot corners

### Failure

With the drain shunt in place, ff_hot still failed the same check for both outputs in dual
mode A and B (0.56 dB at out_a and 0.62 dB at out_b), where the former cell moved by 0.15 dB.
Clamping the off gate of path C to vss and removing the detector changed nothing. The output
shunt MO, grown from 12 to 48 um, has its drain junction on the output pin, which sits at 0 V,
and at 85 C the diode's current bends the IM3 products of the active outputs. With MO at 12 um
the move was 0.24 dB, and without MO 0.12 dB.

### Fix

The output shunt moves to the follower source, ahead of the output coupling MIM, where the on
follower keeps the junction reverse biased. lna_buffer brings out its source as the port src,
and the off pin is returned to vss through the 7.2 pF MIM and the shunt. With 48 um on the
source the two levels at ff_hot agreed within 0.08 dB and the isolation was 44.6 dB, but the
intercept of out_a at ss_hot fell to -11.57 dBm against -11.31 dBm of the former cell, because
at 1.62 V the source sits low enough that the junction still takes part. The shunt is 24 um:

| Shunt | Isolation at ff_hot | Isolation at ss_hot | IIP3 at ss_hot (out_a) |
|---|---|---|---|
| former cell, 12 um on the pin with a gate shunt | 37.4 dB | 37.1 dB | -11.31 dBm |
| 48 um on the source | 44.6 dB | | -11.57 dBm |
| 24 um on the source | 39.1 dB | 38.7 dB | -11.43 dBm |
| 12 um on the source | 34.0 dB | | |

With 24 um the two tone levels agree within 0.10 dB at every locked corner, in dual mode A and
B and with B and C on.

The figures come from `signoff sim signoff/lna.toml twotone --corner CORNER --schematic
--samples 0` and `signoff sim signoff/lna.toml ac --corner ff_hot --schematic --samples 0`, and
from copies of those run decks with the variations of the attempts written in by hand. The
figures of the former cell come from the same commands in a clone of revision ae00ce2. All are
nominal runs on the schematics.

Design review
=============

The plan was reviewed before any circuit was designed, and a second set of cases was worked
through it later. Each entry gives the failing case, its severity, the fix taken in this
design and the test or run that covers it. "Covered" means that the named bench or test
exists and runs in CI now. "Waits" means that the part which closes the entry is not built
yet, and the entry is on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Nothing set the stage-2 gain, so the total came out at 26 to 32 dB and out2 swung
       past its linear range (IIP3 near -19 dBm).
     - serious
     - Gain split of about 10 (stage 1, from rf_in), 1.4 (stage 2, about 120 ohm load)
       and 0.7 (buffer), 18.8 dB in all at tt. No series input resistor.
     - Covered: twotone bench (row iip3) at every corner; the ac bench prints the gain of
       out1, out2 and the buffers.
   * - DR2
     - The simplified noise factor underestimated the shunt-feedback terms, and NF reached
       4.1 to 4.6 dB at ss_hot.
     - serious
     - Exact terms budgeted; stage 1 at about 7 mA with gm1 near 110 mS and RF1 about
       560 ohm; longer gates against the kit's flicker noise (doc/notes/noise-flicker.md).
     - Covered: noise bench (row nf) at every corner, with the shares of RF1, stage 1 and
       the second stages.
   * - DR3
     - Switching a second stage off changed the out1 load, so S11 reached -8.6 dB in dual
       mode and the dual gain fell 2.3 to 2.9 dB below single.
     - serious
     - Both second stages stay on; lna_modesw switches the buffer supply and shunts its
       gate and output.
     - Covered: the ac bench prints S11 and gain per mode; the function bench steps dual,
       a, b and dual through the decoder.
   * - DR4
     - The stage-2 nfet had only its threshold of downward room, which the two-tone
       envelope nearly used up.
     - serious
     - Swing budget of 0.35 V each way. In this design the pfet was the limit, and stage 2
       has its own low-overdrive bias line vbp2 (doc/notes/stage2-linearity.md).
     - Covered: twotone at every corner. Waits: the crossing fast and hot at 1.62 V,
       which is run outside CI before the corners count as closed.
   * - DR5
     - A small detector coupling MIM let the coupling ratio move with the cap corner, and
       the tester law had the wrong prefactor.
     - moderate
     - Coupling MIM at least five times the follower gate; the tester inverts
       Vt ln I0(A/(k Vt)) with one typical calibration constant k.
     - Covered: detector bench (row detector); law and calibration unit tests
       (tests/test_detector.py). Waits: the passive-against-transistor crossings.
   * - DR6
     - A strong-inversion reference rose 1.35 times at ff with low resistors, which put the
       power row at 25 to 30 mW.
     - moderate
     - Weak-inversion beta multiplier on the narrowest res_high_po: +13.9% at ff, 1.8 V,
       27 C (doc/notes/reference-spread.md). Typical dual power 21.5 mW, 25.5 mW at most
       at ff with low resistors.
     - Covered: power bench (row power) at every process corner at 1.8 V and 27 C; the
       block bench benches/blocks/stage1_bias.sp prints the reference current.
   * - DR7
     - The CI estimate left out the reruns of planted faults.
     - moderate
     - Circuit faults are to be aimed at rows of the short ac bench.
     - Waits: the planted faults are not built yet. The CI run time is recorded in the
       README by each landing.
   * - SR1
     - The start-up bench could pass a reference that never started, because it measured
       each node against its own final value.
     - serious
     - The final values come from a separate operating point whose reference current is
       checked to be on, and the run fails if a bias node ends the ramp more than 1% of the
       supply away from it, or if the reference current is then below half its lowest
       started value.
     - Covered: startup bench (row startup); tests/test_transient.py holds a node that never
       leaves its dead value and a reference that never starts, both of which must fail.
   * - SR2
     - The detector bench could pass with sel_a and sel_b crossed or stuck, because it read
       in dual mode where both outputs carry the same signal.
     - serious
     - The detector bench reads out_a with only en_a set and det_sel = 0, then out_b with
       only en_b set and det_sel = 1, so a wrong selection reads an output that is off.
     - Covered: detector bench (row detector), and the planted fault
       tests/faults/crossed_detector_select.patch, which crosses sel_a and sel_b in the top
       level and must fail that row. A reading that does not move is read as the
       voltmeter's 0.1 mV resolution, so it predicts a gain far below the true one.

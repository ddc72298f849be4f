Design review
=============

The plan was reviewed before any circuit was designed, a second set of cases was worked
through it later, and the drawn core was reviewed again once it met every locked row (RL). Each entry gives the failing case, its severity, the fix taken in this
design and the test or run that covers it. "Covered" means that the named bench or test
exists and runs in CI now. "Waits" means that the part which closes the entry is not built
yet, and the entry is on the pending list (signoff/pending). "Not covered" means that no
test holds the case, for the reason given.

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
     - Covered: twotone at every corner, and the fast and hot crossings of ``make
       crossings`` (doc/notes/crossings.md).
   * - DR5
     - A small detector coupling MIM let the coupling ratio move with the cap corner, and
       the tester law had the wrong prefactor.
     - moderate
     - Coupling MIM at least five times the follower gate; the tester inverts
       Vt ln I0(A/(k Vt)) with one typical calibration constant k.
     - Covered: detector bench (row detector); law and calibration unit tests
       (tests/test_detector.py); the detector bench at every crossing at 27 C, ``make
       crossings``.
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
     - Covered: two circuit faults, both on short rows (detector, and isolation from the ac
       bench). The CI run time is recorded in the README by each landing.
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

Review of the first transistor-level run
----------------------------------------

A second round read the netlists, benches and waveforms of the first full run, which met
every row on the schematic at four corners, and worked cases that those corners and benches
could not see.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR1
     - The noise figure passed 4.0 dB when hot at 1.62 V unless the resistors were high:
       4.37 dB at ff with low passives, 4.01 to 4.25 dB at tt, sf, fs and ss with low
       passives. None of the four locked corners held that case.
     - serious
     - A fifth locked corner ff_hot (ff, 1.62 V, 85 C, low passives) on every row. The
       followers are AC-coupled with a quiet resistor sink and wider, the follower coupling
       is 1.6 pF and RF1 about 630 ohm (doc/notes/noise-fast-hot.md). 3.92 dB at ff_hot over
       eight samples.
     - Covered: row nf at ff_hot over mismatch; ``make crossings`` at the hot crossings
       (doc/notes/crossings.md).
   * - LR2
     - The drawn input node adds what the schematic lacked: about 240 fF of DC-block bottom
       plate and a gate resistance that no sign-off run holds (about 0.6 dB of NF if the
       fingers were contacted at one end).
     - serious
     - The plate stands in the stage-1 schematic on rf_in, the quieter side. Stage 1 is drawn
       in fingers of 5 um contacted at both ends, estimated at 1.0 and 1.4 ohm and 0.04 dB of
       NF (doc/notes/gate-resistance.md).
     - Covered: row nf on the extracted stage 1, whose bank puts 229 fF on rf_in; ``make
       gate-contacts`` on the built GDS in CI (1.00 and 1.36 ohm estimated from the drawn
       fingers) and its planted fault; ``make gate-study``, recorded
       (doc/notes/extraction.md).
   * - LR3
     - The input match relied on an ideal supply. With 1 nH of package S11 was -8.8 dB at tt
       and -7.8 dB at ff_cold, and no bench could see a loop through the supply.
     - serious
     - Every bench feeds vdd through 1 nH and 0.5 ohm. lna_decap holds 40,000 um2 of nfet
       gate (about 310 pF) behind 1.2 ohm (doc/notes/supply-package.md).
     - Covered: rows s11 and stability with the package; the supply kick of the stability
       bench and the project row supply_kick; the block bench decap_block at the crossings.
   * - LR4
     - The followers drew 0.36 to 0.62 mA of their bias through the mixer's 1 kohm to vss,
       which the specification does not promise.
     - serious
     - Each follower drives its pin through 7.2 pF of MIM, its sink is a 550 ohm
       res_generic_po, and an 18 kohm bleed gives the pin a DC level when the mixer input is
       AC-coupled (doc/notes/output-coupling.md).
     - Covered: every bench with the 1 kohm to vss; ``make returns`` with the load
       AC-coupled and returned to 0.9 V, run outside CI and recorded.
   * - LR5
     - Margins at the locked corners were below 0.1 dB, and the stage-2 gain spread from 1.24
       to 1.64 over eight samples at tt.
     - serious
     - The spread came from the stage-2 load RL, a res_generic_po of 2 um2 with 8.5% of
       mismatch sigma. RL, RF2, RF1 and the sink are now 96 to 184 um2
       (doc/notes/stage2-mismatch.md).
     - Covered: ``make samples32`` (rows nf and iip3 with 32 samples at ss_hot and ff_hot,
       doc/notes/mismatch-32.md).
   * - LR6
     - The two-tone window used only two periods from the first saved point, and -30 dBm sat
       at the top of the cubic range, so the stretch intercept at tt was not shown.
     - moderate
     - The window starts at the first period boundary in the record. The bench runs -45 and
       -55 dBm, each also with the tones inverted so that the odd-order part is taken, and the
       post fails a run whose intercepts differ by more than 0.3 dB. -40 dBm was still above
       the cubic range in three samples at ss_cold (doc/notes/iip3-cubic-range.md).
     - Covered: tests/test_twotone.py (records starting just after and just before a period
       boundary, a fifth-order term of either sign, a missing second or inverted record, an
       even-order term with a slow drift that must drop out); the twotone bench at every
       corner.
   * - LR7
     - The stability bench held a hand copy of lna_top, so a change or a planted fault in the
       top never reached the stability row.
     - moderate
     - benches/probe_top.py writes the probed top from spice/lna_top.spice at build time.
     - Covered: tests/test_probe_top.py (the generated top equals lna_top apart from the
       probes; a garbled or incomplete top fails).
   * - LR8
     - Device comments gave figures that no run had produced.
     - moderate
     - The comments beside the devices now give the figures of the operating points of this
       revision at tt.
     - Read against the operating points of this revision; read again at each review.
   * - LR9
     - Extraction renumbers devices and unlabelled nets, which the noise post, the start-up
       bench and the stage-1 bench rely on.
     - moderate
     - The noise post takes the stage-1 resistors by kind and place, not by name; probed nets
       (pg, ng, nl) are labelled in the cells; the block benches that read @m parameters run
       with --schematic in ``make crossings``; signoff/lna_core.toml lists every drawn cell.
     - Covered: the noise, start-up and stability benches on the extracted cells in every
       signoff run; DRC and LVS of lna_core with its planted layout fault.

Review of the revision
----------------------

Entries RV1 to RV6 come from a review of the revised plan before any of it was designed.
Entries RR1 to RR4 come from a second review, by a reviewer who had no part in the revision
and got only the specification and the revised plan with its study netlists. It ran while the
schematics were being entered, and its findings were fixed before the runs recorded here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - Holding the stage-2 gain and raising the follower current alone left 4.09 dB at ff_hot
       with the layout estimates, because stage 1 and RF1 carry 0.69 of the added noise there.
     - serious
     - Margin taken at stage 1 as well: RF1 up to about 630 ohm and the pfet unit fingers
       matched. A reference on RF1's resistor type was tried and dropped for power
       (doc/notes/noise-fast-hot.md).
     - Covered: row nf at ff_hot over mismatch; ``make gate-study``.
   * - RV2
     - An output MIM with a larger MOS sink cost 0.2 to 0.3 dB of NF at ff_hot.
     - serious
     - A resistor sink with a wider follower, so the NF at ff_hot fell.
     - Covered: row nf at ff_hot; ``make returns``.
   * - RV3
     - A stage-1 layout contacted at one end passes every sign-off check while costing about
       0.6 dB of NF.
     - serious
     - Fingers of 5 um contacted at both ends; the estimate is recorded.
     - Covered: ``make gate-contacts`` on the built stage-1 GDS, called by ``make check``,
       and the planted fault stage1_gate_contacts_one_end of lna_core, which passes DRC and
       LVS and fails only that check.
   * - RV4
     - 200 pF of decoupling left -10.5 dB of S11 at ff_cold with 1 nH, and any array below
       158 pF resonates in the band.
     - serious
     - 40,000 um2 of nfet gate behind 1.2 ohm, within 0.05 mm2.
     - Covered: row s11 at every corner with the package; decap_block at the crossings.
   * - RV5
     - The input node held 1.43 pF before straps, above the 1.4 pF budget, and a strap beside
       out1 couples through the stage-1 gain.
     - moderate
     - Budget 1.5 pF with straps; the input strap crosses out1 on a higher metal.
       The drawn input node holds about 1.53 pF (effective at 0.7 GHz, pad included), 0.03 pF
       over the budget (doc/notes/extraction.md).
     - Covered: row s11 on the extracted stage 1, -10.46 dB at ss_hot at worst.
   * - RV6
     - The power row runs ff_cold and ff_hot at the same conditions.
     - low
     - Kept, because a locked row is not edited; it costs eight short runs.
     - CI run time in the README.
   * - RR1
     - Dual power at ff with low passives, 1.8 V, 27 C reached 27.22 mW in 24 mismatch samples
       and 27.38 mW at fs with low passives (sigma 0.7 to 0.8 mW on 25.9 mW).
     - serious
     - The stage-1 pfet is 370/0.2 (was 380/0.2) and the follower sink 550 ohm (was 480 ohm):
       26.10 mW at most over the row's eight samples. A four-unit vbp reference and larger
       mirror devices did not narrow the spread (sigma 1.06 mW either way), so the spread is
       still about 1 mW and the margin at ff rests on the nominal.
     - Covered: row power over eight samples at every process corner. The 3-sigma budget that
       the reviewer proposes is not met and is not a row.
   * - RR2
     - With the gate resistance of 10 um fingers (4.6 and 5.8 ohm) the NF reached 4.05 dB at
       ff_hot and 4.07 dB at fs with low passives, 1.62 V, 85 C.
     - serious
     - Fingers of 5 um contacted at both ends (1.0 and 1.4 ohm, 0.04 dB); the estimate stays
       out of the sign-off netlists, as no run can hold it, and is recorded.
     - Covered: ``make gate-study``; row nf; fs with low passives at 85 C in
       ``make crossings``.
   * - RR3
     - The corners held no sf or fs with the passives set against the transistors, where the
       worst NF (3.90 dB) and IIP3 (-11.55 dBm over mismatch) of the plan lay.
     - moderate
     - ``make crossings`` adds sf and fs with low and high passives at 1.62 V, at 85 C and at
       -40 C.
     - Covered: doc/notes/crossings.md, outside CI. Every binding row holds there, the worst
       NF 3.81 dB at fs with low passives, 1.62 V, 85 C.
   * - RR4
     - The 44,000 um2 decoupling array in fingers of 10 x 8 um needs about 0.06 mm2 with its
       contacts and guard ring.
     - low
     - 100 fingers of 20 x 20 um, 40,000 um2, which fits 0.05 mm2.
     - Not covered: lna_decap is not drawn (only stage 1, the second stages and the mode
       switches are), so its area stays the estimate.
   * - RL1
     - Dual-mode power at ff with low passives, 1.8 V, 27 C over more samples: 4 of 32 and 6
       of 60 exceed 27 mW (worst 27.85 mW), mean + 3 sigma 28.7 to 28.9 mW, while the row's
       eight seeds peak at 26.96 mW. The reference current (sigma 2.7%) moves every current
       together.
     - serious
     - The reference resistor is 16 units of 0.35 x 2.1 um (four in series by four in
       parallel), the core nfets 100/1 and 2 x 400/1, the core pfet mirror 32/2 and its
       output 128/2. The reference sigma fell from 3.95% to 0.91% and the power at ff with low
       passives, 1.8 V, 27 C had mean + 3 sigma 26.28 mW over 32 samples
       (doc/notes/reference-mismatch.md); with the margin changes of RL5 it is 26.24 mW
       (doc/notes/margins.md, attempt 3).
     - Covered: project row power_3sigma (32 samples, statistic "3sigma", ff_cold at 1.8 V
       and 27 C, limit 27 mW) in CI, beside the locked power row.
   * - RL2
     - The stage-2 gate fingers are fed from one end (128.5 ohm of nfet and 44.6 ohm of pfet
       gate resistance in each second stage), and ``make gate-contacts`` checks stage 1
       only. With these resistors in the extracted netlist NF at ff_hot reaches 4.01 dB in one
       of eight samples.
     - serious
     - Stage 2 is drawn like stage 1, with a poly bar contacted in line with every finger at
       both ends; the nfet is split into 8 fingers of 4 um. The estimates are 8.03 and 11.16
       ohm, 0.013 to 0.017 dB of NF for each second stage and 0.040 to 0.042 dB for stage 1
       (doc/notes/gate-resistance.md).
     - Covered: ``make gate-contacts`` on lna_stage1 and lna_stage2 in CI; the planted layout
       fault stage2_gate_contacts_one_end of signoff/lna_core.toml, whose fingers are fed from
       one end, fails it; ``make gate-study`` and ``make samples32`` run the noise bench with
       a resistor in series with every extracted finger's gate.
   * - RL3
     - The tester read the gain at 900 MHz, single-output mode, 1.8 V and 27 C, with a guard
       band of 0.2025 dB, the worst detector error of 40 draws, while the gain row holds the
       lowest gain from 0.4 to 1.0 GHz in every mode over supply and temperature. A part at
       the former limit has about 13.7 dB at 1.0 GHz in dual mode at 27 C.
     - serious
     - The pass limit is 14 dB plus three terms from ``make guard-band``, each mean + 3 sigma
       over 16 mismatch samples at its worst of five tester corners at 1.8 V and 27 C (tt,
       ss with high passives, ff with low passives, and both crossings of transistor and
       capacitor corners). The first run gave a limit of 18.27 dB, which rejected every sample
       at ff with low passives and at ss with low passives and 3 of 16 at tt, and found 14.10 dB
       at ff with low passives, 1.62 V and -40 C. After the margin changes of RL5 the terms are
       0.69 dB of detector error with its sign, 0.67 dB of offset and 2.44 dB of drop, the
       limit 17.80 dB. It rejects the 16 samples at ss with low passives, which the detector
       reads 0.51 to 0.56 dB low while their lowest gain over supply and temperature is
       15.80 dB, and no sample of the other corners; the lowest gain of the grid is 15.51 dB
       (doc/notes/guard-band.md). The yield is stated in doc/tester.md and is not raised by
       shrinking a term.
     - Covered: tests/test_tester.py (readings just above and below the limit, missing or
       garbled guard-band file) and tests/test_guard_band.py; the tables of doc/tester.md,
       written by doc/guard_band.py from the runs, outside CI.
   * - RL4
     - The model was fitted at 0.7 GHz and compared only there. At tt it was 0.11 dB high at
       0.4 GHz and 0.50 dB low at 1.0 GHz in single-output mode, 0.61 dB low at 1.0 GHz in
       dual mode, and 0.40 dB optimistic on IIP3. The low corner sat on the first pole (both
       111 MHz) with a fit residual of 2.05 dB, the dual-mode change was one flat step, and
       the cubic stood ahead of both poles, so IIP3 and P1dB could not move with frequency.
     - serious
     - model/lna.va follows the circuit: input match, second-order low corner, stage-1 pole,
       dual-mode dip at out1, the cubic of each path behind out1, then the output pole and
       zero. The fit runs over 0.1 to 3 GHz with the low corner bounded to 1 to 100 MHz and the
       poles to 1 to 100 GHz. The front-end block carries the supply package and lna_decap,
       and the cubic comes from its two-tone run with both outputs on
       (doc/notes/model-fit.md).
     - Covered: rows model_band (gain at 0.4, 0.7 and 1.0 GHz, single and dual mode, at most
       0.5 dB) and model_iip3 (against the model bench's own transistor two-tone run, at most
       1.0 dB) at the five locked corners; tests/test_model_fit.py (low corner with two poles,
       cubic behind a known pole); the planted fault follower_coupling_cap_decimal on row
       model_gain_tt.
   * - RL5
     - NF margin at hot, low-supply conditions is under 0.1 dB once the drawn gate
       resistances are counted, and the IIP3 at ss_cold has mean - 3 sigma of -12.13 dBm
       over 24 samples.
     - serious
     - The follower is 120/0.15 (was 120/0.3) with its gate divider at 0.96 and its sink at
       4/64, the vbp2 unit four 10/0.15 fingers at 230 uA, and the stage-1 mirror 9.4/1
       (doc/notes/margins.md, three recorded attempts, the third kept). With the
       gate-resistance estimates of every drawn stage in, the worst NF over the eight samples
       is 3.73 dB at ff_hot; over 32 samples NF is at most 3.73 dB at ss_hot and ff_hot (mean
       + 3 sigma 3.78 dB), IIP3 mean - 3 sigma is -10.65 dBm at ss_cold and -11.09 dBm at
       ss_hot, and the power mean + 3 sigma 26.24 mW (doc/notes/mismatch-32.md).
     - Covered: the locked rows nf and iip3 over eight samples in CI; project row
       power_3sigma in CI; ``make samples32`` (NF at ss_hot and ff_hot and IIP3 at ss_cold and
       ss_hot with gate resistance, power at ff_cold, 32 samples each), outside CI.
   * - RL6
     - CI took 45.6 minutes on a quiet machine and 98 minutes on a busy one. The crossed
       detector fault reran the detector row at five corners and eight samples, 40 runs of
       about 2.5 minutes on the extracted core, and the three faults of lna.toml took 3398 s.
     - moderate
     - Every fault of signoff/lna.toml fails a row at tt without mismatch: detector_tt (one
       detector run), isolation_tt (one ac run), model_gain_tt (one model bench run) and the
       logic row. The README records the time of each bench and fault.
     - Covered: the faults check of signoff/lna.toml; CI run time in the README.

Review of the later work
------------------------

The plan for a detector trim and a third output path was reviewed before either was built.
Entry PR3 concerns the trim. Entries PR1, PR2, PR4 and PR5 concern the third path. While the
third path was built, two faults of the mode switch showed up in the two-tone bench (PR6 and
PR7), and the plan as revised for them was reviewed twice more, by reviewers who got only the
specification and the revised plan (PR8 to PR13).

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PR3
     - The tester's guard band came from the locked corners, which pair transistor and
       capacitor corners so that the coupling ratio r and the slope factor n of the detector
       cancel. At ff transistors with high capacitors the detector alone was 0.53 dB off, and
       0.84 dB on the whole amplifier at ff with high passives in the crossings record.
     - serious
     - The coupling MIMs are about 500 fF (20 times the follower gate), which cuts the r term
       between capacitor corners from 0.38 to 0.11 dB, and the gate bias is two stacked diodes
       in weak inversion, so that the tone-off level follows the thresholds rather than the
       bias resistor. The tester corrects k for each part from its tone-off reading, with the
       slope fitted by ``make calibration`` on samples 9 to 24. On the block the worst error
       fell from 0.48 to 0.30 dB over samples 1 to 8 at five points, not to the 0.13 dB
       expected, because n also moves by 0.16 to 0.2 dB with the resistor corner through the
       sink current, which one tone-off reading cannot tell apart. On the whole amplifier the
       detector term of the guard band fell from 0.55 to 0.40 dB and the tester limit from
       17.67 to 17.52 dB (doc/notes/detector-trim.md, doc/tester.md).
     - Covered: project row detector_trim (corrected block error at most 0.40 dB, the detector
       term of the trimmed guard band) and detector_untrimmed at tt, ss_cold, ff_cold and both
       crossings at 1.8 V and 27 C over eight samples in CI; the detector bench prints the
       corrected prediction; tests/test_tester.py, tests/test_detector.py and
       tests/test_calibrate.py (correction by a known tone-off offset, garbled or missing
       tone-off reading, missing trim); the trimmed and untrimmed guard bands of doc/tester.md
       from ``make guard-band``, outside CI.
   * - PR1
     - A third second stage on out1, always on or switched with path C, puts dual-output power
       at 28.8 mW for every pair that includes C and takes S11 at ss_hot to -9.0 dB with three
       outputs on, gain down 1.1 dB and NF at ff_hot up 0.2 dB.
     - serious
     - Path C is a third follower on out2b beside path B, with no second stage of its own.
     - Covered: project rows power_pairs_c (outputs a and c, b and c, at most 27 mW at ff_cold,
       1.8 V, 27 C over eight samples) and power_three (all three, mean + 3 sigma over 32
       samples against a budget of 29.3 mW); the locked power row holds a and b.
   * - PR2
     - With the former mode switch an off follower on a shared node clamps its 1.6 pF coupling
       MIM to vss through the gate shunt, and path B falls to 13.3 dB at ff_hot whenever C is
       off. Without the gate shunt the off follower leaks through its gate-source capacitance.
     - serious
     - lna_modesw has no gate shunt. Its output shunt grows and moves to the follower source
       (PR7). The same cell serves all three paths.
     - Covered: ac in every mode at every locked corner over eight samples, the locked rows in
       modes a, b and a+b with C present and off, and the project rows gain_c, s11_c and
       isolation_c.
   * - PR4
     - Three outputs need a two-bit selection with one unused code, and four tester settings
       cannot tell every crossed or stuck selection apart.
     - moderate
     - The unused code 11 biases no follower, so det_out reads low. The tester reads seven
       settings (PR12).
     - Covered: the logic bench over all 64 input vectors on the RTL and the gate netlist, its
       reset test, the planted fault crossed_select_lines; tests/test_tester.py with crossed B
       and C, each selection bit stuck, an OR at the unused code, a dead output and a garbled
       record.
   * - PR5
     - Running every locked row in every mode takes the sampled mode-runs from about 360 to
       720-760.
     - moderate
     - ac in every mode and power of every pair at every corner; the two-tone run of B and C at
       ss_cold and ss_hot over mismatch and at the other corners once, A and C at tt, the
       noise of mode C at ff_hot and ss_hot over mismatch and elsewhere once, the detector on C
       once at each corner; faults on short rows.
     - Covered: CI run time and bench times in the README.
   * - PR6
     - Without the gate shunt the off follower's switched supply floats on the leakage of its
       series pfet, and with it the gate divider. In dual mode A and B at tt the intercept of
       out_b read -9.03, -10.9 and -14.1 dBm at -45, -55 and -60 dBm tones, while out_a held
       -9.0 to -8.6 dBm (doc/notes/off-follower.md).
     - serious
     - A drain shunt (1 um nfet driven by off) holds the switched supply and the gate at vss;
       the gate sits at 2.4 mV at ff_hot, and path B loses 0.03 dB.
     - Covered: project row modesw_off_gate (off gate at most 5 mV at every locked corner), the
       planted fault drain_shunt_gate_on_vss, and the two-tone check of the cubic range in
       every two-tone run.
   * - PR7
     - With the shunt grown to 48 um on the output pin, whose DC level is 0 V, its drain
       junction bent the IM3 products at ff_hot: the intercepts of both outputs moved by
       0.56 to 0.62 dB between -45 and -55 dBm tones.
     - serious
     - The output shunt moves to the follower source, ahead of the output coupling MIM, where
       the on follower keeps the junction reverse biased. 24 um gives 38.7 dB of isolation at
       ss_hot and 39.1 dB at ff_hot (the former cell 37.1 and 37.4 dB), and -11.43 dBm at
       ss_hot against -11.31 dBm of the former cell; 48 um cost 0.14 dB more IIP3.
     - Covered: the locked iip3 and isolation rows and the project rows isolation_c, iip3_bc
       and iip3_bc_corners.
   * - PR8
     - Review of the drain shunt: the plan said that 2.3 uA of pfet leakage flows into the gate
       divider at ff_hot, while the divider carries about 0.24 uA at the stated levels and the
       rest flows through the off follower.
     - minor
     - The plan's text was corrected. No change to the circuit.
     - Covered: modesw_block prints the off gate and switched-supply levels at every corner.
   * - PR9
     - Review of the drain shunt: no row would see the floating switched supply return, since
       the two-tone figure at -45 dBm hardly moved.
     - minor
     - The DC row modesw_off_gate at every locked corner, and the planted fault that removes the
       drain shunt.
     - Covered: modesw_off_gate and drain_shunt_gate_on_vss in CI.
   * - PR10
     - Review of the source shunt: 48 um on the source cost 0.26 dB of IIP3 at ss_hot against
       the former cell, which the reviewer showed could reach the -12 dBm limit if the drawn core
       had little margin there.
     - serious
     - The shunt is 24 um (PR7). Isolation stays above that of the former cell.
     - Covered: iip3 over eight samples at every locked corner, and iip3_bc.
   * - PR11
     - Review of the source shunt: with the shunt on the follower source, turning a path off
       steps its pin below vss by about the follower's source level through the 7.2 pF output
       MIM, and turning it on steps the pin up by the same amount, recovering through the
       mixer's return (7.6 ns with 1 kohm).
     - minor
     - Mode changes are static, so the amplifier rows are unaffected. The datasheet states the
       excursion, taken from the function bench.
     - Covered: function.pin_min_v and function.pin_max_v at every corner, in the datasheet.
   * - PR12
     - Both reviews: the seven tester settings of the plan, with each output enabled and the
       next one selected, pass a part whose decoder biases two followers for one code (a
       stuck-at-1 inside a decode gate), which reads low by about 2.4 dB.
     - moderate
     - The tester keeps seven settings but reads each code with only its own output enabled,
       each code with the two other outputs enabled (no step allowed), and the unused code with
       all three enabled (det_out low). The reviewer's enumeration of every map from the four
       codes to sets of followers found no wrong map that passes.
     - Covered: tests/test_tester.py with a double selection among its cases.
   * - PR13
     - Review of the source shunt: the rows of path C ran the two-tone of B and C, the noise of
       mode C and the detector on C at too few corners, leaving out ff_hot for the two-tone.
     - moderate
     - One run without mismatch at each locked corner that the sampled rows leave out.
     - Covered: project rows iip3_bc_corners, nf_c_corners and detector_c_corners.
   * - PR14
     - Both reviews: the plan gave no select-code table and no limit for three-output power,
       and its function bench never stepped en_c.
     - minor
     - The datasheet gives the ports, the eight modes and the select codes; power_three states
       its budget; the function bench steps through dual, a, b, b+c, c, a+c and a+b+c.
     - Covered: the logic bench, power_three, and the rows function and function_c.

Corrections to the documents
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DC1
     - Tester example held three invalid settings; the datasheet omitted that the benches' vss
       return is bare, and 1 nH there fails S11.
     - moderate
     - Committed record printed; ground return stated.
     - Example: tests/test_tester.py; ground return: not covered, documents only.

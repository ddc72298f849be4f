# Crossings of process, supply, temperature and passives

The binding rows are held at five corners, in which the passives follow the process. The
crossings below break that pairing, or take a process corner to the other end of the supply
or temperature range. Each is run once, without mismatch, on the ac, noise and twotone benches
of the whole amplifier and on the block benches. They are run outside CI.

| Crossing | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ff_hot_high_vdd | ff | 1.98 | 85 | low |
| ss_cold_high_vdd | ss | 1.98 | -40 | high |
| ss_hot_low_rc | ss | 1.62 | 85 | low |
| ff_cold_high_rc | ff | 1.98 | -40 | high |
| sf_hot | sf | 1.62 | 85 | typical |
| fs_hot | fs | 1.62 | 85 | typical |
| tt_hot | tt | 1.62 | 85 | typical |

The design is being revised. The tables below are of revision befce56, with no uncommitted
changes in xschem/ or spice/ when the runs started. The twotone bench and its post in the
working tree were newer than befce56 and held the second run 10 dB lower.

## Running

    make crossings

The target writes build/crossings/crossings.toml, which includes signoff/lna.toml and adds the
seven corners. They are kept out of signoff/lna.toml because the rows without a corners list
(function, stability, startup, model, bandwidth and iip3_stretch) run at every corner of the
configuration, so CI would run them at the crossings too. Two `signoff sim` calls follow, one
for the amplifier benches and one for the block benches, each with `--samples 0 -j 4` and
its own folder (build/crossings/amplifier, build/crossings/blocks). The printed lines of each
call go beside its folder as a .txt file. Then `python3 -m lna.sweep_table` writes
build/crossings/tables.md from the run folders.

The whole run took 34 s of wall time and 101 s of CPU time on 4 cores. The target fails
when any run is void or any file that it reads is missing or garbled.

The benches of the whole amplifier are judged against the limits of the locked rows. The
block benches state their own limits in `* limit` comment lines, which the table script
reads. benches/blocks/stage1_bias.sp states none, so its figures are listed as printed.

## Block benches

benches/blocks/stage2_block.sp holds one lna_stage2 with fb tied to out2, fed with vbp2 from
lna_bias. out1 is driven from 120 ohm, the output resistance of stage 1, and out2 carries
0.1 pF for the follower input. The figures are taken at 0.7 GHz.

| Figure | Meaning | Limit |
|---|---|---|
| stage2_gain | \|v(out2)/v(out1)\| | 1.5 to 2 |
| stage2_rin_ohm | 1/Re(Y) of the input admittance at out1, the load that stage 1 sees | 340 to 460 ohm |
| stage2_cin_ff | Im(Y)/ω at out1 | none |
| stage2_idd_ma | stage supply current, bias cell excluded | none |

benches/blocks/modesw_block.sp holds two lna_modesw cells. The on cell has a 1.3 mA sink on
vdrain. The off cell has vdrain held at vss, so the full supply stands across the series
pfet, and its gate is driven at 1 GHz from a 120 ohm source through 0.8 pF. The cell has no
path from gate to out of its own, so an nfet_01v8 of W 40, L 0.3, nf 8 (the follower of
lna_buffer at befce56) stands in for the buffer, with the mixer load of 1 kohm and 400 fF on
out.

| Figure | Meaning | Limit |
|---|---|---|
| modesw_drop_mv | vdd to vdrain at 1.3 mA | at most 40 mV |
| modesw_ron_ohm | the same drop over 1.3 mA | none |
| modesw_isolation_db | source emf over v(out), off, 1 GHz | at least 40 dB |
| modesw_leak_na | supply current of the off cell | none |

Not run at the crossings:

- benches/blocks/detector_block.sp. It is registered as the bench detector_block in
  signoff/lna.toml and runs under `signoff sim` at tt. signoff drops its own model and cell
  includes, but the deck keeps `.temp 27` and takes its supply from `.param supply=1.8`. At
  any other corner signoff voids the run (the deck ran at 27 C, not the corner's
  temperature), and a call over corners of different supplies stops before any run because
  the deck never uses {vdd}. The deck runs at the crossings once its `.temp` line is removed
  and its supply is taken from {vdd}.
- lna_buffer and lna_decap, which are being redesigned and have no block bench yet. They have
  their own place in benches/sweeps.mk (CROSSING_CELLS_WITHOUT_BENCH), and their benches join
  CROSSING_BLOCKS when they exist.

## Results

### ac

| Crossing | gain (at least 14 dB) | s11 (at most -9 dB) | isolation (at least 30 dB) | bandwidth, stretch (at least 2 GHz) |
|---|---|---|---|---|
| ff_hot_high_vdd | 18.17 pass | -15.24 pass | 41.1 pass | 1.384 miss |
| ss_cold_high_vdd | 21.46 pass | -17.76 pass | 43.74 pass | 1.307 miss |
| ss_hot_low_rc | 16.52 pass | -16.76 pass | 38.8 pass | 1.234 miss |
| ff_cold_high_rc | 21.08 pass | -16.01 pass | 44.05 pass | 1.398 miss |
| sf_hot | 17.89 pass | -15.63 pass | 39.94 pass | 1.256 miss |
| fs_hot | 17.65 pass | -15.77 pass | 39.07 pass | 1.221 miss |
| tt_hot | 17.8 pass | -15.73 pass | 39.56 pass | 1.238 miss |

### noise

| Crossing | nf (at most 4 dB) |
|---|---|
| ff_hot_high_vdd | 3.755 pass |
| ss_cold_high_vdd | 2.299 pass |
| ss_hot_low_rc | 4.248 miss |
| ff_cold_high_rc | 2.291 pass |
| sf_hot | 4.005 miss |
| fs_hot | 4.038 miss |
| tt_hot | 4.014 miss |

### twotone

| Crossing | iip3 (at least -12 dBm) | iip3_stretch, stretch (at least -8 dBm) |
|---|---|---|
| ff_hot_high_vdd | -5.93 pass | -5.93 pass |
| ss_cold_high_vdd | void | void |
| ss_hot_low_rc | -8.481 pass | -8.481 miss |
| ff_cold_high_rc | -9.263 pass | -9.263 miss |
| sf_hot | -9.019 pass | -9.019 miss |
| fs_hot | -9.524 pass | -9.524 miss |
| tt_hot | -9.226 pass | -9.226 miss |

The run at ss_cold_high_vdd is void. Its post rejected the intercept because it moved by
1.77 dB between the -30 dBm and the -40 dBm tones (-8.75 and -10.51 dBm on both outputs), more
than the 0.3 dB that a cubic intercept allows, so the tones at ss, 1.98 V and -40 C are
outside the cubic range.

### stage1_bias

| Crossing | stage1_idd_ma | stage1_gmn_ms | stage1_gmp_ms | stage1_gm_ms | iref_ua | stage1_vout_v | stage1_vsd_p_v | stage1_vsg_p_v |
|---|---|---|---|---|---|---|---|---|
| ff_hot_high_vdd | 10.24 | 79.71 | 46.08 | 125.8 | 33.89 | 0.8473 | 1.133 | 1.127 |
| ss_cold_high_vdd | 5.508 | 70.98 | 39.4 | 110.4 | 19.75 | 0.8592 | 1.121 | 1.276 |
| ss_hot_low_rc | 9 | 71.26 | 39.64 | 110.9 | 34.47 | 0.8658 | 0.7542 | 1.206 |
| ff_cold_high_rc | 5.346 | 72.77 | 40.97 | 113.7 | 18.6 | 0.8273 | 1.153 | 1.183 |
| sf_hot | 7.622 | 67.49 | 37.95 | 105.4 | 28.44 | 0.7969 | 0.8231 | 1.188 |
| fs_hot | 7.596 | 67.45 | 37.77 | 105.2 | 28.67 | 0.8593 | 0.7607 | 1.063 |
| tt_hot | 7.617 | 67.53 | 37.97 | 105.5 | 28.56 | 0.8281 | 0.7919 | 1.125 |

### stage2_block

| Crossing | stage2_gain (1.5 to 2) | stage2_rin_ohm (340 to 460) | stage2_idd_ma | stage2_cin_ff |
|---|---|---|---|---|
| ff_hot_high_vdd | 1.376 miss | 544.6 miss | 2.293 | 365.7 |
| ss_cold_high_vdd | 1.686 pass | 557 miss | 1.01 | 342.4 |
| ss_hot_low_rc | 1.299 miss | 578 miss | 1.422 | 345.2 |
| ff_cold_high_rc | 1.632 pass | 550.2 miss | 1.348 | 350 |
| sf_hot | 1.331 miss | 620.7 miss | 1.256 | 330.8 |
| fs_hot | 1.335 miss | 619.9 miss | 1.313 | 333.3 |
| tt_hot | 1.336 miss | 619.7 miss | 1.286 | 332 |

### modesw_block

| Crossing | modesw_drop_mv (at most 40) | modesw_isolation_db (at least 40) | modesw_ron_ohm | modesw_leak_na |
|---|---|---|---|---|
| ff_hot_high_vdd | 72.24 miss | 40.92 pass | 55.57 | 2610 |
| ss_cold_high_vdd | 79.63 miss | 44.21 pass | 61.25 | 0.02508 |
| ss_hot_low_rc | 104.6 miss | 39.54 miss | 80.45 | 10.22 |
| ff_cold_high_rc | 68.74 miss | 45.16 pass | 52.87 | 2.283 |
| sf_hot | 102.5 miss | 39.73 miss | 78.83 | 37.79 |
| fs_hot | 89.19 miss | 39.74 miss | 68.61 | 353.2 |
| tt_hot | 95.04 miss | 39.79 miss | 73.11 | 126.2 |

## Misses

Binding rows of the whole amplifier:

- ss_hot_low_rc, noise, nf: 4.248 dB against at most 4 dB
- sf_hot, noise, nf: 4.005 dB against at most 4 dB
- fs_hot, noise, nf: 4.038 dB against at most 4 dB
- tt_hot, noise, nf: 4.014 dB against at most 4 dB
- ss_cold_high_vdd, twotone, iip3: void, see above

Stretch rows of the whole amplifier:

- ff_hot_high_vdd, ac, bandwidth: 1.384 GHz against at least 2 GHz
- ss_cold_high_vdd, ac, bandwidth: 1.307 GHz against at least 2 GHz
- ss_hot_low_rc, ac, bandwidth: 1.234 GHz against at least 2 GHz
- ff_cold_high_rc, ac, bandwidth: 1.398 GHz against at least 2 GHz
- sf_hot, ac, bandwidth: 1.256 GHz against at least 2 GHz
- fs_hot, ac, bandwidth: 1.221 GHz against at least 2 GHz
- tt_hot, ac, bandwidth: 1.238 GHz against at least 2 GHz
- ss_hot_low_rc, twotone, iip3_stretch: -8.481 dBm against at least -8 dBm
- ff_cold_high_rc, twotone, iip3_stretch: -9.263 dBm against at least -8 dBm
- sf_hot, twotone, iip3_stretch: -9.019 dBm against at least -8 dBm
- fs_hot, twotone, iip3_stretch: -9.524 dBm against at least -8 dBm
- tt_hot, twotone, iip3_stretch: -9.226 dBm against at least -8 dBm

Block benches:

- ff_hot_high_vdd, stage2_block, stage2_gain: 1.376 against 1.5 to 2
- ss_hot_low_rc, stage2_block, stage2_gain: 1.299 against 1.5 to 2
- sf_hot, stage2_block, stage2_gain: 1.331 against 1.5 to 2
- fs_hot, stage2_block, stage2_gain: 1.335 against 1.5 to 2
- tt_hot, stage2_block, stage2_gain: 1.336 against 1.5 to 2
- ff_hot_high_vdd, stage2_block, stage2_rin_ohm: 544.6 against 340 to 460
- ss_cold_high_vdd, stage2_block, stage2_rin_ohm: 557 against 340 to 460
- ss_hot_low_rc, stage2_block, stage2_rin_ohm: 578 against 340 to 460
- ff_cold_high_rc, stage2_block, stage2_rin_ohm: 550.2 against 340 to 460
- sf_hot, stage2_block, stage2_rin_ohm: 620.7 against 340 to 460
- fs_hot, stage2_block, stage2_rin_ohm: 619.9 against 340 to 460
- tt_hot, stage2_block, stage2_rin_ohm: 619.7 against 340 to 460
- ff_hot_high_vdd, modesw_block, modesw_drop_mv: 72.24 against at most 40
- ss_cold_high_vdd, modesw_block, modesw_drop_mv: 79.63 against at most 40
- ss_hot_low_rc, modesw_block, modesw_drop_mv: 104.6 against at most 40
- ff_cold_high_rc, modesw_block, modesw_drop_mv: 68.74 against at most 40
- sf_hot, modesw_block, modesw_drop_mv: 102.5 against at most 40
- fs_hot, modesw_block, modesw_drop_mv: 89.19 against at most 40
- tt_hot, modesw_block, modesw_drop_mv: 95.04 against at most 40
- ss_hot_low_rc, modesw_block, modesw_isolation_db: 39.54 against at least 40
- sf_hot, modesw_block, modesw_isolation_db: 39.73 against at least 40
- fs_hot, modesw_block, modesw_isolation_db: 39.74 against at least 40
- tt_hot, modesw_block, modesw_isolation_db: 39.79 against at least 40

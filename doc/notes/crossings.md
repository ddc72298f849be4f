# Crossings of process, supply, temperature and passives

The binding rows are held at five corners, in which the passives follow the process. The
crossings below break that pairing, take a process corner to the other end of the supply or
temperature range, or set the skewed processes sf and fs against both passive corners. Each
is run once, without mismatch, on the ac, noise and twotone benches of the whole amplifier, on
the detector bench of the whole amplifier at 27 C (the temperature of its row), and on the
block benches. They are run outside CI.

| Crossing | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ff_hot_high_vdd | ff | 1.98 | 85 | low |
| ss_cold_high_vdd | ss | 1.98 | -40 | high |
| ss_hot_low_rc | ss | 1.62 | 85 | low |
| ff_cold_high_rc | ff | 1.98 | -40 | high |
| sf_hot | sf | 1.62 | 85 | typical |
| fs_hot | fs | 1.62 | 85 | typical |
| tt_hot | tt | 1.62 | 85 | typical |
| sf_hot_low_rc | sf | 1.62 | 85 | low |
| sf_hot_high_rc | sf | 1.62 | 85 | high |
| fs_hot_low_rc | fs | 1.62 | 85 | low |
| fs_hot_high_rc | fs | 1.62 | 85 | high |
| sf_cold_low_rc | sf | 1.62 | -40 | low |
| sf_cold_high_rc | sf | 1.62 | -40 | high |
| fs_cold_low_rc | fs | 1.62 | -40 | low |
| fs_cold_high_rc | fs | 1.62 | -40 | high |

## Running

    make crossings

The target writes build/crossings/crossings.toml, which includes signoff/lna.toml and adds the
crossings as corners. They are kept out of signoff/lna.toml because the rows without a corners
list (function, stability, startup, model, bandwidth and iip3_stretch) run at every corner of
the configuration, so CI would run them at the crossings too. Three `signoff sim` calls
follow (the amplifier benches, the block benches, and the detector bench with `--at
temp=27`), each with `--samples 0 -j 4` and its own folder under build/crossings/, and then
`python3 -m lna.sweep_table` writes build/crossings/tables.md. The target fails when any run
is void or any file that it reads is missing or garbled.

The benches of the whole amplifier are judged against the limits of the locked rows. The block
benches state their own limits in `* limit` comment lines, taken from the block budgets of this
design: stage-2 gain 1.1 to 1.7 and input resistance 450 to 700 ohm (the load on out1 that the
match was set with), mode-switch drop at most 60 mV at 1.3 mA and off isolation at least
40 dB, follower gain 0.5 to 0.8 and current 0.5 to 1.8 mA, supply impedance behind the package
at most 3 ohm in the band with its resonance below 400 MHz. benches/blocks/stage1_bias.sp
states none, so its figures are listed as printed. benches/blocks/detector_block.sp sets 27 C
and 1.8 V itself and feeds vbn from an ideal 100 uA, so it is not run at the crossings; the
detector bench of the whole amplifier stands in for it there.

## Results

The tables come from `make crossings` on the circuits committed at 362a5d1 (bias with the
16-unit reference, follower 120/0.15, stage 2 drawn with its gates contacted at both ends,
two-tone window of 10 ns and detector tone of 230 ns), and are written by lna/sweep_table.py.
The columns isolation_tt and detector_tt are the typical project rows that read the same
figures.

### ac

| Crossing | gain (at least 14 dB) | s11 (at most -9 dB) | isolation (at least 30 dB) | bandwidth, stretch (at least 2 GHz) | isolation_tt (at least 30 dB) |
|---|---|---|---|---|---|
| ff_hot_high_vdd | 18.55 pass | -12.78 pass | 40.6 pass | 1.228 miss | 40.6 pass |
| ss_cold_high_vdd | 21.1 pass | -12.53 pass | 45.37 pass | 1.089 miss | 45.37 pass |
| ss_hot_low_rc | 16.81 pass | -12.54 pass | 38.09 pass | 1.104 miss | 38.09 pass |
| ff_cold_high_rc | 21.41 pass | -12.05 pass | 48.29 pass | 1.176 miss | 48.29 pass |
| sf_hot | 17.81 pass | -11.46 pass | 39.24 pass | 1.101 miss | 39.24 pass |
| fs_hot | 17.83 pass | -11.47 pass | 38.25 pass | 1.085 miss | 38.25 pass |
| tt_hot | 17.86 pass | -11.48 pass | 38.77 pass | 1.093 miss | 38.77 pass |
| sf_hot_low_rc | 16.65 pass | -12.47 pass | 39.22 pass | 1.145 miss | 39.22 pass |
| sf_hot_high_rc | 19 pass | -10.37 pass | 39.34 pass | 1.042 miss | 39.34 pass |
| fs_hot_low_rc | 16.65 pass | -12.5 pass | 38.25 pass | 1.131 miss | 38.25 pass |
| fs_hot_high_rc | 19.03 pass | -10.35 pass | 38.33 pass | 1.026 miss | 38.33 pass |
| sf_cold_low_rc | 15.55 pass | -14.59 pass | 44.48 pass | 1.183 miss | 44.48 pass |
| sf_cold_high_rc | 17.59 pass | -11.76 pass | 44.65 pass | 1.083 miss | 44.65 pass |
| fs_cold_low_rc | 16.16 pass | -14.68 pass | 43.35 pass | 1.179 miss | 43.35 pass |
| fs_cold_high_rc | 18.28 pass | -11.74 pass | 43.49 pass | 1.074 miss | 43.49 pass |

### noise

| Crossing | nf (at most 4 dB) |
|---|---|
| ff_hot_high_vdd | 3.255 pass |
| ss_cold_high_vdd | 2.241 pass |
| ss_hot_low_rc | 3.702 pass |
| ff_cold_high_rc | 2.163 pass |
| sf_hot | 3.613 pass |
| fs_hot | 3.595 pass |
| tt_hot | 3.596 pass |
| sf_hot_low_rc | 3.678 pass |
| sf_hot_high_rc | 3.556 pass |
| fs_hot_low_rc | 3.661 pass |
| fs_hot_high_rc | 3.538 pass |
| sf_cold_low_rc | 2.703 pass |
| sf_cold_high_rc | 2.616 pass |
| fs_cold_low_rc | 2.612 pass |
| fs_cold_high_rc | 2.532 pass |

### twotone

| Crossing | iip3 (at least -12 dBm) | iip3_stretch, stretch (at least -8 dBm) |
|---|---|---|
| ff_hot_high_vdd | -6.708 pass | -6.708 pass |
| ss_cold_high_vdd | -10.25 pass | -10.25 miss |
| ss_hot_low_rc | -8.064 pass | -8.064 miss |
| ff_cold_high_rc | -9.772 pass | -9.772 miss |
| sf_hot | -8.622 pass | -8.622 miss |
| fs_hot | -8.995 pass | -8.995 miss |
| tt_hot | -8.744 pass | -8.744 miss |
| sf_hot_low_rc | -7.65 pass | -7.65 pass |
| sf_hot_high_rc | -10.01 pass | -10.01 miss |
| fs_hot_low_rc | -7.908 pass | -7.908 pass |
| fs_hot_high_rc | -10.79 pass | -10.79 miss |
| sf_cold_low_rc | -7.084 pass | -7.084 pass |
| sf_cold_high_rc | -8.946 pass | -8.946 miss |
| fs_cold_low_rc | -7.427 pass | -7.427 pass |
| fs_cold_high_rc | -8.613 pass | -8.613 miss |

### stage1_bias

| Crossing | stage1_idd_ma | stage1_gmn_ms | stage1_gmp_ms | stage1_gm_ms | iref_ua | stage1_vout_v | stage1_vsd_p_v | stage1_vsg_p_v |
|---|---|---|---|---|---|---|---|---|
| ff_hot_high_vdd | 8.764 | 74.34 | 40.65 | 115 | 31.31 | 0.8351 | 1.145 | 1.096 |
| ss_cold_high_vdd | 4.897 | 65.34 | 35.16 | 100.5 | 18.25 | 0.8527 | 1.127 | 1.255 |
| ss_hot_low_rc | 7.859 | 66.5 | 35.25 | 101.8 | 32.41 | 0.8568 | 0.7632 | 1.18 |
| ff_cold_high_rc | 4.72 | 67.06 | 36.65 | 103.7 | 17.16 | 0.8193 | 1.161 | 1.164 |
| sf_hot | 6.733 | 63.2 | 33.95 | 97.15 | 26.72 | 0.7906 | 0.8294 | 1.164 |
| fs_hot | 6.636 | 62.81 | 33.52 | 96.33 | 26.83 | 0.8518 | 0.7682 | 1.038 |
| tt_hot | 6.688 | 63.05 | 33.82 | 96.87 | 26.78 | 0.8212 | 0.7988 | 1.101 |
| sf_hot_low_rc | 7.744 | 67.89 | 36.12 | 104 | 31.35 | 0.8061 | 0.8139 | 1.196 |
| sf_hot_high_rc | 5.987 | 59.32 | 32.16 | 91.48 | 23.42 | 0.7784 | 0.8416 | 1.14 |
| fs_hot_low_rc | 7.679 | 67.68 | 35.86 | 103.5 | 31.49 | 0.8679 | 0.7521 | 1.071 |
| fs_hot_high_rc | 5.877 | 58.82 | 31.62 | 90.44 | 23.52 | 0.8393 | 0.7807 | 1.013 |
| sf_cold_low_rc | 5.331 | 69.99 | 36.78 | 106.8 | 22.81 | 0.8124 | 0.8076 | 1.307 |
| sf_cold_high_rc | 4.038 | 59.33 | 32.31 | 91.64 | 16.94 | 0.7923 | 0.8277 | 1.267 |
| fs_cold_low_rc | 5.233 | 69.73 | 36.32 | 106 | 22.96 | 0.8727 | 0.7473 | 1.177 |
| fs_cold_high_rc | 3.914 | 58.6 | 31.54 | 90.15 | 17.03 | 0.852 | 0.768 | 1.135 |

### stage2_block

| Crossing | stage2_gain (1.1 to 1.7) | stage2_rin_ohm (450 to 700) | stage2_idd_ma | stage2_cin_ff |
|---|---|---|---|---|
| ff_hot_high_vdd | 1.405 pass | 526.9 pass | 2.326 | 372.1 |
| ss_cold_high_vdd | 1.672 pass | 536 pass | 1.032 | 345.4 |
| ss_hot_low_rc | 1.305 pass | 552.3 pass | 1.494 | 351.5 |
| ff_cold_high_rc | 1.667 pass | 531.5 pass | 1.366 | 353.9 |
| sf_hot | 1.351 pass | 595.5 pass | 1.294 | 334.4 |
| fs_hot | 1.362 pass | 593 pass | 1.372 | 337.5 |
| tt_hot | 1.359 pass | 593.6 pass | 1.334 | 336 |
| sf_hot_low_rc | 1.26 pass | 560.7 pass | 1.461 | 353.8 |
| sf_hot_high_rc | 1.473 pass | 636.3 pass | 1.172 | 320.1 |
| fs_hot_low_rc | 1.267 pass | 559.3 pass | 1.547 | 356.8 |
| fs_hot_high_rc | 1.49 pass | 632.5 pass | 1.244 | 323.2 |
| sf_cold_low_rc | 1.086 miss | 552.6 pass | 0.7813 | 365.6 |
| sf_cold_high_rc | 1.223 pass | 638.3 pass | 0.6051 | 325 |
| fs_cold_low_rc | 1.141 pass | 538.8 pass | 0.88 | 372.6 |
| fs_cold_high_rc | 1.297 pass | 618 pass | 0.6852 | 330.9 |

### modesw_block

| Crossing | modesw_drop_mv (at most 60) | modesw_isolation_db (at least 40) | modesw_ron_ohm | modesw_leak_na |
|---|---|---|---|---|
| ff_hot_high_vdd | 35.57 pass | 43.48 pass | 27.36 | 5216 |
| ss_cold_high_vdd | 39.08 pass | 46.84 pass | 30.06 | 0.04818 |
| ss_hot_low_rc | 50.66 pass | 41.64 pass | 38.97 | 20.46 |
| ff_cold_high_rc | 33.86 pass | 49.07 pass | 26.04 | 4.558 |
| sf_hot | 49.57 pass | 42.09 pass | 38.13 | 75.9 |
| fs_hot | 43.51 pass | 41.61 pass | 33.47 | 704.3 |
| tt_hot | 46.2 pass | 41.87 pass | 35.54 | 252.3 |
| sf_hot_low_rc | 49.57 pass | 42.38 pass | 38.13 | 75.9 |
| sf_hot_high_rc | 49.57 pass | 41.86 pass | 38.13 | 75.9 |
| fs_hot_low_rc | 43.51 pass | 41.9 pass | 33.47 | 704.3 |
| fs_hot_high_rc | 43.51 pass | 41.37 pass | 33.47 | 704.3 |
| sf_cold_low_rc | 51.55 pass | 46.95 pass | 39.65 | 0.005526 |
| sf_cold_high_rc | 51.55 pass | 46.39 pass | 39.65 | 0.005526 |
| fs_cold_low_rc | 42.41 pass | 46.21 pass | 32.62 | 0.1142 |
| fs_cold_high_rc | 42.41 pass | 45.65 pass | 32.62 | 0.1142 |

### buffer_block

| Crossing | buffer_gain (0.5 to 0.8) | buffer_current_ma (0.5 to 1.8) |
|---|---|---|
| ff_hot_high_vdd | 0.6933 pass | 1.482 pass |
| ss_cold_high_vdd | 0.7223 pass | 1.097 pass |
| ss_hot_low_rc | 0.6533 pass | 0.9337 pass |
| ff_cold_high_rc | 0.7424 pass | 1.24 pass |
| sf_hot | 0.6671 pass | 0.9125 pass |
| fs_hot | 0.6591 pass | 0.8475 pass |
| tt_hot | 0.6632 pass | 0.8803 pass |
| sf_hot_low_rc | 0.6602 pass | 1.029 pass |
| sf_hot_high_rc | 0.6712 pass | 0.8034 pass |
| fs_hot_low_rc | 0.6527 pass | 0.9555 pass |
| fs_hot_high_rc | 0.6627 pass | 0.7462 pass |
| sf_cold_low_rc | 0.6832 pass | 1.075 pass |
| sf_cold_high_rc | 0.6993 pass | 0.8386 pass |
| fs_cold_low_rc | 0.6791 pass | 0.9978 pass |
| fs_cold_high_rc | 0.6943 pass | 0.7771 pass |

### decap_block

| Crossing | decap_supply_ohm_max (at most 3) | decap_resonance_mhz (at most 400) | below | above |
|---|---|---|---|---|
| ff_hot_high_vdd | 2.117 pass | 301.6 pass | 2.71e+08 | 3.322e+08 |
| ss_cold_high_vdd | 2.111 pass | 315.6 pass | 2.773e+08 | 3.539e+08 |
| ss_hot_low_rc | 2.137 pass | 302.9 pass | 2.723e+08 | 3.334e+08 |
| ff_cold_high_rc | 2.11 pass | 315.4 pass | 2.771e+08 | 3.537e+08 |
| sf_hot | 2.137 pass | 313.5 pass | 2.773e+08 | 3.497e+08 |
| fs_hot | 2.14 pass | 313.7 pass | 2.775e+08 | 3.499e+08 |
| tt_hot | 2.138 pass | 313.6 pass | 2.774e+08 | 3.498e+08 |
| sf_hot_low_rc | 2.134 pass | 302.6 pass | 2.721e+08 | 3.332e+08 |
| sf_hot_high_rc | 2.146 pass | 333.5 pass | 2.874e+08 | 3.795e+08 |
| fs_hot_low_rc | 2.137 pass | 302.9 pass | 2.723e+08 | 3.334e+08 |
| fs_hot_high_rc | 2.148 pass | 333.6 pass | 2.876e+08 | 3.796e+08 |
| sf_cold_low_rc | 2.115 pass | 295.8 pass | 2.685e+08 | 3.231e+08 |
| sf_cold_high_rc | 2.123 pass | 316.1 pass | 2.78e+08 | 3.543e+08 |
| fs_cold_low_rc | 2.118 pass | 296 pass | 2.687e+08 | 3.233e+08 |
| fs_cold_high_rc | 2.125 pass | 316.3 pass | 2.782e+08 | 3.544e+08 |

### detector

| Crossing | detector (at most 1.5 dB) | detector_tt (at most 1.5 dB) |
|---|---|---|
| ff_hot_high_vdd | 0.07886 pass | 0.07886 pass |
| ss_cold_high_vdd | 0.3726 pass | 0.3726 pass |
| ss_hot_low_rc | 0.6552 pass | 0.6552 pass |
| ff_cold_high_rc | 0.8055 pass | 0.8055 pass |
| sf_hot | 0.1822 pass | 0.1822 pass |
| fs_hot | 0.1284 pass | 0.1284 pass |
| tt_hot | 0.1506 pass | 0.1506 pass |
| sf_hot_low_rc | 0.574 pass | 0.574 pass |
| sf_hot_high_rc | 0.1514 pass | 0.1514 pass |
| fs_hot_low_rc | 0.5144 pass | 0.5144 pass |
| fs_hot_high_rc | 0.2007 pass | 0.2007 pass |
| sf_cold_low_rc | 0.574 pass | 0.574 pass |
| sf_cold_high_rc | 0.1514 pass | 0.1514 pass |
| fs_cold_low_rc | 0.5144 pass | 0.5144 pass |
| fs_cold_high_rc | 0.2007 pass | 0.2007 pass |

Misses:

- ff_hot_high_vdd, ac, bandwidth, stretch: 1.228 GHz against at least 2 GHz
- ss_cold_high_vdd, ac, bandwidth, stretch: 1.089 GHz against at least 2 GHz
- ss_hot_low_rc, ac, bandwidth, stretch: 1.104 GHz against at least 2 GHz
- ff_cold_high_rc, ac, bandwidth, stretch: 1.176 GHz against at least 2 GHz
- sf_hot, ac, bandwidth, stretch: 1.101 GHz against at least 2 GHz
- fs_hot, ac, bandwidth, stretch: 1.085 GHz against at least 2 GHz
- tt_hot, ac, bandwidth, stretch: 1.093 GHz against at least 2 GHz
- sf_hot_low_rc, ac, bandwidth, stretch: 1.145 GHz against at least 2 GHz
- sf_hot_high_rc, ac, bandwidth, stretch: 1.042 GHz against at least 2 GHz
- fs_hot_low_rc, ac, bandwidth, stretch: 1.131 GHz against at least 2 GHz
- fs_hot_high_rc, ac, bandwidth, stretch: 1.026 GHz against at least 2 GHz
- sf_cold_low_rc, ac, bandwidth, stretch: 1.183 GHz against at least 2 GHz
- sf_cold_high_rc, ac, bandwidth, stretch: 1.083 GHz against at least 2 GHz
- fs_cold_low_rc, ac, bandwidth, stretch: 1.179 GHz against at least 2 GHz
- fs_cold_high_rc, ac, bandwidth, stretch: 1.074 GHz against at least 2 GHz
- ss_cold_high_vdd, twotone, iip3_stretch, stretch: -10.25 dBm against at least -8 dBm
- ss_hot_low_rc, twotone, iip3_stretch, stretch: -8.064 dBm against at least -8 dBm
- ff_cold_high_rc, twotone, iip3_stretch, stretch: -9.772 dBm against at least -8 dBm
- sf_hot, twotone, iip3_stretch, stretch: -8.622 dBm against at least -8 dBm
- fs_hot, twotone, iip3_stretch, stretch: -8.995 dBm against at least -8 dBm
- tt_hot, twotone, iip3_stretch, stretch: -8.744 dBm against at least -8 dBm
- sf_hot_high_rc, twotone, iip3_stretch, stretch: -10.01 dBm against at least -8 dBm
- fs_hot_high_rc, twotone, iip3_stretch, stretch: -10.79 dBm against at least -8 dBm
- sf_cold_high_rc, twotone, iip3_stretch, stretch: -8.946 dBm against at least -8 dBm
- fs_cold_high_rc, twotone, iip3_stretch, stretch: -8.613 dBm against at least -8 dBm
- sf_cold_low_rc, stage2_block, stage2_gain: 1.086 against 1.1 to 1.7

## Reading

Every binding row holds at every crossing: the noise figure is at most 3.70 dB (ss with low
passives at 85 C), the gain at least 15.55 dB (sf with low passives at -40 C), S11 at most
-10.35 dB (fs with high passives at 85 C), the isolation at least 38.1 dB (ss with low passives
at 85 C), the input intercept at least -10.79 dBm (fs with high passives at 85 C) and the
detector error at most 0.81 dB (ff with high passives at 27 C). Every two-tone run passed the
cubic-range check. The stretch rows miss as they do at the locked corners. The detector bench
runs at 27 C, so the hot and cold variants of each sf and fs crossing give the same detector
figure.

The stage-2 block gain of 1.086 at sf with low passives at -40 C is below the block budget of
1.1, as it was before (1.07). The whole amplifier there holds 15.55 dB of gain, 2.70 dB of
noise figure and -7.08 dBm of intercept, so no crossing was added as a row of its own.

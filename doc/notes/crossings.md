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

The tables come from `make crossings` on revision 54a9bb4 (circuits as committed at 8674757,
two-tone bench with inverted tones at -45 and -55 dBm), and are written by
lna/sweep_table.py.

### ac

| Crossing | gain (at least 14 dB) | s11 (at most -9 dB) | isolation (at least 30 dB) | bandwidth, stretch (at least 2 GHz) |
|---|---|---|---|---|
| ff_hot_high_vdd | 18.05 pass | -13.14 pass | 37.81 pass | 1.347 miss |
| ss_cold_high_vdd | 21.11 pass | -13.82 pass | 42.46 pass | 1.224 miss |
| ss_hot_low_rc | 16.15 pass | -13.23 pass | 36.17 pass | 1.193 miss |
| ff_cold_high_rc | 21.1 pass | -12.88 pass | 44.28 pass | 1.32 miss |
| sf_hot | 17.53 pass | -12.22 pass | 37.03 pass | 1.219 miss |
| fs_hot | 17.31 pass | -12.26 pass | 36.22 pass | 1.187 miss |
| tt_hot | 17.45 pass | -12.27 pass | 36.66 pass | 1.203 miss |
| sf_hot_low_rc | 16.13 pass | -13.02 pass | 37.02 pass | 1.25 miss |
| sf_hot_high_rc | 18.96 pass | -11.23 pass | 37.13 pass | 1.165 miss |
| fs_hot_low_rc | 15.92 pass | -13.13 pass | 36.23 pass | 1.219 miss |
| fs_hot_high_rc | 18.73 pass | -11.19 pass | 36.3 pass | 1.132 miss |
| sf_cold_low_rc | 15.11 pass | -15.06 pass | 41.43 pass | 1.3 miss |
| sf_cold_high_rc | 17.62 pass | -13.08 pass | 41.6 pass | 1.22 miss |
| fs_cold_low_rc | 15.24 pass | -15.39 pass | 40.58 pass | 1.272 miss |
| fs_cold_high_rc | 17.72 pass | -12.96 pass | 40.73 pass | 1.188 miss |

### noise

| Crossing | nf (at most 4 dB) |
|---|---|
| ff_hot_high_vdd | 3.307 pass |
| ss_cold_high_vdd | 2.178 pass |
| ss_hot_low_rc | 3.799 pass |
| ff_cold_high_rc | 2.137 pass |
| sf_hot | 3.622 pass |
| fs_hot | 3.665 pass |
| tt_hot | 3.637 pass |
| sf_hot_low_rc | 3.764 pass |
| sf_hot_high_rc | 3.505 pass |
| fs_hot_low_rc | 3.806 pass |
| fs_hot_high_rc | 3.55 pass |
| sf_cold_low_rc | 2.747 pass |
| sf_cold_high_rc | 2.557 pass |
| fs_cold_low_rc | 2.738 pass |
| fs_cold_high_rc | 2.564 pass |

### twotone

| Crossing | iip3 (at least -12 dBm) | iip3_stretch, stretch (at least -8 dBm) |
|---|---|---|
| ff_hot_high_vdd | -6.57 pass | -6.57 pass |
| ss_cold_high_vdd | -11.3 pass | -11.3 miss |
| ss_hot_low_rc | -8.331 pass | -8.331 miss |
| ff_cold_high_rc | -10.45 pass | -10.45 miss |
| sf_hot | -9.187 pass | -9.187 miss |
| fs_hot | -9.279 pass | -9.279 miss |
| tt_hot | -9.181 pass | -9.181 miss |
| sf_hot_low_rc | -8.1 pass | -8.1 miss |
| sf_hot_high_rc | -10.67 pass | -10.67 miss |
| fs_hot_low_rc | -8.079 pass | -8.079 miss |
| fs_hot_high_rc | -10.96 pass | -10.96 miss |
| sf_cold_low_rc | -7.645 pass | -7.645 pass |
| sf_cold_high_rc | -8.703 pass | -8.703 miss |
| fs_cold_low_rc | -7.86 pass | -7.86 pass |
| fs_cold_high_rc | -9.026 pass | -9.026 miss |

### stage1_bias

| Crossing | stage1_idd_ma | stage1_gmn_ms | stage1_gmp_ms | stage1_gm_ms | iref_ua | stage1_vout_v | stage1_vsd_p_v | stage1_vsg_p_v |
|---|---|---|---|---|---|---|---|---|
| ff_hot_high_vdd | 9.943 | 78.82 | 43.05 | 121.9 | 33.89 | 0.8506 | 1.129 | 1.127 |
| ss_cold_high_vdd | 5.589 | 70.42 | 37.41 | 107.8 | 19.75 | 0.863 | 1.117 | 1.276 |
| ss_hot_low_rc | 8.7 | 69.76 | 36.77 | 106.5 | 34.47 | 0.8693 | 0.7507 | 1.206 |
| ff_cold_high_rc | 5.377 | 72.42 | 39.07 | 111.5 | 18.6 | 0.8288 | 1.151 | 1.183 |
| sf_hot | 7.492 | 66.77 | 35.6 | 102.4 | 28.44 | 0.8023 | 0.8177 | 1.188 |
| fs_hot | 7.412 | 66.5 | 35.29 | 101.8 | 28.67 | 0.8639 | 0.7561 | 1.063 |
| tt_hot | 7.459 | 66.7 | 35.55 | 102.2 | 28.56 | 0.8331 | 0.7869 | 1.125 |
| sf_hot_low_rc | 8.572 | 71.32 | 37.69 | 109 | 33.33 | 0.8181 | 0.8019 | 1.22 |
| sf_hot_high_rc | 6.681 | 62.94 | 33.83 | 96.77 | 24.96 | 0.7898 | 0.8302 | 1.163 |
| fs_hot_low_rc | 8.549 | 71.29 | 37.6 | 108.9 | 33.61 | 0.8805 | 0.7395 | 1.097 |
| fs_hot_high_rc | 6.579 | 62.53 | 33.39 | 95.91 | 25.15 | 0.8509 | 0.7691 | 1.036 |
| sf_cold_low_rc | 5.917 | 74.22 | 38.52 | 112.7 | 24.15 | 0.8206 | 0.7994 | 1.324 |
| sf_cold_high_rc | 4.507 | 63.44 | 34.05 | 97.49 | 17.97 | 0.8 | 0.82 | 1.282 |
| fs_cold_low_rc | 5.852 | 74.27 | 38.25 | 112.5 | 24.48 | 0.8814 | 0.7386 | 1.195 |
| fs_cold_high_rc | 4.394 | 62.92 | 33.4 | 96.32 | 18.19 | 0.86 | 0.76 | 1.151 |

### stage2_block

| Crossing | stage2_gain (1.1 to 1.7) | stage2_rin_ohm (450 to 700) | stage2_idd_ma | stage2_cin_ff |
|---|---|---|---|---|
| ff_hot_high_vdd | 1.395 pass | 532.9 pass | 2.293 | 373.1 |
| ss_cold_high_vdd | 1.662 pass | 541.1 pass | 1.01 | 347.8 |
| ss_hot_low_rc | 1.279 pass | 562.7 pass | 1.422 | 351.9 |
| ff_cold_high_rc | 1.659 pass | 536.5 pass | 1.348 | 355.9 |
| sf_hot | 1.333 pass | 604.2 pass | 1.256 | 336 |
| fs_hot | 1.338 pass | 603.4 pass | 1.313 | 338.5 |
| tt_hot | 1.338 pass | 603.1 pass | 1.286 | 337.3 |
| sf_hot_low_rc | 1.242 pass | 569.5 pass | 1.413 | 354.6 |
| sf_hot_high_rc | 1.456 pass | 644.8 pass | 1.141 | 322.2 |
| fs_hot_low_rc | 1.243 pass | 569.6 pass | 1.476 | 357.1 |
| fs_hot_high_rc | 1.464 pass | 643.2 pass | 1.193 | 324.8 |
| sf_cold_low_rc | 1.07 miss | 561.1 pass | 0.7542 | 366.5 |
| sf_cold_high_rc | 1.211 pass | 646 pass | 0.589 | 327.5 |
| fs_cold_low_rc | 1.112 pass | 550.4 pass | 0.831 | 372.2 |
| fs_cold_high_rc | 1.267 pass | 630.4 pass | 0.6502 | 332.3 |

### modesw_block

| Crossing | modesw_drop_mv (at most 60) | modesw_isolation_db (at least 40) | modesw_ron_ohm | modesw_leak_na |
|---|---|---|---|---|
| ff_hot_high_vdd | 35.57 pass | 43.1 pass | 27.36 | 5216 |
| ss_cold_high_vdd | 39.08 pass | 47.04 pass | 30.06 | 0.04818 |
| ss_hot_low_rc | 50.66 pass | 41.47 pass | 38.97 | 20.46 |
| ff_cold_high_rc | 33.86 pass | 49.2 pass | 26.04 | 4.558 |
| sf_hot | 49.57 pass | 41.6 pass | 38.13 | 75.9 |
| fs_hot | 43.51 pass | 41.42 pass | 33.47 | 704.3 |
| tt_hot | 46.2 pass | 41.57 pass | 35.54 | 252.3 |
| sf_hot_low_rc | 49.57 pass | 41.94 pass | 38.13 | 75.9 |
| sf_hot_high_rc | 49.57 pass | 41.38 pass | 38.13 | 75.9 |
| fs_hot_low_rc | 43.51 pass | 41.76 pass | 33.47 | 704.3 |
| fs_hot_high_rc | 43.51 pass | 41.13 pass | 33.47 | 704.3 |
| sf_cold_low_rc | 51.55 pass | 47.2 pass | 39.65 | 0.005526 |
| sf_cold_high_rc | 51.55 pass | 46.57 pass | 39.65 | 0.005526 |
| fs_cold_low_rc | 42.41 pass | 46.52 pass | 32.62 | 0.1142 |
| fs_cold_high_rc | 42.41 pass | 45.88 pass | 32.62 | 0.1142 |

### buffer_block

| Crossing | buffer_gain (0.5 to 0.8) | buffer_current_ma (0.5 to 1.8) |
|---|---|---|
| ff_hot_high_vdd | 0.6278 pass | 1.499 pass |
| ss_cold_high_vdd | 0.6632 pass | 1.171 pass |
| ss_hot_low_rc | 0.5841 pass | 0.9803 pass |
| ff_cold_high_rc | 0.6702 pass | 1.23 pass |
| sf_hot | 0.6049 pass | 0.9376 pass |
| fs_hot | 0.595 pass | 0.8663 pass |
| tt_hot | 0.6001 pass | 0.9023 pass |
| sf_hot_low_rc | 0.5938 pass | 1.052 pass |
| sf_hot_high_rc | 0.6132 pass | 0.8301 pass |
| fs_hot_low_rc | 0.5844 pass | 0.972 pass |
| fs_hot_high_rc | 0.6028 pass | 0.767 pass |
| sf_cold_low_rc | 0.6124 pass | 1.067 pass |
| sf_cold_high_rc | 0.6337 pass | 0.8407 pass |
| fs_cold_low_rc | 0.6033 pass | 0.9805 pass |
| fs_cold_high_rc | 0.6237 pass | 0.7719 pass |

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

| Crossing | detector (at most 1.5 dB) |
|---|---|
| ff_hot_high_vdd | 0.04981 pass |
| ss_cold_high_vdd | 0.4148 pass |
| ss_hot_low_rc | 0.6643 pass |
| ff_cold_high_rc | 0.8416 pass |
| sf_hot | 0.1573 pass |
| fs_hot | 0.1263 pass |
| tt_hot | 0.1388 pass |
| sf_hot_low_rc | 0.5727 pass |
| sf_hot_high_rc | 0.2097 pass |
| fs_hot_low_rc | 0.5312 pass |
| fs_hot_high_rc | 0.2309 pass |
| sf_cold_low_rc | 0.5727 pass |
| sf_cold_high_rc | 0.2097 pass |
| fs_cold_low_rc | 0.5312 pass |
| fs_cold_high_rc | 0.2309 pass |

Misses:

- ff_hot_high_vdd, ac, bandwidth, stretch: 1.347 GHz against at least 2 GHz
- ss_cold_high_vdd, ac, bandwidth, stretch: 1.224 GHz against at least 2 GHz
- ss_hot_low_rc, ac, bandwidth, stretch: 1.193 GHz against at least 2 GHz
- ff_cold_high_rc, ac, bandwidth, stretch: 1.32 GHz against at least 2 GHz
- sf_hot, ac, bandwidth, stretch: 1.219 GHz against at least 2 GHz
- fs_hot, ac, bandwidth, stretch: 1.187 GHz against at least 2 GHz
- tt_hot, ac, bandwidth, stretch: 1.203 GHz against at least 2 GHz
- sf_hot_low_rc, ac, bandwidth, stretch: 1.25 GHz against at least 2 GHz
- sf_hot_high_rc, ac, bandwidth, stretch: 1.165 GHz against at least 2 GHz
- fs_hot_low_rc, ac, bandwidth, stretch: 1.219 GHz against at least 2 GHz
- fs_hot_high_rc, ac, bandwidth, stretch: 1.132 GHz against at least 2 GHz
- sf_cold_low_rc, ac, bandwidth, stretch: 1.3 GHz against at least 2 GHz
- sf_cold_high_rc, ac, bandwidth, stretch: 1.22 GHz against at least 2 GHz
- fs_cold_low_rc, ac, bandwidth, stretch: 1.272 GHz against at least 2 GHz
- fs_cold_high_rc, ac, bandwidth, stretch: 1.188 GHz against at least 2 GHz
- ss_cold_high_vdd, twotone, iip3_stretch, stretch: -11.3 dBm against at least -8 dBm
- ss_hot_low_rc, twotone, iip3_stretch, stretch: -8.331 dBm against at least -8 dBm
- ff_cold_high_rc, twotone, iip3_stretch, stretch: -10.45 dBm against at least -8 dBm
- sf_hot, twotone, iip3_stretch, stretch: -9.187 dBm against at least -8 dBm
- fs_hot, twotone, iip3_stretch, stretch: -9.279 dBm against at least -8 dBm
- tt_hot, twotone, iip3_stretch, stretch: -9.181 dBm against at least -8 dBm
- sf_hot_low_rc, twotone, iip3_stretch, stretch: -8.1 dBm against at least -8 dBm
- sf_hot_high_rc, twotone, iip3_stretch, stretch: -10.67 dBm against at least -8 dBm
- fs_hot_low_rc, twotone, iip3_stretch, stretch: -8.079 dBm against at least -8 dBm
- fs_hot_high_rc, twotone, iip3_stretch, stretch: -10.96 dBm against at least -8 dBm
- sf_cold_high_rc, twotone, iip3_stretch, stretch: -8.703 dBm against at least -8 dBm
- fs_cold_high_rc, twotone, iip3_stretch, stretch: -9.026 dBm against at least -8 dBm
- sf_cold_low_rc, stage2_block, stage2_gain: 1.07 against 1.1 to 1.7

## Reading

Every binding row holds at every crossing: the noise figure is at most 3.81 dB (fs with low
passives at 85 C), the gain at least 15.1 dB (sf with low passives at -40 C), S11 at most
-11.2 dB (fs with high passives at 85 C), the isolation at least 36.2 dB (ss with low passives
at 85 C), the input intercept at least -11.3 dBm (ss at 1.98 V, -40 C) and the detector error
at most 0.84 dB (ff with high passives at 27 C). Every two-tone run passed the cubic-range
check. The stretch rows miss as they do at the locked corners. The detector bench runs at
27 C, so the hot and cold variants of each sf and fs crossing give the same detector figure.

The stage-2 block gain of 1.07 at sf with low passives at -40 C is below the block budget of
1.1. The whole amplifier there holds 15.1 dB of gain, 2.75 dB of noise figure and -7.6 dBm of
intercept, so no crossing was added as a row of its own.

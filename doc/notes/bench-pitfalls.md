# Testbench faults met while writing the benches

Each of these gave a wrong or missing figure before it was found, so each bench now avoids it.

| Fault | Cause | Fix |
|---|---|---|
| The noise bench printed the same noise figure for both outputs | After `reset` the second .noise run is written to new plots (noise3, noise4), and `setplot noise1` wrote the plot of output a twice | The bench destroys the plots of output a after writing them, so output b is written from noise1 again. Each file was checked to carry the noise of its own follower |
| The stability bench wrote files named rf1_ | ngspice reads `$mode_` and `$source_v` in `rf1_$mode_$source_v.raw` as variable names | Variables in file names are written `{$mode}` |
| A mode chosen by `if "$mode" eq "b"` in the control language kept the settings of dual mode | `eq` compares expressions, and a word that names a vector or node is read as that vector | Modes are chosen from the numeric loop variables en_a and en_b |
| The start-up post found an extra bias node in the operating point | ngspice writes the first node of an operating point as its scale vector | The bias nodes are those of the transient, and the operating point must hold each of them |
| The power post found no vector i_vdd | `write` names a current vector i(i_vdd) | The raw reader also accepts the bare name when exactly one v() or i() vector matches it |
| An output coupling drawn as one cap_mim_m3_1 with MF=3 simulated as a single unit, and the follower lost 2 dB of gain in a study run | The kit's cap_mim_m3_1 subcircuit takes w, l and mult only, and the MF that the xschem symbol writes is passed on without effect | Every MIM bank is written as repeated instances of one unit, each with MF=1 |
| The -50 dBm two-tone record read the intercept 0.04 dB (tt) to 0.15 dB (ss_cold) lower than the odd part of the same runs, and more at lower levels | The settling of the bias networks after the tone onset and the even-order products leaked into the IM3 bins, which at -50 dBm lie 80 dB below the tones | Each level also runs with the tones inverted and the post keeps the odd part; the tones rise over a 30 ns onset (doc/notes/iip3-cubic-range.md) |

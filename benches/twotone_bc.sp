twotone_bc: input ip3 of outputs b and c, the two followers on the shared second stage, tones at 800 and 900 mhz, -45 dbm and 10 db lower
.param source_noisy=1
.param tone_dbm=-45 polarity=1 onset=30n
.param en_a=0 en_b=1 en_c=1
.include benches/lna_bench.spice

.include benches/twotone_run.spice
.end

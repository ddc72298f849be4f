[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

[[cell]]
name = "lna_stage1"
layout = "build/layout/lna_stage1.gds"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "stability"
deck = "benches/stability.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[bench]]
name = "model"
command = "python3 -m lna.model_bench"

[[spec]]
name = "gain"
figure = "ac.gain_min_db"
min = 14
unit = "dB"
about = "voltage gain"
samples = 2

[[spec]]
name = "s11"
figure = "ac.s11_max_db"
max = -9
unit = "dB"
about = "input reflection"
samples = 2

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 5
unit = "us"
about = "start-up settling"

[[spec]]
name = "supply_kick"
figure = "stability.kick_decay_max"
max = 0.01
about = "ringing after a supply kick"

[[spec]]
name = "model"
figure = "model.gain_error_db"
max = 0.5
unit = "dB"
about = "model against transistors"

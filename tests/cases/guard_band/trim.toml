kind = "analog"
kit = "sky130"

[[bench]]
name = "detector_trim"
deck = "benches/blocks/detector_trim.sp"

[[spec]]
name = "detector_trim"
figure = "detector_trim.block_error_trimmed_db"
max = 0.4
unit = "dB"

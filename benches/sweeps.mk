.PHONY: crossings samples32 returns gate-netlists gate-study schematic-rows

# simulations at once in each sweep
SWEEP_JOBS ?= 4

sweep_comma := ,
sweep_empty :=
sweep_space := $(sweep_empty) $(sweep_empty)
sweep_list = $(subst $(sweep_space),$(sweep_comma),$(strip $(1)))

# write the configuration held in the exported variable $(1)
sweep_config = @mkdir -p $(@D) && printf '%s\n' "$$$(1)" > $@

# crossings of process, supply, temperature and passives, run outside CI
CROSSINGS := ff_hot_high_vdd ss_cold_high_vdd ss_hot_low_rc ff_cold_high_rc sf_hot fs_hot tt_hot \
	sf_hot_low_rc sf_hot_high_rc fs_hot_low_rc fs_hot_high_rc sf_cold_low_rc sf_cold_high_rc fs_cold_low_rc fs_cold_high_rc
CROSSING_AMPLIFIER := ac noise twotone
CROSSING_BLOCKS := stage1_bias stage2_block modesw_block buffer_block decap_block
CROSSING_BENCHES_HELD := detector_block

# the crossing corners live in a configuration of their own under build/, because
# rows without a corners list run at every [[corner]] and would take them into CI
define CROSSING_CONFIG
include = "signoff/lna.toml"

[[corner]]
name = "ff_hot_high_vdd"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ss_cold_high_vdd"
process = "ss"
vdd = 1.98
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_hot_low_rc"
process = "ss"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ff_cold_high_rc"
process = "ff"
vdd = 1.98
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "sf_hot"
process = "sf"
vdd = 1.62
temp = 85

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.62
temp = 85

[[corner]]
name = "tt_hot"
process = "tt"
vdd = 1.62
temp = 85

[[corner]]
name = "sf_hot_low_rc"
process = "sf"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "sf_hot_high_rc"
process = "sf"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "sf_cold_low_rc"
process = "sf"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "sf_cold_high_rc"
process = "sf"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fs_hot_low_rc"
process = "fs"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "fs_hot_high_rc"
process = "fs"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "fs_cold_low_rc"
process = "fs"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "fs_cold_high_rc"
process = "fs"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
endef
export CROSSING_CONFIG

build/crossings/crossings.toml: benches/sweeps.mk
	$(call sweep_config,CROSSING_CONFIG)

# signoff sim exits 1 on a missed row as well as on a void run, so its status is
# left to the gathering step, which fails on any run without figures. The block
# benches read device operating points (@m...), which only the schematic keeps.
crossings: all build/crossings/crossings.toml
	@echo "not run at the crossings: $(CROSSING_BENCHES_HELD) (its deck sets 27 C and 1.8 V itself); the detector bench of the whole amplifier runs there at 27 C"
	-signoff sim build/crossings/crossings.toml $(CROSSING_AMPLIFIER) --corner $(call sweep_list,$(CROSSINGS)) \
		--samples 0 -j $(SWEEP_JOBS) --out build/crossings/amplifier > build/crossings/amplifier.txt
	-signoff sim build/crossings/crossings.toml $(CROSSING_BLOCKS) --corner $(call sweep_list,$(CROSSINGS)) \
		--samples 0 -j $(SWEEP_JOBS) --schematic --out build/crossings/blocks > build/crossings/blocks.txt
	-signoff sim build/crossings/crossings.toml detector --corner $(call sweep_list,$(CROSSINGS)) \
		--samples 0 -j $(SWEEP_JOBS) --at temp=27 --out build/crossings/detector > build/crossings/detector.txt
	python3 -m lna.sweep_table --config build/crossings/crossings.toml --corners $(call sweep_list,$(CROSSINGS)) \
		crossings --run build/crossings/amplifier $(call sweep_list,$(CROSSING_AMPLIFIER)) \
		--run build/crossings/blocks $(call sweep_list,$(CROSSING_BLOCKS)) \
		--run build/crossings/detector detector > build/crossings/tables.md; \
		status=$$?; cat build/crossings/tables.md; exit $$status

# the rows with least margin over 32 samples, each where it is worst; noise and two-tone
# runs hold the estimated gate resistance of the drawn stages (gate-study's drawn case)
SAMPLE_COUNT := 32
SAMPLE_STUDY := build/gate_study/drawn/study.toml
SAMPLE_RUNS := noise:nf:ss_hot,ff_hot twotone:iip3:ss_cold,ss_hot power:power:ff_cold

samples32: gate-netlists
	@mkdir -p build/samples32
	@rm -f build/samples32/table.md
	@status=0; for run in $(SAMPLE_RUNS); do \
		bench=$${run%%:*}; rest=$${run#*:}; row=$${rest%%:*}; corners=$${rest#*:}; \
		config=$(SAMPLE_STUDY); [ $$bench = power ] && config=signoff/lna.toml; \
		signoff sim $$config $$bench --corner $$corners --samples $(SAMPLE_COUNT) -j $(SWEEP_JOBS) \
			--out build/samples32/$$bench > build/samples32/$$bench.txt; \
		python3 -m lna.sweep_table --config $$config --corners $$corners samples --rows $$row \
			--samples $(SAMPLE_COUNT) build/samples32/$$bench >> build/samples32/table.md || status=1; \
	done; cat build/samples32/table.md; exit $$status

# the mixer's 1 kohm returned to vss (as in every bench), ac-coupled, or to 0.9 v
RETURN_CORNERS := ss_hot ff_hot

returns: all
	@mkdir -p build/returns
	-signoff sim signoff/lna.toml noise twotone --corner $(call sweep_list,$(RETURN_CORNERS)) \
		--samples 0 -j $(SWEEP_JOBS) --out build/returns/vss > build/returns/vss.txt
	-signoff sim signoff/lna.toml noise twotone --corner $(call sweep_list,$(RETURN_CORNERS)) \
		--samples 0 -j $(SWEEP_JOBS) --at load_dc_ohm=1e12 --out build/returns/ac_coupled > build/returns/ac_coupled.txt
	-signoff sim signoff/lna.toml noise twotone --corner $(call sweep_list,$(RETURN_CORNERS)) \
		--samples 0 -j $(SWEEP_JOBS) --at load_return_v=0.9 --out build/returns/return_0v9 > build/returns/return_0v9.txt
	@grep -h "^noise \|^twotone " build/returns/vss.txt build/returns/ac_coupled.txt build/returns/return_0v9.txt

# noise figure with the estimated gate resistance of the drawn stages, which no sign-off
# run holds; stage1 against none and drawn against stage1 give the cost of each stage
GATE_CASES := none stage1 drawn stage2_one_end
GATE_CORNERS := tt ss_hot ff_hot
GATE_RUNS := build/gate_study

gate-netlists: all
	@mkdir -p build/gate_study
	# one line a finger: Magic's extraction by way of lna_core.toml, since lna.toml names the
	# merged netlists of make merged
	signoff extract signoff/lna_core.toml lna_stage1 lna_stage2 --to build/gate_study/extracted
	python3 benches/gate_study.py build/gate_study/extracted build/gate_study

gate-study: gate-netlists
	@mkdir -p $(GATE_RUNS)
	@for case in $(GATE_CASES); do \
		signoff sim build/gate_study/$$case/study.toml noise --corner $(call sweep_list,$(GATE_CORNERS)) \
			--samples 0 -j $(SWEEP_JOBS) --out $(GATE_RUNS)/$$case/run > $(GATE_RUNS)/$$case.txt \
			|| { cat $(GATE_RUNS)/$$case.txt; exit 1; }; \
		grep "^noise " $(GATE_RUNS)/$$case.txt | sed "s/^/$$case: /"; \
	done

# every row on the schematic netlists of the drawn cells, for the column beside the
# extracted figures; the netlist key of a later [[cell]] entry takes the cell back. The
# run ends SIGNOFF FAIL on the rows that signoff/pending holds open for lna alone (model,
# logic, flow), so only the figures are taken from it.
define SCHEMATIC_CONFIG
include = "signoff/lna.toml"
name = "lna-schematic"

[[cell]]
name = "lna_stage1"
netlist = "build/xschem/lna_stage1.spice"

[[cell]]
name = "lna_stage2"
netlist = "build/xschem/lna_stage2.spice"

[[cell]]
name = "lna_modesw"
netlist = "build/xschem/lna_modesw.spice"
endef
export SCHEMATIC_CONFIG

build/schematic/lna_schematic.toml: benches/sweeps.mk
	$(call sweep_config,SCHEMATIC_CONFIG)

schematic-rows: all build/schematic/lna_schematic.toml
	-signoff run build/schematic/lna_schematic.toml --only spec > build/schematic/run.log
	@tail -n 1 build/schematic/run.log
	@test -s build/signoff/lna-schematic/spec/values.csv || { echo "no figures in build/signoff/lna-schematic"; exit 1; }

# tester guard band: the tester's own conditions (1.8 V, 27 C) at each process corner and at
# the two crossings of transistor and capacitor corners, the supply and temperature grid
# around them, and the detector over mismatch at both crossings and where its error is
# largest in the direction that lets a low part pass (ff with high passives, then ss_1v8)
GUARD_CORNERS := tt ss_1v8 ff_1v8 ff_1v8_high_rc ss_1v8_low_rc
GUARD_DETECTOR_SAMPLED := ff_1v8_high_rc ss_1v8_low_rc ss_1v8
GUARD_DETECTOR_NOMINAL := tt ff_1v8
GUARD_SAMPLES := 16
# mean + 3 sigma of the trimmed detector error over 16 samples was 0.372 dB at ff_1v8_high_rc
# with the per-finger netlists and 0.406 dB with the merged ones, whose seeds draw other
# numbers (doc/notes/guard-band.md), so the detector runs take 32
GUARD_DETECTOR_SAMPLES := 32

# the extra corners (ss_1v8, ff_1v8; signoff/lna.toml holds the crossings) and rows live
# under build/, away from the rows that CI runs. The rows
# only bring the figures into spec/values.csv, and each takes the conditions (at) of a row of
# signoff/lna.toml on the same bench, so that both are read from the same runs.
define GUARD_CONFIG
include = "signoff/lna.toml"
name = "lna-guard-band"

[[corner]]
name = "ss_1v8"
process = "ss"
vdd = 1.8
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "ff_1v8"
process = "ff"
vdd = 1.8
temp = 27
res = "low"
cap = "low"

[[spec]]
name = "guard_reading"
figure = "ac.gain_900_all_db"
min = 14
unit = "dB"
about = "gain at 900 MHz of each of the three outputs read alone, the tester's reading"
samples = 16

[[spec]]
name = "guard_band_gain"
figure = "ac.gain_all_min_db"
min = 14
unit = "dB"
about = "lowest gain of every mode, with and without output c, without mismatch"

[[spec]]
name = "guard_detector"
figure = "detector.gain_error_high_db"
max = 1.5
unit = "dB"
about = "predicted less true gain, higher of the two outputs"
at = {temp = 27}
samples = $(GUARD_DETECTOR_SAMPLES)

[[spec]]
name = "guard_detector_nominal"
figure = "detector.gain_error_high_db"
max = 1.5
unit = "dB"
about = "predicted less true gain, higher of the two outputs, without mismatch"

[[spec]]
name = "guard_predicted_a"
figure = "detector.gain_pred_a_db"
min = 14
unit = "dB"
about = "gain of out_a predicted from the detector step"
at = {temp = 27}
samples = $(GUARD_DETECTOR_SAMPLES)

[[spec]]
name = "guard_predicted_b"
figure = "detector.gain_pred_b_db"
min = 14
unit = "dB"
about = "gain of out_b predicted from the detector step"
at = {temp = 27}
samples = $(GUARD_DETECTOR_SAMPLES)

[[spec]]
name = "guard_detector_trimmed"
figure = "detector.gain_error_trimmed_high_db"
max = 1.5
unit = "dB"
about = "predicted less true gain with the law trimmed per part, higher of the two outputs"
at = {temp = 27}
samples = $(GUARD_DETECTOR_SAMPLES)

[[spec]]
name = "guard_detector_trimmed_nominal"
figure = "detector.gain_error_trimmed_high_db"
max = 1.5
unit = "dB"
about = "predicted less true gain with the law trimmed per part, higher of the two outputs, without mismatch"

[[spec]]
name = "guard_predicted_trimmed_a"
figure = "detector.gain_pred_trimmed_a_db"
min = 14
unit = "dB"
about = "gain of out_a predicted from the detector step with the law trimmed per part"
at = {temp = 27}
samples = $(GUARD_DETECTOR_SAMPLES)

[[spec]]
name = "guard_predicted_trimmed_b"
figure = "detector.gain_pred_trimmed_b_db"
min = 14
unit = "dB"
about = "gain of out_b predicted from the detector step with the law trimmed per part"
at = {temp = 27}
samples = $(GUARD_DETECTOR_SAMPLES)
endef
export GUARD_CONFIG

build/guard_band/guard_band.toml: benches/sweeps.mk
	$(call sweep_config,GUARD_CONFIG)

# as in crossings, signoff's status is left to doc/guard_band.py, which fails on a missing
# figure. The detector bench takes minutes a run on the extracted core, so it is sampled only
# at three corners, and doc/guard_band.py fails if the runs without mismatch put one of the
# two largest errors elsewhere. The trimmed detector term is the limit of the detector_trim
# row of signoff/lna.toml, and doc/guard_band.py also fails when the trimmed runs exceed it.
.PHONY: guard-band

guard-band: all build/guard_band/guard_band.toml
	-signoff sim build/guard_band/guard_band.toml ac --corner $(call sweep_list,$(GUARD_CORNERS)) \
		--at vdd=1.62,1.8,1.98 --at temp=-40,27,85 --samples $(GUARD_SAMPLES) -j $(SWEEP_JOBS) \
		--out build/guard_band/ac > build/guard_band/ac.txt
	-signoff sim build/guard_band/guard_band.toml detector --corner $(call sweep_list,$(GUARD_DETECTOR_NOMINAL)) \
		--samples 0 -j $(SWEEP_JOBS) --out build/guard_band/detector_nominal > build/guard_band/detector_nominal.txt
	-signoff sim build/guard_band/guard_band.toml detector --corner $(call sweep_list,$(GUARD_DETECTOR_SAMPLED)) \
		--samples $(GUARD_DETECTOR_SAMPLES) -j $(SWEEP_JOBS) --out build/guard_band/detector_sampled > build/guard_band/detector_sampled.txt
	python3 doc/guard_band.py

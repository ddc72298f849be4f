CELLS := lna_decap lna_bias lna_stage1 lna_stage2 lna_buffer lna_modesw lna_detector
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists layout merged model gate-contacts layout-plots ctrl test signoff check tt calibration clean typical datasheet tester-record

all: netlists ctrl layout merged model build/benches/lna_top_probed.spice

netlists: $(CELLS:%=build/xschem/%.spice)

# the drawn core: each Magic script places the kit's devices and wires them
DRAWN := lna_stage1 lna_stage2 lna_modesw
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(DRAWN:%=build/layout/%.gds)

# the netlists that signoff/lna.toml simulates: Magic's extraction of each drawn cell,
# as signoff extract writes it, with its parallel fingers merged (lna/merge_fingers.py);
# signoff checks that each matches its schematic and holds Magic's capacitance
merged: $(DRAWN:%=build/merged/%.spice)

build/extracted/%.spice: build/layout/%.gds build/xschem/%.spice signoff/lna_core.toml
	signoff extract signoff/lna_core.toml $* >build/layout/$*.extract.log 2>&1 || { cat build/layout/$*.extract.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.extract.log; echo "no extracted netlist for $*"; exit 1; }

build/merged/%.spice: build/extracted/%.spice lna/merge_fingers.py
	python3 -m lna.merge_fingers $< -o $@

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && $(MAGIC) ../../$< </dev/null >$*.log 2>&1 || { cat $*.log; exit 1; }
	@if grep -q -i -E '^error|invalid command|can.t read|wrong # args' build/layout/$*.log; then cat build/layout/$*.log; rm -f $@; exit 1; fi
	@test -s $@ || { cat build/layout/$*.log; echo "no GDS written for $*"; exit 1; }

# No simulation holds gate resistance, so the fingers of the stages that carry the
# signal are checked on the GDS. lna_modesw is left out because its gates only take
# DC control levels, where gate resistance adds no noise.
GATE_CELLS := lna_stage1 lna_stage2

gate-contacts: $(GATE_CELLS:%=build/layout/%.gds)
	@status=0; for cell in $(GATE_CELLS); do \
		echo "gate contacts of $$cell:"; \
		python3 -m lna.gate_contacts build/layout/$$cell.gds --cell $$cell || status=1; \
	done; exit $$status

layout-plots: $(DRAWN:%=doc/plots/layout_%.png)

doc/plots/layout_%.png: build/layout/%.gds doc/layout_png.py
	python3 doc/layout_png.py $< --cell $* -o $@

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

-include rtl/lna_ctrl.mk
include flow/flow.mk

# behavioural model; the model bench compiles its own copy in each run folder
model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	@mkdir -p build/model
	openvaf $< -o $@
include benches/sweeps.mk

build/benches/lna_top_probed.spice: benches/probe_top.py spice/lna_top.spice build/xschem/lna_stage1.spice build/xschem/lna_stage2.spice
	@mkdir -p build/benches
	python3 benches/probe_top.py spice/lna_top.spice --cells build/xschem -o $@

test: all
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/lna_core.toml
	signoff run signoff/lna.toml

check: test gate-contacts signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

TT_BENCHES := ac noise twotone power function detector stability startup

tt: all
	@for bench in $(TT_BENCHES); do signoff sim signoff/lna.toml $$bench --corner tt --samples 0 | head -n 1 || exit 1; done
	@for bench in $(TT_BENCHES); do signoff sim signoff/lna.toml $$bench --corner tt | head -n 1 || exit 1; done
	@for bench in $(TT_BENCHES); do tail -n +3 build/signoff/lna.sim.$$bench/spec/table.md; done

# datasheet from a whole signoff run and the typical runs, outside CI
TYPICAL := build/signoff/typical
TYPICAL_BENCHES := ac noise twotone power detector function stability startup model logic flow detector_block detector_trim mode_current \
	power_c noise_c twotone_bc twotone_ac detector_c modesw_block
RUN ?= signoff run of signoff/lna.toml on revision $(shell git rev-parse --short HEAD)
TYPICAL_RUN ?= make typical on revision $(shell git rev-parse --short HEAD)
LAYOUT_RUN ?= make layout-plots at revision $(shell git log -1 --format=%h -- doc/plots/layout_lna_stage1.png)

typical: all
	signoff sim signoff/lna.toml $(TYPICAL_BENCHES) --corner tt --samples 0 --out $(TYPICAL) -j 4

datasheet:
	python3 doc/plots/make_plots.py $(TYPICAL)/spec/ac/tt
	python3 doc/plots/nf_plot.py $(TYPICAL)/spec/noise/tt
	python3 doc/plots/detector_plot.py $(TYPICAL)/spec/detector_block/tt/run.log $(TYPICAL)/spec/detector/tt \
	  --detector-c $(TYPICAL)/spec/detector_c/tt_temp_27
	python3 doc/model_curves.py $(TYPICAL)/spec/model/tt
	python3 doc/datasheet.py build/signoff/lna/spec/values.csv --run "$(RUN)" \
	  --typical $(TYPICAL) --typical-run "$(TYPICAL_RUN)" --model-plot-run "$(TYPICAL_RUN)" \
	  --layout-plot-run "$(LAYOUT_RUN)"

# detector calibration, committed as lna/calibration.json: the typical k and tone-off levels
# of the whole amplifier, and the trim slope fitted on the block over samples 9 to 24 at the
# tester's 1.8 V and 27 C, so that the row detector_trim judges samples 1 to 8 apart from the
# fit. The posts of these runs read the calibration being made, so their status is left to
# lna.calibrate, which fails on a missing or garbled run.
TRIM_CORNERS := tt,ss_cold,ff_cold,ff_1v8_high_rc,ss_1v8_low_rc
TRIM_AT := --at vdd=1.8 --at temp=27
CALIBRATION_JOBS ?= 8

calibration: all
	-signoff sim signoff/lna.toml detector --corner tt --samples 0 | head -n 1
	-signoff sim signoff/lna.toml detector_c --corner tt --samples 0 --out build/signoff/detector_c_typical \
		> build/signoff/detector_c_typical.txt
	-signoff sim signoff/lna.toml detector_trim --corner tt --samples 0 $(TRIM_AT) \
		--out build/signoff/trim_typical > build/signoff/trim_typical.txt
	-signoff sim signoff/lna.toml detector_trim --corner $(TRIM_CORNERS) --samples 24 $(TRIM_AT) \
		-j $(CALIBRATION_JOBS) --out build/signoff/trim_fit > build/signoff/trim_fit.txt
	python3 -m lna.calibrate build/signoff/lna.sim.detector/spec/detector/tt --corner tt \
		--trim-runs build/signoff/trim_fit/spec/detector_trim --fit-samples 9-24 \
		--block-typical build/signoff/trim_typical/spec/detector_trim/tt_temp_27.0_vdd_1.8 \
		--detector-c build/signoff/detector_c_typical/spec/detector_c/tt_temp_27

# the tester record of a typical part, committed as tests/cases/tester_tt.csv
tester-record: all
	signoff sim signoff/lna.toml tester_record --corner tt --samples 0 --out build/signoff/tester_record
	python3 -m lna.tester_record build/signoff/tester_record/spec/tester_record/tt -o tests/cases/tester_tt.csv

clean:
	rm -rf build

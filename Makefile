CELLS := lna_decap lna_bias lna_stage1 lna_stage2 lna_buffer lna_modesw lna_detector
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists ctrl test signoff check tt calibration clean

all: netlists ctrl build/benches/lna_top_probed.spice

netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

-include rtl/lna_ctrl.mk
include benches/sweeps.mk

build/benches/lna_top_probed.spice: benches/probe_top.py spice/lna_top.spice build/xschem/lna_stage1.spice build/xschem/lna_stage2.spice
	@mkdir -p build/benches
	python3 benches/probe_top.py spice/lna_top.spice --cells build/xschem -o $@

test: all
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/lna.toml

check: test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

TT_BENCHES := ac noise twotone power function detector stability startup

tt: all
	@for bench in $(TT_BENCHES); do signoff sim signoff/lna.toml $$bench --corner tt --samples 0 | head -n 1 || exit 1; done
	@for bench in $(TT_BENCHES); do signoff sim signoff/lna.toml $$bench --corner tt | head -n 1 || exit 1; done
	@for bench in $(TT_BENCHES); do tail -n +3 build/signoff/lna.sim.$$bench/spec/table.md; done

# typical detector calibration, committed as lna/calibration.json
calibration: all
	-signoff sim signoff/lna.toml detector --corner tt --samples 0 | head -n 1
	python3 -m lna.calibrate build/signoff/lna.sim.detector/spec/detector/tt --corner tt

clean:
	rm -rf build

CTRL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: ctrl logic

ctrl: build/ctrl/lna_ctrl.spice

# yosys scripts do not expand environment variables, so the liberty is
# linked into the build folder under a fixed name
build/ctrl/lna_ctrl.json build/ctrl/lna_ctrl.v &: rtl/lna_ctrl.sv rtl/lna_ctrl.ys
	@test -f $(CTRL_LIBERTY) || { echo "missing liberty $(CTRL_LIBERTY)"; exit 1; }
	@mkdir -p build/ctrl
	ln -sf $(CTRL_LIBERTY) build/ctrl/cells.lib
	TMPDIR=/tmp yosys -q -l build/ctrl/yosys.log -s rtl/lna_ctrl.ys

build/ctrl/lna_ctrl.spice: build/ctrl/lna_ctrl.json rtl/verilog_to_spice.py
	python3 rtl/verilog_to_spice.py --top lna_ctrl --cells $(CTRL_CELLS) -o $@ $<

logic: build/ctrl/lna_ctrl.v
	python3 benches/logic/logic_bench.py

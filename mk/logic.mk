CTRL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# CTRL NETLIST
# abc hangs with a long TMPDIR, so Yosys always runs with /tmp.
build/ctrl/ctrl.sp: rtl/ctrl.sv scripts/ctrl.ys scripts/cells_spice.py
	mkdir -p build/ctrl
	ln -sfn $(CTRL_LIBERTY) build/ctrl/cells.lib
	TMPDIR=/tmp yosys -q -l build/ctrl/yosys.log scripts/ctrl.ys
	$(PYTHON) scripts/cells_spice.py build/ctrl/ctrl.json --kit-spice $(CTRL_KIT_SPICE) -o $@

.PHONY: ctrl
ctrl: build/ctrl/ctrl.sp

# ROUTED DIGITAL BLOCK
# ctrl and the decimator through the stock OpenROAD flow. The flow bench times
# and simulates this design, and the modulator bench takes its power from it.
ROUTED := build/flow/results/sky130hd/digital/base/6_final.odb
ROUTED_SOURCES := $(wildcard rtl/*.sv) flow/digital/config.mk flow/digital/constraint.sdc

$(ROUTED): $(ROUTED_SOURCES) testbench/flow_bench.py
	$(PYTHON) -m testbench.flow_bench --route

.PHONY: routed
routed: $(ROUTED)

# LOGIC BENCHES
# make comparator CORNER=slow_cold runs one bench at one corner. ctrl-bench
# runs benches/ctrl.sp, which needs its [[bench]] entry named ctrl.
define run_bench
	mkdir -p build/runs
	$(SIGNOFF) sim signoff/monsd2.toml $(1) --corner $(CORNER) > build/runs/$(1).$(CORNER).log 2>&1 \
		|| { tail -n 40 build/runs/$(1).$(CORNER).log; exit 1; }
	tail -n 2 build/runs/$(1).$(CORNER).log
endef

.PHONY: comparator clkgen dac ctrl-bench
comparator clkgen dac: build/ctrl/ctrl.sp
	$(call run_bench,$@)

ctrl-bench: build/ctrl/ctrl.sp
	$(call run_bench,ctrl)

# LOGIC FLOW
# The flow bench has no corners of its own, and its rows stand at tt.
.PHONY: flow
flow: $(ROUTED)
	mkdir -p build/runs
	$(SIGNOFF) sim signoff/monsd2.toml flow --corner tt > build/runs/flow.tt.log 2>&1 \
		|| { tail -n 40 build/runs/flow.tt.log; exit 1; }
	cat build/runs/flow.tt.log
	@grep -q 'flow tt: .*hold_slack_ns=' build/runs/flow.tt.log

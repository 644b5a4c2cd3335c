# A bench at each corner of $(2), each run logged in build/runs and its
# figure line printed; $(3) adds options to every run
define corner_runs
	mkdir -p build/runs
	@for corner in $(2); do \
		$(SIGNOFF) sim signoff/monsd2.toml $(1) --corner $$corner $(3) \
			> build/runs/$(1).$$corner.log 2>&1 \
			|| { tail -n 40 build/runs/$(1).$$corner.log; exit 1; }; \
		grep "^$(1) $$corner:" build/runs/$(1).$$corner.log || exit 1; \
	done
endef

# DESIGN REVIEW
# The benches of the design review that have no row
.PHONY: design-review ota-op ota-gain-summing bias-supply switch-resistance noise-sampled
design-review: ota-op ota-gain-summing bias-supply switch-resistance

# OTA OPERATING POINT
# ota_op reads device Vdsat, which signoff only names in the schematic, so it
# runs with --schematic even after the OTA has a layout key. The least margin
# is printed for each corner.
ota-op:
	mkdir -p build/runs
	@for corner in $(TRIM_CORNERS); do \
		$(SIGNOFF) sim signoff/monsd2.toml ota_op --corner $$corner --schematic --out build/runs/ota_op.$$corner \
			> build/runs/ota_op.$$corner.log 2>&1 \
			|| { tail -n 40 build/runs/ota_op.$$corner.log; exit 1; }; \
		grep -hE "^(trim_code|margin_min_mv|least_[a-z_]+) = " build/runs/ota_op.$$corner/spec/ota_op/$$corner/command.log \
			| tr '\n' ' ' | sed "s/^/$$corner: /"; echo; \
		grep -q "^margin_min_mv = " build/runs/ota_op.$$corner/spec/ota_op/$$corner/command.log || exit 1; \
	done

# OTA GAIN OVER THE INPUT CM
# Gain and output CM with the summing nodes at 0.95 and 1.05 V and VCMI at 1.0 V
ota-gain-summing: build
	$(call corner_runs,ota_gain_summing,$(CORNERS))

# BIAS AGAINST SUPPLY
# The supply at which the reference reaches 95% of its current, at slow_cold
bias-supply:
	mkdir -p build/runs
	$(SIGNOFF) sim signoff/monsd2.toml bias_supply --corner slow_cold \
		> build/runs/bias_supply.slow_cold.log 2>&1 \
		|| { tail -n 40 build/runs/bias_supply.slow_cold.log; exit 1; }
	grep -o "vdd_95pct=[-0-9.e+]*" build/runs/bias_supply.slow_cold.log

# SWITCH ON-RESISTANCE
# Over the node range at the three corners
switch-resistance:
	$(call corner_runs,switches,$(CORNERS))

# SAMPLED OTA NOISE
# The first OTA's noise on Cs1 and on the summing nodes at the three corners
noise-sampled: build
	$(call corner_runs,noise_sampled,$(CORNERS))

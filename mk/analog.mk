DR1_CORNERS := tt slow_cold fast_hot

# DR1
# ota_op reads device Vdsat, which signoff only names in the schematic, so it
# runs with --schematic even after the OTA has a layout key.
.PHONY: dr1 dr2
dr1:
	mkdir -p build/runs
	@for corner in $(DR1_CORNERS); do \
		$(SIGNOFF) sim signoff/monsd2.toml ota_op --corner $$corner --schematic \
			> build/runs/ota_op.$$corner.log 2>&1 \
			|| { tail -n 40 build/runs/ota_op.$$corner.log; exit 1; }; \
		grep "^ota_op $$corner:" build/runs/ota_op.$$corner.log \
			| grep -o "margin_min_mv=[-0-9.e+]*" | sed "s/^/$$corner: /" || exit 1; \
	done

# DR2
dr2:
	mkdir -p build/runs
	$(SIGNOFF) sim signoff/monsd2.toml bias_supply --corner slow_cold \
		> build/runs/bias_supply.slow_cold.log 2>&1 \
		|| { tail -n 40 build/runs/bias_supply.slow_cold.log; exit 1; }
	grep -o "vdd_95pct=[-0-9.e+]*" build/runs/bias_supply.slow_cold.log

# SIMULATION ACCURACY
# The tt run at its maximum step and at a quarter of it. Their bits must agree.
.PHONY: sim-accuracy
sim-accuracy: build
	mkdir -p build/runs
	$(SIGNOFF) sim signoff/monsd2.toml modulator --corner tt --samples 0 --out build/runs/accuracy.coarse \
		> build/runs/accuracy.coarse.log 2>&1 & \
	$(SIGNOFF) sim signoff/monsd2.toml modulator_fine --corner tt --samples 0 --out build/runs/accuracy.fine \
		> build/runs/accuracy.fine.log 2>&1 & \
	wait
	grep -h "^modulator" build/runs/accuracy.coarse.log build/runs/accuracy.fine.log
	$(PYTHON) -m monsd2.compare_bits build/runs/accuracy.coarse/spec/modulator/tt/bits.txt \
		build/runs/accuracy.fine/spec/modulator_fine/tt/bits.txt

# WHOLE-MODULATOR MISMATCH
# Twenty seeded samples at tt, outside CI
.PHONY: mismatch-modulator
mismatch-modulator: build
	mkdir -p build/runs
	$(SIGNOFF) sim signoff/monsd2.toml modulator --corner tt --samples 20 -j 4 --out build/runs/mismatch.modulator \
		> build/runs/mismatch.modulator.log 2>&1; status=$$?; \
	grep -h "^modulator" build/runs/mismatch.modulator.log; exit $$status

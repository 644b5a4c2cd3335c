# WHOLE-MODULATOR COMPARISONS
# make compare-runs REFERENCE=folder OTHER=folder compares the decision records
# of two whole-modulator runs: the bits that differ in the counted window, the
# first decision from reset where they part, the largest x2 difference at the
# decisions before it, and the mean and wrong decisions of each.
.PHONY: compare-runs
compare-runs:
	$(PYTHON) -m testbench.compare_bits $(REFERENCE) $(OTHER)

# SIMULATION ACCURACY
# The tt run at its maximum step and at a quarter of it, side by side
.PHONY: sim-accuracy
sim-accuracy: build
	mkdir -p build/runs
	$(SIGNOFF) sim signoff/monsd2.toml modulator --corner tt --samples 0 --out build/runs/accuracy.coarse \
		> build/runs/accuracy.coarse.log 2>&1 & \
	$(SIGNOFF) sim signoff/monsd2.toml modulator_fine --corner tt --samples 0 --out build/runs/accuracy.fine \
		> build/runs/accuracy.fine.log 2>&1 & \
	wait
	grep -h "^modulator" build/runs/accuracy.coarse.log build/runs/accuracy.fine.log
	$(MAKE) --no-print-directory compare-runs REFERENCE=build/runs/accuracy.coarse/spec/modulator/tt \
		OTHER=build/runs/accuracy.fine/spec/modulator_fine/tt

# WHOLE-MODULATOR RUNS OUTSIDE CI
# The decks beside the CI deck, one after another at CORNER, each with the
# model's figures for the same input
MODULATOR_RUNS := modulator_reference modulator_cm085 modulator_cm095 modulator_near_full_scale modulator_overload

.PHONY: modulator-runs
modulator-runs: build
	mkdir -p build/runs
	@for bench in $(MODULATOR_RUNS); do \
		$(SIGNOFF) sim signoff/monsd2.toml $$bench --corner $(CORNER) --samples 0 \
			--out build/runs/$$bench.$(CORNER) > build/runs/$$bench.$(CORNER).log 2>&1 \
			|| echo "$$bench at $(CORNER) failed, see build/runs/$$bench.$(CORNER).log"; \
		grep -h "^$$bench $(CORNER):" build/runs/$$bench.$(CORNER).log; \
	done

# WHOLE-MODULATOR MISMATCH
# Twenty seeded samples at tt, outside CI
.PHONY: mismatch-modulator
mismatch-modulator: build
	mkdir -p build/runs
	$(SIGNOFF) sim signoff/monsd2.toml modulator --corner tt --samples 20 -j 2 --out build/runs/mismatch.modulator \
		> build/runs/mismatch.modulator.log 2>&1; status=$$?; \
	grep -h "^modulator" build/runs/mismatch.modulator.log; exit $$status

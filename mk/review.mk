# A bench at the three corners, each run logged in build/runs and its figure
# line printed
define corner_runs
	mkdir -p build/runs
	@for corner in $(DR1_CORNERS); do \
		$(SIGNOFF) sim signoff/monsd2.toml $(1) --corner $$corner \
			> build/runs/$(1).$$corner.log 2>&1 \
			|| { tail -n 40 build/runs/$(1).$$corner.log; exit 1; }; \
		grep "^$(1) $$corner:" build/runs/$(1).$$corner.log || exit 1; \
	done
endef

# DR3
# Switch on-resistance over the node range at the three corners
.PHONY: dr3 design-review
dr3:
	$(call corner_runs,switches)

# Benches of the design review that have no row
design-review: dr1 dr2 dr3

# SAMPLED OTA NOISE
# The first OTA's noise on Cs1 and on the summing nodes at the three corners
.PHONY: noise-sampled
noise-sampled: build
	$(call corner_runs,noise_sampled)

# DR3
# Switch on-resistance over the node range at the three corners
.PHONY: dr3 design-review
dr3:
	mkdir -p build/runs
	@for corner in $(DR1_CORNERS); do \
		$(SIGNOFF) sim signoff/monsd2.toml switches --corner $$corner \
			> build/runs/switches.$$corner.log 2>&1 \
			|| { tail -n 40 build/runs/switches.$$corner.log; exit 1; }; \
		grep "^switches $$corner:" build/runs/switches.$$corner.log || exit 1; \
	done

# Benches of the design review that have no row
design-review: dr1 dr2 dr3

# SAMPLED OTA NOISE
# The first OTA's noise on Cs1 and on the summing nodes at the three corners
.PHONY: noise-sampled
noise-sampled: build
	mkdir -p build/runs
	@for corner in $(DR1_CORNERS); do \
		$(SIGNOFF) sim signoff/monsd2.toml noise_sampled --corner $$corner \
			> build/runs/noise_sampled.$$corner.log 2>&1 \
			|| { tail -n 40 build/runs/noise_sampled.$$corner.log; exit 1; }; \
		grep "^noise_sampled $$corner:" build/runs/noise_sampled.$$corner.log || exit 1; \
	done

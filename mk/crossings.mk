CROSSING_BENCHES := ota_gain ota_ac loops noise noise_sampled chopper startup trim comparator clkgen dac ctrl
CROSSING_CORNERS := slow_cold fast_hot_1v7 slow_res_low fast_res_high
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).log))

# CORNER CROSSINGS
# Each block's shortest bench once at the crossings of the specification's
# ranges, outside CI. fast_hot_1v7 is the fast_hot corner at the low supply.
# A run that fails is kept and reported, and the summary lists it as failed.
.PHONY: crossings crossings-modulator
crossings: $(CROSSING_RUNS)
	@for log in $(CROSSING_RUNS); do \
		case=$$(basename $$log .log); \
		if [ -e $$log.failed ]; then echo "$$case: run failed"; fi; \
		grep -hE "^[a-z_0-9]+ [a-z_0-9]+( [a-z]+=[0-9.]+)*: |^row " $$log | sed "s/^/$$case: /"; \
	done | tee build/crossings/summary.txt

crossing_args = $(if $(filter fast_hot_1v7,$(1)),--corner fast_hot --at vdd=1.7,--corner $(1))

build/crossings/%.log: build/ctrl/ctrl.sp
	mkdir -p build/crossings
	rm -f $@.failed
	$(SIGNOFF) sim signoff/monsd2.toml $(word 1,$(subst ., ,$*)) $(call crossing_args,$(word 2,$(subst ., ,$*))) \
		--out build/crossings/$* > $@ 2>&1 || touch $@.failed

# The whole modulator once at fast_hot and 1.7 V
crossings-modulator: build/ctrl/ctrl.sp
	mkdir -p build/crossings
	$(SIGNOFF) sim signoff/monsd2.toml modulator --corner fast_hot --at vdd=1.7 --samples 0 \
		--out build/crossings/modulator.fast_hot_1v7 > build/crossings/modulator.fast_hot_1v7.log 2>&1; \
		tail -n 5 build/crossings/modulator.fast_hot_1v7.log

MISMATCH_SEED ?= 7
MISMATCH_SAMPLES ?= 30
MISMATCH_JOBS ?= 2
MISMATCH_TROUBLE := (^|[[:space:]])(Error|ERROR)|timestep too small|aborted

# MISMATCH RUNS
# Outside CI. Each run draws the samples SEED*10000+1 to SEED*10000+SAMPLES of
# one bench at one corner, MISMATCH_JOBS at a time, and the corners and benches
# run one after another. signoff sim takes at least two samples a run.
# Every sample gets a line in build/mismatch/BENCH.CORNER.csv. A sample whose
# log lacks a figure or shows an ngspice error is written and counted as
# failed, and the target then fails after printing its statistics.
.PHONY: mismatch mismatch-comparator mismatch-ota mismatch-tail mismatch-caps mismatch-chopper

# $(1) bench, $(2) corner, $(3) figures
define mismatch_run
	@mkdir -p build/mismatch
	@echo "== $(1) at $(2), seed $(MISMATCH_SEED), $(MISMATCH_SAMPLES) samples"
	@start=$$(date +%s); \
	$(SIGNOFF) sim signoff/monsd2.toml $(1) --corner $(2) --samples $(MISMATCH_SAMPLES) \
		--seed $(MISMATCH_SEED) -j $(MISMATCH_JOBS) --out build/signoff/mismatch-$(1)-$(2) \
		> build/mismatch/$(1).$(2).log 2>&1; \
	echo "signoff sim exited with $$? after $$(( $$(date +%s) - start )) s, log build/mismatch/$(1).$(2).log"
	@(cd build/signoff/mismatch-$(1)-$(2)/netlists && md5sum *.spice | sed 's/^/netlist /') || echo "no netlists"
	@echo "seed,status,$$(echo $(3) | tr ' ' ,)" > build/mismatch/$(1).$(2).csv
	@for k in $$(seq 1 $(MISMATCH_SAMPLES)); do \
		seed=$$(( $(MISMATCH_SEED) * 10000 + k )); \
		folder=build/signoff/mismatch-$(1)-$(2)/spec/$(1)/$(2)_sample_$$seed; \
		log=$$(ls $$folder/run.log $$folder/command.log 2>/dev/null | head -n 1); \
		status=ok; values=; \
		for figure in $(3); do \
			value=$$([ -n "$$log" ] && sed -n "s/^$$figure = \([-+0-9.eE]*\)$$/\1/p" $$log | tail -n 1); \
			[ -n "$$value" ] || status=failed; \
			values="$$values,$$value"; \
		done; \
		if [ -z "$$log" ] || grep -qE '$(MISMATCH_TROUBLE)' $$log; then status=failed; fi; \
		echo "$$seed,$$status$$values"; \
	done >> build/mismatch/$(1).$(2).csv
	@awk -F, -v run="$(1) $(2) seed $(MISMATCH_SEED)" "$$MISMATCH_STATS" build/mismatch/$(1).$(2).csv \
		| tee build/mismatch/$(1).$(2).stats
endef

# Sample standard deviation, over the samples that did not fail
define MISMATCH_STATS
NR == 1 { for (i = 3; i <= NF; i++) name[i] = $$i; columns = NF; next }
$$2 != "ok" { failed++; seeds = seeds " " $$1; next }
{ n++; for (i = 3; i <= NF; i++) value[n, i] = $$i + 0 }
END {
  printf "%s: %d samples, %d failed", run, n + failed, failed
  if (failed) printf " (seeds%s)", seeds
  printf "\n"
  for (i = 3; i <= columns; i++) {
    if (n == 0) continue
    sum = 0; least = value[1, i]; largest = value[1, i]
    for (k = 1; k <= n; k++) {
      sum += value[k, i]
      if (value[k, i] < least) least = value[k, i]
      if (value[k, i] > largest) largest = value[k, i]
    }
    mean = sum / n; square = 0
    for (k = 1; k <= n; k++) square += (value[k, i] - mean) ^ 2
    sigma = n > 1 ? sqrt(square / (n - 1)) : 0
    printf "  %s: mean %.4g, sigma %.4g, least %.4g, largest %.4g\n", name[i], mean, sigma, least, largest
  }
}
endef
export MISMATCH_STATS

# $(1) the runs, as BENCH.CORNER
define mismatch_verdict
	@failed=$$(cat $(1:%=build/mismatch/%.csv) | grep -c ',failed' || true); \
	if [ "$$failed" -gt 0 ]; then echo "$$failed failed samples in $(1)"; exit 1; fi
endef

mismatch:
	$(MAKE) --no-print-directory -j1 -k mismatch-comparator mismatch-ota mismatch-tail mismatch-caps mismatch-chopper

mismatch-comparator:
	$(call mismatch_run,comparator_offset,tt,offset_mv)
	$(call mismatch_run,comparator_offset,slow_cold,offset_mv)
	$(call mismatch_verdict,comparator_offset.tt comparator_offset.slow_cold)

mismatch-ota:
	$(call mismatch_run,ota_offset,tt,offset_mv)
	$(call mismatch_run,ota_offset,slow_cold,offset_mv)
	$(call mismatch_verdict,ota_offset.tt ota_offset.slow_cold)

mismatch-tail:
	$(call mismatch_run,tail_trim,tt,tail_ua code)
	$(call mismatch_verdict,tail_trim.tt)

mismatch-caps:
	$(call mismatch_run,cap_ratio,tt,g1_ratio g2_ratio g2g3_ratio)
	$(call mismatch_verdict,cap_ratio.tt)

mismatch-chopper:
	$(call mismatch_run,chopper_offset,tt,residual_offset_uv unchopped_offset_uv)
	$(call mismatch_verdict,chopper_offset.tt)

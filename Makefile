# monsd2: build, simulate and sign off

# SETTINGS
PYTHON ?= python3
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CORNER ?= tt
CORNERS := tt slow_cold fast_hot
TRIM_CORNERS := $(CORNERS) slow_res_low fast_res_high
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build deps sim waves check signoff pending
all: build

include $(sort $(wildcard mk/*.mk))

build: build/ctrl/ctrl.sp routed layout

# PYTHON PACKAGES
# Installed only when one of requirements.txt is missing, as .ci/run does.
deps:
	@$(PYTHON) -c "import numpy, pytest" 2> /dev/null \
		|| $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# WHOLE MODULATOR AT TT
# The nominal run alone, without the mismatch samples of dc_mean_mismatch
sim: deps build
	mkdir -p build/runs
	$(SIGNOFF) sim signoff/monsd2.toml modulator --corner tt --samples 0 | tee build/runs/modulator.tt.log
	@grep -q 'modulator tt: .*mean_error=' build/runs/modulator.tt.log

# WAVEFORM REVIEW AT TT
waves: deps build
	mkdir -p build/runs
	$(SIGNOFF) sim signoff/monsd2.toml waves --corner tt | tee build/runs/waves.tt.log
	@grep -q 'waves tt: .*nonoverlap_ns=' build/runs/waves.tt.log

# CI
# Every configuration runs whole. Only SIGNOFF PASS is signed off, and
# OPEN passes CI while the pending list names every open item.
check: deps build test signoff

# The configurations run side by side, and each log is printed whole after.
signoff: build pending
	mkdir -p build/runs
	rm -f build/runs/signoff.*.status
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( $(SIGNOFF) run $$config > build/runs/signoff.$$name.log 2>&1; \
			echo $$? > build/runs/signoff.$$name.status ) & \
	done; wait
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat build/runs/signoff.$$name.log; \
		status=$$(cat build/runs/signoff.$$name.status); \
		verdict=$$(tail -n 1 build/runs/signoff.$$name.log); \
		case "$$verdict" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ "$$status" = 0 ] || exit 1 ;; \
			*) echo "$$config: $$verdict"; exit 1 ;; \
		esac; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

DATASHEET_RUN ?= build/signoff/monsd2
DATASHEET_ITEST := build/signoff/datasheet-itest

# DATASHEET PLOTS
# Drawn from the folder of the last `signoff run signoff/monsd2.toml` (make check)
# and from ITEST at every code at the five corners, 27 C.
.PHONY: datasheet datasheet-itest
datasheet: datasheet-itest
	@$(PYTHON) -c "import matplotlib" 2> /dev/null \
		|| $(PYTHON) -m pip install --quiet --disable-pip-version-check -r scripts/requirements-plots.txt
	$(PYTHON) scripts/datasheet_plots.py --run $(DATASHEET_RUN) --itest $(DATASHEET_ITEST)

datasheet-itest: build
	@mkdir -p $(DATASHEET_ITEST)
	@for corner in $(TRIM_CORNERS); do \
		$(SIGNOFF) sim signoff/monsd2.toml itest_codes --corner $$corner --at temp=27 \
			--out $(DATASHEET_ITEST)/$$corner > $(DATASHEET_ITEST).$$corner.log 2>&1 \
			|| { tail -n 20 $(DATASHEET_ITEST).$$corner.log; exit 1; }; \
		tail -n 2 $(DATASHEET_ITEST).$$corner.log | head -n 1; \
	done

# DECIMATOR FIGURES
# Word spectrum, DC transfer and overload of the model at slow_cold, with the
# parameters that the model bench of DATASHEET_RUN wrote. Not run in CI.
.PHONY: decimator-figures
decimator-figures:
	@$(PYTHON) -c "import matplotlib" 2> /dev/null \
		|| $(PYTHON) -m pip install --quiet --disable-pip-version-check -r scripts/requirements-plots.txt
	$(PYTHON) scripts/decimator_figures.py --run $(DATASHEET_RUN) --source "$(DATASHEET_RUN)"

# RESULTS TABLE
# The datasheet's table of every row, from the last `signoff run` of each configuration
.PHONY: results-table
results-table:
	$(PYTHON) scripts/results_table.py $(foreach config,$(filter %monsd2.toml,$(CONFIGS)) $(filter-out %monsd2.toml,$(CONFIGS)),--run $(config) build/signoff/$(basename $(notdir $(config))))

# Datasheet plots and tables, outside CI

SIGNOFF ?= signoff
PYTHON ?= python3
DATASHEET_DIR ?= build/datasheet
DATASHEET_CORES ?= 2
COMMIT ?= $(shell git describe --always --dirty --abbrev=7)

.PHONY: datasheet datasheet-tables

# The plots come from benches at tt: sink, loop and step as in CI, linearity with two mismatch
# samples (the plot shows the first), and the output characteristic of review/datasheet.toml.
datasheet: rtl layout
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	mkdir -p $(DATASHEET_DIR)
	$(SIGNOFF) sim signoff/joitrim.toml sink loop step --corner tt -j $(DATASHEET_CORES) \
	  --out $(DATASHEET_DIR)/benches > $(DATASHEET_DIR)/benches.log 2>&1; status=$$?; \
	  cat $(DATASHEET_DIR)/benches.log; exit $$status
	$(SIGNOFF) sim signoff/joitrim.toml linearity --corner tt --samples 2 -j $(DATASHEET_CORES) --out $(DATASHEET_DIR)/linearity
	$(SIGNOFF) sim review/datasheet.toml output_curve --corner tt --out $(DATASHEET_DIR)/output_curve
	$(PYTHON) scripts/datasheet_plots.py --runs $(DATASHEET_DIR) --out doc/plots --commit $(COMMIT)

# from the values of whole runs of every configuration in signoff/, in build/signoff
datasheet-tables:
	$(PYTHON) scripts/datasheet.py --commit $(COMMIT)

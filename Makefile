# Joitrim builds, tests and long runs

PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all tables test sink review-ramps generated run-cost clean

all: rtl tables layout

tables: build/tables/gmid.csv

build/tables/gmid.csv: scripts/tables.py
	$(PYTHON) scripts/tables.py --out build/tables

include rtl/rtl.mk
include flow/flow.mk
include layout/layout.mk
include review/review.mk
include review/datasheet.mk

# generated netlists are committed; this checks they match their generators
generated:
	$(PYTHON) scripts/gen_unit_array.py
	$(PYTHON) scripts/gen_trim_ladder.py
	git diff --exit-code ip/unit_array.spice ip/trim_ladder.spice

test: rtl logic generated layout-generated
	$(PYTHON) -c 'import pytest' 2>/dev/null || $(PYTHON) -m pip install -q pytest
	$(PYTHON) -m pytest -q tests

# the main job: the whole circuit at the typical corner
sink: rtl layout
	$(SIGNOFF) sim signoff/joitrim.toml sink --corner tt

# sink with other rail orders and vddh ramps (design review R6, E1); results go in doc/design_review.rst
JOBS ?= 4
review-ramps: rtl layout
	mkdir -p build/review
	$(SIGNOFF) sim signoff/joitrim.toml sink --corner tt,ss_cold,ff_hot --at power=1,2,3 -j $(JOBS) \
	  --out build/review/ramps | tee build/review/ramps.log
	$(SIGNOFF) sim signoff/joitrim.toml sink --corner tt,ss_cold,ff_hot --at power=4 -j $(JOBS) \
	  --out build/review/ramps_vdd_last | tee build/review/ramps_vdd_last.log

# core time of every bench, check and fault of the last signoff run of each configuration
CONFIGS := $(filter-out %.limits,$(basename $(notdir $(wildcard signoff/*.toml))))
run-cost:
	$(PYTHON) scripts/run_cost.py $(CONFIGS)

clean:
	rm -rf build spec

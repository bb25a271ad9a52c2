# Joitrim builds, tests and long runs

PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all tables test sink clean

all: rtl tables

tables: build/tables/gmid.csv

build/tables/gmid.csv: scripts/tables.py
	$(PYTHON) scripts/tables.py --out build/tables

include rtl/rtl.mk

# generated netlists are committed; this checks they match their generators
generated:
	$(PYTHON) scripts/gen_unit_array.py
	$(PYTHON) scripts/gen_trim_ladder.py
	git diff --exit-code ip/unit_array.spice ip/trim_ladder.spice

test: rtl logic
	$(PYTHON) -m pytest -q tests

# the main job: the whole circuit at the typical corner
sink: rtl
	$(SIGNOFF) sim signoff/joitrim.toml sink --corner tt

clean:
	rm -rf build spec

# Joitrim builds, tests and long runs

PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all tables test sink review-ramps crossings generated clean

all: rtl tables layout

tables: build/tables/gmid.csv

build/tables/gmid.csv: scripts/tables.py
	$(PYTHON) scripts/tables.py --out build/tables

include rtl/rtl.mk
include layout/layout.mk

# generated netlists are committed; this checks they match their generators
generated:
	$(PYTHON) scripts/gen_unit_array.py
	$(PYTHON) scripts/gen_trim_ladder.py
	git diff --exit-code ip/unit_array.spice ip/trim_ladder.spice

test: rtl logic generated layout-generated
	$(PYTHON) -c 'import pytest' 2>/dev/null || $(PYTHON) -m pip install -q pytest
	$(PYTHON) -m pytest -q tests

# the main job: the whole circuit at the typical corner
sink: rtl
	$(SIGNOFF) sim signoff/joitrim.toml sink --corner tt

# sink with other rail orders and vddh ramps (design review R6); results go in doc/design_review.rst
review-ramps: rtl
	mkdir -p build/review
	for power in 1 2 3; do \
	  $(SIGNOFF) sim signoff/joitrim.toml sink --corner tt --at power=$$power \
	    --out build/review/power_$$power | tee build/review/power_$$power.log; \
	done

# trim coverage at the crossings of the specification's ranges; results go in doc/design_review.rst
crossings:
	mkdir -p build/review
	$(SIGNOFF) sim review/crossings.toml coverage --out build/review/crossings | tee build/review/crossings.log

clean:
	rm -rf build spec

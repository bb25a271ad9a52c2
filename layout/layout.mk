# layout.mk: unit array drawing, included from the top Makefile

.PHONY: layout layout-generated layout-png

# the script runs in $(PYTHON) with gdstk; the kit's PCell and the picture need KLayout's Python
layout:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set (KLayout's Python)" >&2; exit 1; }
	$(PYTHON) layout/unit_array.py

# the committed wiring include must equal what the script writes
layout-generated: layout
	git ls-files --error-unmatch ip/unit_array_wiring.spice >/dev/null
	git diff --exit-code ip/unit_array_wiring.spice

layout-png: layout
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/layout/pycache $(PYTHON_EXE) layout/unit_array_png.py \
	  build/gds/unit_array.gds doc/unit_array_layout.png 360

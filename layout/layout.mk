# layout.mk: drawn blocks, included from the top Makefile
#
# Each block's own rules are in layout/BLOCK.mk, which adds its target to LAYOUT_BLOCKS and
# the generated wiring include that it writes to LAYOUT_GENERATED.

.PHONY: layout layout-generated layout-png layout-png-unit-array layout-unit-array layout-check-python

LAYOUT_BLOCKS := layout-unit-array
LAYOUT_GENERATED := ip/unit_array_wiring.spice
include $(sort $(filter-out layout/layout.mk,$(wildcard layout/*.mk)))

layout: $(LAYOUT_BLOCKS)

layout-check-python:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set (KLayout's Python)" >&2; exit 1; }

# the script runs in $(PYTHON) with gdstk; the kit's PCell and the picture need KLayout's Python
layout-unit-array: layout-check-python
	$(PYTHON) layout/unit_array.py

# the committed wiring includes must equal what the scripts write
layout-generated: layout
	git ls-files --error-unmatch $(LAYOUT_GENERATED) >/dev/null
	git diff --exit-code $(LAYOUT_GENERATED)

layout-png: layout layout-png-unit-array layout-png-cascode layout-png-reg-amp layout-png-trim-ladder

layout-png-unit-array: layout-unit-array
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/layout/pycache $(PYTHON_EXE) layout/unit_array_png.py \
	  build/gds/unit_array.gds doc/unit_array_layout.png 360

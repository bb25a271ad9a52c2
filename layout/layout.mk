# layout.mk: drawn blocks, included from the top Makefile
#
# layout/NAME.py draws build/gds/NAME.gds. `make layout-NAME` runs it and `make
# layout-png-NAME` draws doc/NAME_layout.png from it, with dashes for the underscores.

.PHONY: layout layout-generated layout-png layout-check-python

LAYOUT_NAMES := unit_array cascode reg_amp trim_ladder bias_gen cal_comp level_up level_down code_driver
LAYOUT_GENERATED := ip/unit_array_wiring.spice ip/cascode_wiring.spice

dashed = $(subst _,-,$(1))
undashed = $(subst -,_,$(1))

LAYOUT_BLOCKS := $(foreach name,$(LAYOUT_NAMES),layout-$(call dashed,$(name)))
LAYOUT_PNGS := $(foreach name,$(LAYOUT_NAMES),layout-png-$(call dashed,$(name)))

.PHONY: $(LAYOUT_BLOCKS) $(LAYOUT_PNGS)

layout: $(LAYOUT_BLOCKS)

layout-png: $(LAYOUT_PNGS)

layout-check-python:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set (KLayout's Python)" >&2; exit 1; }

# the scripts run in $(PYTHON) with gdstk; the kit's PCells and the pictures need KLayout's Python
$(LAYOUT_PNGS): layout-png-%: layout-%
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/layout/pycache $(PYTHON_EXE) layout/picture.py \
	  build/gds/$(call undashed,$*).gds doc/$(call undashed,$*)_layout.png 360

$(LAYOUT_BLOCKS): layout-%: layout-check-python
	$(PYTHON) layout/$(call undashed,$*).py

# the committed wiring includes must equal what the scripts write
layout-generated: layout
	git ls-files --error-unmatch $(LAYOUT_GENERATED) >/dev/null
	git diff --exit-code $(LAYOUT_GENERATED)

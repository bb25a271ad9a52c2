# cascode.mk: the drawn cascode block, included from layout/layout.mk

.PHONY: layout-cascode layout-png-cascode

LAYOUT_BLOCKS += layout-cascode
LAYOUT_GENERATED += ip/cascode_wiring.spice

layout-cascode: layout-check-python
	$(PYTHON) layout/cascode.py

layout-png-cascode: layout-cascode
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/layout/pycache $(PYTHON_EXE) layout/unit_array_png.py \
	  build/gds/cascode.gds doc/cascode_layout.png 360

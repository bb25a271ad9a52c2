# trim_ladder.mk: the trim ladder's drawing and its picture

.PHONY: layout-trim-ladder layout-png-trim-ladder

LAYOUT_BLOCKS += layout-trim-ladder

layout-trim-ladder: layout-check-python
	$(PYTHON) layout/trim_ladder.py

layout-png-trim-ladder: layout-trim-ladder
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/layout/pycache $(PYTHON_EXE) layout/unit_array_png.py \
	  build/gds/trim_ladder.gds doc/trim_ladder_layout.png 360

# bias_gen.mk: the bias generator, drawn by layout/bias_gen.py

.PHONY: layout-bias-gen layout-png-bias-gen

LAYOUT_BLOCKS += layout-bias-gen

layout-bias-gen: layout-check-python
	$(PYTHON) layout/bias_gen.py

layout-png-bias-gen: layout-bias-gen
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/layout/pycache $(PYTHON_EXE) layout/unit_array_png.py \
	  build/gds/bias_gen.gds doc/bias_gen_layout.png 360

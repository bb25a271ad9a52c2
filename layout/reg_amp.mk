# reg_amp.mk: the regulation amplifier, drawn by layout/reg_amp.py

.PHONY: layout-reg-amp layout-png-reg-amp

LAYOUT_BLOCKS += layout-reg-amp

layout-reg-amp: layout-check-python
	$(PYTHON) layout/reg_amp.py

layout-png-reg-amp: layout-reg-amp
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/layout/pycache $(PYTHON_EXE) layout/unit_array_png.py \
	  build/gds/reg_amp.gds doc/reg_amp_layout.png 360

# drivers.mk: the level shifters and the DAC's gate drivers, drawn by layout/level_up.py,
# layout/level_down.py and layout/code_driver.py

.PHONY: layout-level-up layout-level-down layout-code-driver
.PHONY: layout-png-level-up layout-png-level-down layout-png-code-driver

LAYOUT_BLOCKS += layout-level-up layout-level-down layout-code-driver

layout-level-up: layout-check-python
	$(PYTHON) layout/level_up.py

layout-level-down: layout-check-python
	$(PYTHON) layout/level_down.py

layout-code-driver: layout-check-python
	$(PYTHON) layout/code_driver.py

layout-png: layout-png-level-up layout-png-level-down layout-png-code-driver

layout-png-level-up: layout-level-up
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/layout/pycache $(PYTHON_EXE) layout/unit_array_png.py \
	  build/gds/level_up.gds doc/level_up_layout.png 360

layout-png-level-down: layout-level-down
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/layout/pycache $(PYTHON_EXE) layout/unit_array_png.py \
	  build/gds/level_down.gds doc/level_down_layout.png 360

layout-png-code-driver: layout-code-driver
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/layout/pycache $(PYTHON_EXE) layout/unit_array_png.py \
	  build/gds/code_driver.gds doc/code_driver_layout.png 360

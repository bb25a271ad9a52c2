# rtl.mk: calibration controller builds, included from the top Makefile

RTL_BUILD ?= build/rtl
IVERILOG ?= iverilog
VVP ?= vvp

.PHONY: rtl logic

rtl: $(RTL_BUILD)/joitrim_ctrl.vvp

# d_cosim image, run by ngspice through ivlng
$(RTL_BUILD)/joitrim_ctrl.vvp: rtl/joitrim_ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s joitrim_ctrl -o $@ $<

$(RTL_BUILD)/joitrim_ctrl_tb.vvp: rtl/joitrim_ctrl.sv rtl/joitrim_ctrl_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s joitrim_ctrl_tb -o $@ $^

# The counts are printed first, then a non-zero one fails the target.
logic: $(RTL_BUILD)/joitrim_ctrl_tb.vvp
	$(VVP) -n $< | tee $(RTL_BUILD)/joitrim_ctrl_tb.log
	@grep -qx 'failures = 0' $(RTL_BUILD)/joitrim_ctrl_tb.log
	@grep -qx 'unknown_outputs = 0' $(RTL_BUILD)/joitrim_ctrl_tb.log

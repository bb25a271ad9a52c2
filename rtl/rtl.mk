# rtl.mk: calibration controller builds, included from the top Makefile

RTL_BUILD ?= build/rtl
IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice

.PHONY: rtl logic ctrl-cosim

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

# Outside sign-off nothing replaces $ROOT, so we do it here on copies of the
# wrapper and the deck and run them in a folder of their own.
COSIM_RUN := $(RTL_BUILD)/ctrl_cosim

ctrl-cosim: $(RTL_BUILD)/joitrim_ctrl.vvp rtl/joitrim_ctrl_cosim.spice tb/dev/ctrl_cosim.sp
	@mkdir -p $(COSIM_RUN)
	sed 's|$$ROOT|$(CURDIR)|g' rtl/joitrim_ctrl_cosim.spice > $(COSIM_RUN)/joitrim_ctrl_cosim.spice
	sed 's|^\.include .*joitrim_ctrl_cosim\.spice|.include joitrim_ctrl_cosim.spice|' tb/dev/ctrl_cosim.sp > $(COSIM_RUN)/ctrl_cosim.sp
	cd $(COSIM_RUN) && $(NGSPICE) -b ctrl_cosim.sp > ctrl_cosim.log 2>&1
	@grep -E '^(cal_done_us|trim_final|code_dac_final) ' $(COSIM_RUN)/ctrl_cosim.log
	@! grep -E 'Unable to open|mismatched' $(COSIM_RUN)/ctrl_cosim.log

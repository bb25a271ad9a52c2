* joitrim_ctrl_cosim  calibration controller in Icarus through d_cosim

* Multi-bit ports enter the d_cosim vectors MSB first, so code, trim and
* code_dac are listed from bit 5 down, and the inputs and outputs each keep
* the order of the module's ports.
* The vvp image (make rtl) is named from $ROOT, which the sign-off tool
* replaces with the project root in the deck and its includes. ngspice lowers
* the path, so the root must have no capitals.
* Icarus starts once per ngspice process. Only the first analysis sees the
* ports, so never put an op, a second tran or a reset ahead of the real run.
.subckt joitrim_ctrl_cosim clk rst_n bias_ok head_ok vdd_ok run_ok cmp code0 code1 code2 code3 code4 code5
+ hfcs cal_done cal_fail trim0 trim1 trim2 trim3 trim4 trim5 code_dac0 code_dac1 code_dac2 code_dac3 code_dac4 code_dac5
+ cmp_clk run hfcs_run vdd vss

* inputs at vdd/2
ain [%vd(clk vss) %vd(rst_n vss) %vd(bias_ok vss) %vd(head_ok vss) %vd(vdd_ok vss) %vd(run_ok vss) %vd(cmp vss)
+ %vd(code5 vss) %vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss) %vd(hfcs vss)]
+ [dclk drst_n dbias_ok dhead_ok dvdd_ok drun_ok dcmp dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dhfcs] joitrim_ctrl_in

* controller
* d_in  = [clk rst_n bias_ok head_ok vdd_ok run_ok cmp code[5] .. code[0] hfcs]
* d_out = [cal_done cal_fail trim[5:0] code_dac[5:0] cmp_clk run hfcs_run], each bus MSB first
actrl [dclk drst_n dbias_ok dhead_ok dvdd_ok drun_ok dcmp dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dhfcs]
+ [dcal_done dcal_fail dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+ dcode_dac5 dcode_dac4 dcode_dac3 dcode_dac2 dcode_dac1 dcode_dac0 dcmp_clk drun dhfcs_run] joitrim_ctrl_vvp

* outputs, 100 ps edges to vdd
aout [dcal_done dcal_fail dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+ dcode_dac5 dcode_dac4 dcode_dac3 dcode_dac2 dcode_dac1 dcode_dac0 dcmp_clk drun dhfcs_run]
+ [%vd(cal_done vss) %vd(cal_fail vss)
+ %vd(trim5 vss) %vd(trim4 vss) %vd(trim3 vss) %vd(trim2 vss) %vd(trim1 vss) %vd(trim0 vss)
+ %vd(code_dac5 vss) %vd(code_dac4 vss) %vd(code_dac3 vss) %vd(code_dac2 vss) %vd(code_dac1 vss) %vd(code_dac0 vss)
+ %vd(cmp_clk vss) %vd(run vss) %vd(hfcs_run vss)] joitrim_ctrl_out

* delay=200p stands in for the clock-to-output time of the standard cells
.model joitrim_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model joitrim_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/joitrim_ctrl.vvp"] delay=200p
.model joitrim_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.ends joitrim_ctrl_cosim

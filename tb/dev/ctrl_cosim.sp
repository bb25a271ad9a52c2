* ctrl_cosim  joitrim_ctrl in d_cosim calibrating against a target of 37

.param vdd=1.2
.param target=37
.include ../../rtl/joitrim_ctrl_cosim.spice

vsupply vdd 0 {vdd}

* clock and control through 1 kohm
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clk_src clk 1k
cclk clk 0 10f
vrst rst_src 0 pwl(0 0 2u 0 2.001u {vdd})
rrst rst_src rst_n 1k
crst rst_n 0 10f
vbias bias_src 0 pwl(0 0 5u 0 5.001u {vdd})
rbias bias_src bias_ok 1k
cbias bias_ok 0 10f

* stimulus code 44
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 {vdd}
vcode3 code3 0 {vdd}
vcode4 code4 0 0
vcode5 code5 0 {vdd}

xctrl clk rst_n bias_ok cmp code0 code1 code2 code3 code4 code5
+ cal_done trim0 trim1 trim2 trim3 trim4 trim5 code_dac0 code_dac1 code_dac2 code_dac3 code_dac4 code_dac5 cmp_clk run vdd 0
+ joitrim_ctrl_cosim

* output loads
ccal cal_done 0 10f
ct0 trim0 0 10f
ct1 trim1 0 10f
ct2 trim2 0 10f
ct3 trim3 0 10f
ct4 trim4 0 10f
ct5 trim5 0 10f
cd0 code_dac0 0 10f
cd1 code_dac1 0 10f
cd2 code_dac2 0 10f
cd3 code_dac3 0 10f
cd4 code_dac4 0 10f
cd5 code_dac5 0 10f
ccmpclk cmp_clk 0 10f
crun run 0 10f

* trim and code_dac as numbers
btrim trim_value 0 v=(v(trim0)+2*v(trim1)+4*v(trim2)+8*v(trim3)+16*v(trim4)+32*v(trim5))/{vdd}
bdac dac_value 0 v=(v(code_dac0)+2*v(code_dac1)+4*v(code_dac2)+8*v(code_dac3)+16*v(code_dac4)+32*v(code_dac5))/{vdd}
bdone done_level 0 v=v(cal_done)/{vdd}

* comparator stand-in: high when the current would be above 1 mA
bcmp cmp_src 0 v={vdd}*(v(trim_value) > {target}+0.5 ? 1 : 0)
rcmp cmp_src cmp 1k
ccmp cmp 0 10f

.control
set num_threads=1
save trim_value dac_value done_level
tran 5n 100u
meas tran cal_done_s when v(done_level)=0.5 rise=1
meas tran trim_final find v(trim_value) at=99u
meas tran code_dac_final find v(dac_value) at=99u
let cal_done_us = cal_done_s*1e6
print cal_done_us
.endc

.end

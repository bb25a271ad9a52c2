* Fixture for the whole-circuit transients: the IP with its controller, the calibration
* resistor, the switch matrix and the electrode. The deck supplies the rails (vddh, vdd),
* the reset (rst_s), calref_s, the code (code_s), the controller's mode input (hfcs_s) and
* the matrix controls (s_cal, s_p1, s_p2).
.include ip/joitrim_analog.spice
.include rtl/joitrim_ctrl_cosim.spice

* KLU solves the extracted blocks several times faster than the sparse solver (8 against
* more than 28 minutes for the coverage sweep at tt).
.options klu

* clock, reset, code and calref through real source impedances
vclk clk_s 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
rclk clk_s clk 1k
rrst rst_s rst_n 1k
rcode code_s code 1k
rhfcs hfcs_s hfcs 1k
rref calref_s calref 100
cclk clk 0 5f
crst rst_n 0 5f
ccode code 0 5f
chfcs hfcs 0 5f

* the IP: analog top and controller
xip out sense calref trim0 trim1 trim2 trim3 trim4 trim5
+ code_dac0 code_dac1 code_dac2 code_dac3 code_dac4 code_dac5 cmp_clk run cmp bias_ok head_ok vdd_ok run_ok
+ vddh vdd 0 joitrim_analog
xctrl clk rst_n bias_ok head_ok vdd_ok run_ok cmp code code code code code code hfcs
+ cal_done cal_fail trim0 trim1 trim2 trim3 trim4 trim5
+ code_dac0 code_dac1 code_dac2 code_dac3 code_dac4 code_dac5 cmp_clk run hfcs_run vdd 0
+ joitrim_ctrl_cosim
ccal cal_done 0 5f
chfcs_run hfcs_run 0 5f
cfail cal_fail 0 5f

* calibration resistor with its Kelvin tap on sense
rcal vddh sense 2.00k
vout out o 0

* switch matrix: hv nMOS with gate drive floating on each source
.subckt matrix_switch drain source control
xsw drain gate source source sg13_hv_nmos w=200u l=0.45u ng=20
egate gate source control 0 1
.ends matrix_switch
xs_cal sense o s_cal matrix_switch
xs1 vddh e1 s_p1 matrix_switch
xs2 e2 o s_p1 matrix_switch
xs3 vddh e2 s_p2 matrix_switch
xs4 e1 o s_p2 matrix_switch

* electrode: 1 kohm + 100 nF
rel e1 ec 1k
cel ec e2 100n

* matrix off-state leakage, so the electrode never floats
rleak1 e1 vddh 10meg
rleak2 e2 vddh 10meg

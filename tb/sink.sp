* Joitrim sink: power-up, calibration on 2.00 kohm, biphasic pulse into the electrode model
.include ip/joitrim_analog.spice
.include rtl/joitrim_ctrl_cosim.spice

* schedule (s)
.param t_rst=15u
.param t_fs0=100u t_fs1=110u
.param t_cal_off=113u
.param t_p1_on=114u t_p1=115u t_p1_off=216u
.param t_p2_on=217u t_p2=218u
.param t_phase=100u t_edge=10n

* supplies, both ramped over 10 us
vh vddh 0 pwl(0 0 10u {vddh})
vd vdd 0 pwl(0 0 10u {vdd})

* calibration reference, 2.000 V below the rail
bref calref_s 0 v = max(v(vddh) - 2.000, 0)
rref calref_s calref 100

* clock, reset and stimulus code through 1 kohm
vclk clk_s 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
vrst rst_s 0 pwl(0 0 {t_rst} 0 {t_rst+1n} {vdd})
vcode code_s 0 pwl(0 {vdd} {t_cal_off-1u} {vdd} {t_cal_off-1u+1n} 0
+ {t_p1} 0 {t_p1+t_edge} {vdd} {t_p1+t_phase} {vdd} {t_p1+t_phase+t_edge} 0
+ {t_p2} 0 {t_p2+t_edge} {vdd} {t_p2+t_phase} {vdd} {t_p2+t_phase+t_edge} 0)
rclk clk_s clk 1k
rrst rst_s rst_n 1k
rcode code_s code 1k
cclk clk 0 5f
crst rst_n 0 5f
ccode code 0 5f

* the IP: analog top and controller
xip out sense calref trim0 trim1 trim2 trim3 trim4 trim5
+ code_dac0 code_dac1 code_dac2 code_dac3 code_dac4 code_dac5 cmp_clk run cmp bias_ok vddh vdd 0 joitrim_analog
xctrl clk rst_n bias_ok cmp code code code code code code
+ cal_done trim0 trim1 trim2 trim3 trim4 trim5 code_dac0 code_dac1 code_dac2 code_dac3 code_dac4 code_dac5 cmp_clk run vdd 0
+ joitrim_ctrl_cosim
ccal cal_done 0 5f

* calibration resistor with its Kelvin tap on sense
rcal vddh sense 2.00k
vout out o 0

* switch matrix: hv nMOS with gate drive floating on each source
.subckt matrix_switch drain source control
xsw drain gate source source sg13_hv_nmos w=200u l=0.45u ng=20
egate gate source control 0 1
.ends matrix_switch
vs_cal s_cal 0 pwl(0 3.3 {t_cal_off} 3.3 {t_cal_off+t_edge} 0)
vs_p1 s_p1 0 pwl(0 0 {t_p1_on} 0 {t_p1_on+t_edge} 3.3 {t_p1_off} 3.3 {t_p1_off+t_edge} 0)
vs_p2 s_p2 0 pwl(0 0 {t_p2_on} 0 {t_p2_on+t_edge} 3.3)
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

.tran 5n 322u 0 20n

.control
set num_threads=1
option method=gear reltol=1e-3
save v(vdd) v(cal_done) i(vout) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(bias_ok) v(out) v(xip.xloop.x)
run

meas tran t_done when v(cal_done)=0.6 rise=1
let cal_time = (t_done - 15u) * 1e6
echo "cal_time_us = $&cal_time"

meas tran i_fs avg i(vout) from=100u to=110u
let fs_error = (-i_fs / 1m - 1) * 100
echo "fs_error_pct = $&fs_error"

meas tran q_first integ i(vout) from=115u to=217u
meas tran q_second integ i(vout) from=218u to=320u
let phase_error = (-q_first / 100n - 1) * 100
echo "phase_error_pct = $&phase_error"
let phase_error = (-q_second / 100n - 1) * 100
echo "phase_error_pct = $&phase_error"

meas tran vlogic find v(vdd) at=110u
meas tran tr0 find v(trim0) at=110u
meas tran tr1 find v(trim1) at=110u
meas tran tr2 find v(trim2) at=110u
meas tran tr3 find v(trim3) at=110u
meas tran tr4 find v(trim4) at=110u
meas tran tr5 find v(trim5) at=110u
let half = 0.5 * vlogic
let trim_code = (tr0 gt half) + 2 * (tr1 gt half) + 4 * (tr2 gt half) + 8 * (tr3 gt half) + 16 * (tr4 gt half) + 32 * (tr5 gt half)
echo "trim = $&trim_code"
meas tran x_max max v(xip.xloop.x)
.endc
.end

* Joitrim sink: power-up, calibration on 2.00 kohm, biphasic pulse into the electrode model
.include ip/joitrim_analog.spice
.include rtl/joitrim_ctrl_cosim.spice

* rails and reset; power selects the order for the review runs
* 0: both rails over 10 us, reset at 15 us
* 1: vdd first, reset with it, vddh ramped over 1 ms from 20 us
* 2: vdd first, reset with it, vddh ramped over 1 us at 20 us
* 3: vddh first over 1 us, vdd at 20 us and reset with it
.param power=0
.param vdd_delay={power==3 ? 20u : 0}
.param vdd_ramp=10u
.param vddh_delay={power==1 || power==2 ? 20u : 0}
.param vddh_ramp={power==1 ? 1m : (power==0 ? 10u : 1u)}
.param t_rst={power==3 ? 35u : 15u}
vh vddh 0 pwl(0 0 {vddh_delay} 0 {vddh_delay+vddh_ramp} {vddh})
vd vdd 0 pwl(0 0 {vdd_delay} 0 {vdd_delay+vdd_ramp} {vdd})

* schedule from the time both rails and reset are up
.param t_base={max(max(vdd_delay+vdd_ramp, vddh_delay+vddh_ramp), t_rst)}
.param t_fs0={t_base+85u} t_fs1={t_base+95u}
.param t_cal_off={t_base+98u}
.param t_p1_on={t_base+99u} t_p1={t_base+100u} t_p1_off={t_base+201u}
.param t_p2_on={t_base+202u} t_p2={t_base+203u} t_end={t_base+307u}
.param t_phase=100u t_edge=10n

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

* schedule times for the control section, which cannot read parameters
vt_fs0 sched_fs0 0 {t_fs0}
vt_fs1 sched_fs1 0 {t_fs1}
vt_p1 sched_p1 0 {t_p1}
vt_p1_off sched_p1_off 0 {t_p1_off}
vt_p2 sched_p2 0 {t_p2}
vt_p2_end sched_p2_end 0 {t_p2+t_phase+2u}
vt_end sched_end 0 {t_end}

.control
set num_threads=1
option method=gear reltol=1e-3 abstol=1e-10
let t_fs0 = @vt_fs0[dc]
let t_fs1 = @vt_fs1[dc]
let t_p1 = @vt_p1[dc]
let t_p1_off = @vt_p1_off[dc]
let t_p2 = @vt_p2[dc]
let t_p2_end = @vt_p2_end[dc]
let t_end = @vt_end[dc]

save v(vdd) v(rst_n) v(cal_done) i(vout) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(xip.xloop.x)
tran 5n $&t_end 0 20n

meas tran m_vdd find v(vdd) at=$&t_fs1
meas tran m_rst when v(rst_n)=0.5 rise=1
meas tran m_done when v(cal_done)=0.5 rise=1
meas tran m_fs avg i(vout) from=$&t_fs0 to=$&t_fs1
meas tran m_first integ i(vout) from=$&t_p1 to=$&t_p1_off
meas tran m_second integ i(vout) from=$&t_p2 to=$&t_p2_end
meas tran m_x max v(xip.xloop.x)
meas tran m_t0 find v(trim0) at=$&t_fs1
meas tran m_t1 find v(trim1) at=$&t_fs1
meas tran m_t2 find v(trim2) at=$&t_fs1
meas tran m_t3 find v(trim3) at=$&t_fs1
meas tran m_t4 find v(trim4) at=$&t_fs1
meas tran m_t5 find v(trim5) at=$&t_fs1

let cal_time = (m_done - m_rst) * 1e6
echo "cal_time_us = $&cal_time"
let fs_error = (-m_fs / 1m - 1) * 100
echo "fs_error_pct = $&fs_error"
let phase_error = (-m_first / 100n - 1) * 100
echo "phase_error_pct = $&phase_error"
let phase_error = (-m_second / 100n - 1) * 100
echo "phase_error_pct = $&phase_error"
let half = m_vdd / 2
let trim_code = (m_t0 gt half) + 2 * (m_t1 gt half) + 4 * (m_t2 gt half) + 8 * (m_t3 gt half) + 16 * (m_t4 gt half) + 32 * (m_t5 gt half)
echo "trim = $&trim_code"
echo "x_max_v = $&m_x"
.endc
.end

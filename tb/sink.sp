* Joitrim sink: power-up, calibration on 2.00 kohm, biphasic pulse into the electrode model
.include tb/sink_fixture.inc

* rails and reset; power selects the order for the review runs
* 0: both rails over 10 us, reset at 15 us
* 1: vdd first, reset with it, vddh ramped over 1 ms from 20 us
* 2: vdd first, reset with it, vddh ramped over 1 us at 20 us
* 3: vddh first over 1 us, vdd at 20 us and reset with it
* 4: vddh first over 10 us, vdd ramped over 1 ms from 20 us, reset released at vdd = 0.85 V;
*    the controller then waits 1 ms more for vdd, so the schedule starts 1.1 ms later
.param power=0
.param vdd_delay={power==3 || power==4 ? 20u : 0}
.param vdd_ramp={power==4 ? 1m : 10u}
.param vddh_delay={power==1 || power==2 ? 20u : 0}
.param vddh_ramp={power==1 ? 1m : (power==2 || power==3 ? 1u : 10u)}
.param t_rst={power==3 ? 35u : (power==4 ? vdd_delay + vdd_ramp * 0.85 / vdd : 15u)}
vh vddh 0 pwl(0 0 {vddh_delay} 0 {vddh_delay+vddh_ramp} {vddh})
vd vdd 0 pwl(0 0 {vdd_delay} 0 {vdd_delay+vdd_ramp} {vdd})

* A power-on reset follows vdd once it lets go.
brst rst_s 0 v = v(vdd) * min(max((time - {t_rst}) / 1n, 0), 1)

* calibration reference, 2.000 V below the rail
bref calref_s 0 v = max(v(vddh) - 2.000, 0)

* schedule from the time both rails and reset are up
.param t_late={power==4 ? 1.1m : 0}
.param t_base={max(max(vdd_delay+vdd_ramp, vddh_delay+vddh_ramp), t_rst) + t_late}
.param t_fs0={t_base+90u} t_fs1={t_base+100u}
.param t_cal_off={t_base+103u}
.param t_p1_on={t_base+104u} t_p1={t_base+105u} t_p1_off={t_base+206u}
.param t_p2_on={t_base+207u} t_p2={t_base+208u} t_end={t_base+312u}
.param t_phase=100u t_edge=10n

* direct mode
vhfcs hfcs_s 0 0

vcode code_s 0 pwl(0 {vdd} {t_cal_off-1u} {vdd} {t_cal_off-1u+1n} 0
+ {t_p1} 0 {t_p1+t_edge} {vdd} {t_p1+t_phase} {vdd} {t_p1+t_phase+t_edge} 0
+ {t_p2} 0 {t_p2+t_edge} {vdd} {t_p2+t_phase} {vdd} {t_p2+t_phase+t_edge} 0)
vs_cal s_cal 0 pwl(0 3.3 {t_cal_off} 3.3 {t_cal_off+t_edge} 0)
vs_p1 s_p1 0 pwl(0 0 {t_p1_on} 0 {t_p1_on+t_edge} 3.3 {t_p1_off} 3.3 {t_p1_off+t_edge} 0)
vs_p2 s_p2 0 pwl(0 0 {t_p2_on} 0 {t_p2_on+t_edge} 3.3)

* schedule times for the control section, which cannot read parameters
vt_fs0 sched_fs0 0 {t_fs0}
vt_fs1 sched_fs1 0 {t_fs1}
vt_rst sched_rst 0 {t_rst}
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
let t_rst = @vt_rst[dc]
let t_p1 = @vt_p1[dc]
let t_p1_off = @vt_p1_off[dc]
let t_p2 = @vt_p2[dc]
let t_p2_end = @vt_p2_end[dc]
let t_end = @vt_end[dc]

save v(vdd) v(cal_done) v(cal_fail) i(vout) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(xip.xloop.x)
save v(cmp) v(rst_n)
* A 100 ns step limit gave the same figures at the three corners at first, but with the
* controller's HFCS ports the ss_cold run then stopped with 'timestep too small' in the
* power-up, so the limit stays at 20 ns.
tran 5n $&t_end 0 20n

meas tran m_vdd find v(vdd) at=$&t_fs1
meas tran m_done when v(cal_done)=0.5 rise=1
meas tran m_fail max v(cal_fail)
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

let cal_time = (m_done - t_rst) * 1e6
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
let failed = m_fail gt half
echo "cal_fail = $&failed"
echo "x_max_v = $&m_x"
wrdata sink.txt i(vout) v(cal_done) v(cmp) v(rst_n) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end

* Joitrim HFCS pulse: power-up and calibration in direct mode, then two phases through el
.include tb/sink_fixture.inc

* both rails over 10 us, reset at 15 us, then the schedule
.param t_phase=1u t_edge=10n
.param t_base=15u
.param t_cal_off={t_base+52u}
.param t_p1_on={t_base+53u} t_p1={t_base+54u} t_p1_off={t_p1+t_phase+1u}
.param t_p2_on={t_p1_off+1u} t_p2={t_p2_on+1u} t_end={t_p2+t_phase+2u}
vh vddh 0 pwl(0 0 10u {vddh})
vd vdd 0 pwl(0 0 10u {vdd})
vrst rst_s 0 pwl(0 0 {t_base} 0 {t_base+1n} {vdd})
bref calref_s 0 v = max(v(vddh) - 2.000, 0)

* HFCS mode from the start, the matrix on el; the controller runs the stage's clock only
* with cal_done and a nonzero code
vhfcs hfcs_s 0 {vdd}
vmode m el 0

vcode code_s 0 pwl(0 0 {t_p1} 0 {t_p1+t_edge} {vdd} {t_p1+t_phase} {vdd} {t_p1+t_phase+t_edge} 0
+ {t_p2} 0 {t_p2+t_edge} {vdd} {t_p2+t_phase} {vdd} {t_p2+t_phase+t_edge} 0)
vs_cal s_cal 0 pwl(0 3.3 {t_cal_off} 3.3 {t_cal_off+t_edge} 0)
vs_p1 s_p1 0 pwl(0 0 {t_p1_on} 0 {t_p1_on+t_edge} 3.3 {t_p1_off} 3.3 {t_p1_off+t_edge} 0)
vs_p2 s_p2 0 pwl(0 0 {t_p2_on} 0 {t_p2_on+t_edge} 3.3)

* schedule times for the control section, which cannot read parameters
vt_rst sched_rst 0 {t_base}
vt_phase sched_phase 0 {t_phase}
vt_p1 sched_p1 0 {t_p1}
vt_p1_off sched_p1_off 0 {t_p1_off}
vt_p2 sched_p2 0 {t_p2}
vt_p2_end sched_p2_end 0 {t_p2+t_phase+1u}
vt_end sched_end 0 {t_end}

.control
set num_threads=1
* The sink bench's options. At reltol 1e-4 the calibration stopped with 'timestep too
* small' at a switch of the bench's matrix.
option method=gear reltol=1e-3 abstol=1e-10 chgtol=1e-16
let t_rst = @vt_rst[dc]
let t_phase = @vt_phase[dc]
let t_p1 = @vt_p1[dc]
let t_p1_off = @vt_p1_off[dc]
let t_p2 = @vt_p2[dc]
let t_p2_end = @vt_p2_end[dc]
let t_end = @vt_end[dc]

save v(cal_done) v(cal_fail) i(vmode) v(out) v(el) v(xip.xloop.x) v(hfcs_run)
tran 1n $&t_end 0 20n

meas tran m_done when v(cal_done)=0.5 rise=1
meas tran m_fail max v(cal_fail)
meas tran m_first integ i(vmode) from=$&t_p1 to=$&t_p1_off
meas tran m_second integ i(vmode) from=$&t_p2 to=$&t_p2_end
meas tran m_out_low min v(out) from=$&t_p1 to=$&t_p2_end
meas tran m_x max v(xip.xloop.x) from=$&t_p1 to=$&t_end

let cal_time = (m_done - t_rst) * 1e6
echo "cal_time_us = $&cal_time"
let failed = m_fail gt 0.5
echo "cal_fail = $&failed"
let first = -m_first * 1e9
let second = -m_second * 1e9
echo "first_nc = $&first"
echo "second_nc = $&second"
let error = (-m_first / (1m * t_phase) - 1) * 100
echo "phase_error_pct = $&error"
let error = (-m_second / (1m * t_phase) - 1) * 100
echo "phase_error_pct = $&error"
let difference = (first - second) / (first + second) * 200
echo "balance_pct = $&difference"
echo "out_low_v = $&m_out_low"
echo "x_max_v = $&m_x"
wrdata hfcs_pulse.txt i(vmode) v(out) v(el) v(hfcs_run)
.endc
.end

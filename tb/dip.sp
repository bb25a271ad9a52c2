* Joitrim supply dip: vddh sags to 1.5 V for 5 us in phase 1 and calref is withdrawn
.include tb/sink_fixture.inc

* both rails over 10 us, reset at 15 us, then the sink schedule
.param t_base=15u
.param t_cal_off={t_base+103u}
.param t_p1_on={t_base+104u} t_p1={t_base+105u} t_p1_off={t_base+206u}
.param t_p2_on={t_base+207u} t_p2={t_base+208u} t_end={t_base+312u}
.param t_phase=100u t_edge=10n

* the sag, 40 us into phase 1, with 0.5 us edges
.param t_sag={t_p1+40u} t_sag_end={t_sag+6u}
vh vddh 0 pwl(0 0 10u {vddh} {t_sag} {vddh} {t_sag+0.5u} 1.5 {t_sag+5.5u} 1.5 {t_sag_end} {vddh})
vd vdd 0 pwl(0 0 10u {vdd})
vrst rst_s 0 pwl(0 0 {t_base} 0 {t_base+1n} {vdd})

* calref falls to 0 V for good at the sag
vref_on calref_on 0 pwl(0 1 {t_sag} 1 {t_sag+0.5u} 0)
bref calref_s 0 v = max(v(vddh) - 2.000, 0) * v(calref_on)

* direct mode
vhfcs hfcs_s 0 0

vcode code_s 0 pwl(0 {vdd} {t_cal_off-1u} {vdd} {t_cal_off-1u+1n} 0
+ {t_p1} 0 {t_p1+t_edge} {vdd} {t_p1+t_phase} {vdd} {t_p1+t_phase+t_edge} 0
+ {t_p2} 0 {t_p2+t_edge} {vdd} {t_p2+t_phase} {vdd} {t_p2+t_phase+t_edge} 0)
vs_cal s_cal 0 pwl(0 3.3 {t_cal_off} 3.3 {t_cal_off+t_edge} 0)
vs_p1 s_p1 0 pwl(0 0 {t_p1_on} 0 {t_p1_on+t_edge} 3.3 {t_p1_off} 3.3 {t_p1_off+t_edge} 0)
vs_p2 s_p2 0 pwl(0 0 {t_p2_on} 0 {t_p2_on+t_edge} 3.3)

* schedule times for the control section, which cannot read parameters
vt_p1_on sched_p1_on 0 {t_p1_on}
vt_p1 sched_p1 0 {t_p1}
vt_sag sched_sag 0 {t_sag}
vt_p1_off sched_p1_off 0 {t_p1_off}
vt_p2 sched_p2 0 {t_p2}
vt_p2_end sched_p2_end 0 {t_p2+t_phase+2u}
vt_end sched_end 0 {t_end}

.control
set num_threads=1
* chgtol below its 1e-14 default: at the default the run stopped with 'timestep too small'
* in the comparator's last decision of the calibration.
option method=gear reltol=1e-3 abstol=1e-10 chgtol=1e-16
let t_p1_on = @vt_p1_on[dc]
let t_p1 = @vt_p1[dc]
let t_sag = @vt_sag[dc]
let t_p1_off = @vt_p1_off[dc]
let t_p2 = @vt_p2[dc]
let t_p2_end = @vt_p2_end[dc]
let t_end = @vt_end[dc]
let t_before0 = t_p1 + 10u
let t_before1 = t_sag - 2u
let t_trim_before = t_sag - 1u
let t_trim_after = t_end - 1u
let t_code_off = t_p1 + 100u - 10n
let bin_start = t_p1_on
let bin_stop = bin_start + 1u
let bin_worst = 0

save v(vdd) v(cal_done) i(vout) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
* The step limit stays at 20 ns, as in the sink bench, whose ss_cold run stopped with
* 'timestep too small' in the power-up at 100 ns once the controller had its HFCS ports.
tran 5n $&t_end 0 20n

* trim before the sag and at the end
meas tran m_vdd find v(vdd) at=$&t_trim_before
let half = m_vdd / 2
meas tran m_b0 find v(trim0) at=$&t_trim_before
meas tran m_b1 find v(trim1) at=$&t_trim_before
meas tran m_b2 find v(trim2) at=$&t_trim_before
meas tran m_b3 find v(trim3) at=$&t_trim_before
meas tran m_b4 find v(trim4) at=$&t_trim_before
meas tran m_b5 find v(trim5) at=$&t_trim_before
meas tran m_a0 find v(trim0) at=$&t_trim_after
meas tran m_a1 find v(trim1) at=$&t_trim_after
meas tran m_a2 find v(trim2) at=$&t_trim_after
meas tran m_a3 find v(trim3) at=$&t_trim_after
meas tran m_a4 find v(trim4) at=$&t_trim_after
meas tran m_a5 find v(trim5) at=$&t_trim_after
let trim_before = (m_b0 gt half) + 2 * (m_b1 gt half) + 4 * (m_b2 gt half) + 8 * (m_b3 gt half) + 16 * (m_b4 gt half) + 32 * (m_b5 gt half)
let trim_after = (m_a0 gt half) + 2 * (m_a1 gt half) + 4 * (m_a2 gt half) + 8 * (m_a3 gt half) + 16 * (m_a4 gt half) + 32 * (m_a5 gt half)
echo "trim = $&trim_before"
let trim_change = abs(trim_after - trim_before)
echo "trim_change = $&trim_change"

* highest 1 us average of the sunk current from phase 1 on
while bin_stop <= t_end
  meas tran m_bin avg i(vout) from=$&bin_start to=$&bin_stop
  if -m_bin > bin_worst
    let bin_worst = -m_bin
  end
  let bin_start = bin_start + 1u
  let bin_stop = bin_stop + 1u
end
let over = (bin_worst / 1m - 1) * 100
echo "over_pct = $&over"

* A park cuts phase 1: from a clock after cal_done falls until the code falls at the end of
* the phase the sink must stay off. The sink resumes at the held trim once the bias is back
* and code has been 0, which is after phase 1, so cal_done rises again before phase 2.
meas tran m_before avg i(vout) from=$&t_before0 to=$&t_before1
meas tran m_park when v(cal_done)=$&half td=$&t_p1 fall=1
let t_cut = m_park + 1u
let sunk_abs = abs(i(vout))
meas tran m_cut max sunk_abs from=$&t_cut to=$&t_code_off
let cut = 100 * m_cut / 1m
echo "cut_pct = $&cut"
meas tran m_resume when v(cal_done)=$&half rise=2
let resume_us = (m_resume - t_sag) * 1e6
echo "resume_us = $&resume_us"

* Current once ready again, over phase 2 after its first 2 us (the settling limit)
let t_ready = t_p2 + 2u
let t_p2_code_off = t_p2 + 100u - 10n
meas tran m_high max i(vout) from=$&t_ready to=$&t_p2_code_off
meas tran m_low min i(vout) from=$&t_ready to=$&t_p2_code_off
let ready_error = 100 * max(abs(m_high / m_before - 1), abs(m_low / m_before - 1))
echo "ready_error_pct = $&ready_error"

meas tran m_second integ i(vout) from=$&t_p2 to=$&t_p2_end
let phase2_error = (-m_second / 100n - 1) * 100
echo "phase2_error_pct = $&phase2_error"
.endc
.end

* Joitrim hfcs_clock: start, 2 us of running and stop, each output loaded as in the branch
.param t_on=100n t_off=2200n t_end=2400n

vd vdd 0 {vdd}
vh vddh 0 {vddh}
vhl vddh_load 0 {vddh}

* en from the controller through 1 kohm, 0.5 ns edges
ven en_s 0 pwl(0 0 {t_on} 0 {t_on+0.5n} {vdd} {t_off} {vdd} {t_off+0.5n} 0)
ren en_s en 1k

xdut en con_a rst_a con_b rst_b vdd vddh 0 hfcs_clock

* each output drives one branch's input inverter and its wire, on a rail of their own
xlcap con_ab con_a vddh_load vddh_load sg13_hv_pmos w=4u l=0.4u
xlcan con_ab con_a 0 0 sg13_hv_nmos w=2u l=0.45u
xlcbp con_bb con_b vddh_load vddh_load sg13_hv_pmos w=4u l=0.4u
xlcbn con_bb con_b 0 0 sg13_hv_nmos w=2u l=0.45u
xlrap rst_ab rst_a vddh_load vddh_load sg13_hv_pmos w=4u l=0.4u
xlran rst_ab rst_a 0 0 sg13_hv_nmos w=2u l=0.45u
xlrbp rst_bb rst_b vddh_load vddh_load sg13_hv_pmos w=4u l=0.4u
xlrbn rst_bb rst_b 0 0 sg13_hv_nmos w=2u l=0.45u
xwca con_a 0 cparasitic c=10f
xwcb con_b 0 cparasitic c=10f
xwra rst_a 0 cparasitic c=10f
xwrb rst_b 0 cparasitic c=10f

* schedule for the control section, which cannot read parameters
vt_on sched_on 0 {t_on}
vt_off sched_off 0 {t_off}
vt_end sched_end 0 {t_end}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(en) v(con_a) v(con_b) v(rst_a) v(rst_b) i(vd) i(vh) v(vdd) v(vddh) v(sched_on) v(sched_off) v(sched_end)
tran 10p 2400n 0 100p

let t_on = v(sched_on)[0]
let t_off = v(sched_off)[0]
let t_end = v(sched_end)[0]
let half = mean(v(vddh)) / 2
let logic_half = mean(v(vdd)) / 2
set half = $&half logic_half = $&logic_half

* start and stop
meas tran start_delay trig v(en) val=$logic_half rise=1 targ v(con_a) val=$half rise=1
let t_enf = t_off + 0.25e-9
set t_enf = $&t_enf
meas tran stop_ca find v(con_a) at=$t_enf
meas tran stop_cb find v(con_b) at=$t_enf
meas tran stop_ra find v(rst_a) at=$t_enf
meas tran stop_rb find v(rst_b) at=$t_enf
let stop_last = 0
if stop_ca > half
  meas tran fall_ca when v(con_a)=$half fall=1 td=$t_enf
  let stop_last = max(stop_last, fall_ca - t_enf)
end
if stop_cb > half
  meas tran fall_cb when v(con_b)=$half fall=1 td=$t_enf
  let stop_last = max(stop_last, fall_cb - t_enf)
end
if stop_ra > half
  meas tran fall_ra when v(rst_a)=$half fall=1 td=$t_enf
  let stop_last = max(stop_last, fall_ra - t_enf)
end
if stop_rb > half
  meas tran fall_rb when v(rst_b)=$half fall=1 td=$t_enf
  let stop_last = max(stop_last, fall_rb - t_enf)
end

* nothing moves while stopped
let t_quiet = t_off + 10e-9
set t_quiet = $&t_quiet t_on = $&t_on
meas tran idle_ca max v(con_a) from=0 to=$t_on
meas tran idle_cb max v(con_b) from=0 to=$t_on
meas tran idle_ra max v(rst_a) from=0 to=$t_on
meas tran idle_rb max v(rst_b) from=0 to=$t_on
meas tran quiet_ca max v(con_a) from=$t_quiet to=2400n
meas tran quiet_cb max v(con_b) from=$t_quiet to=2400n
meas tran quiet_ra max v(rst_a) from=$t_quiet to=2400n
meas tran quiet_rb max v(rst_b) from=$t_quiet to=2400n
compose idle_values values idle_ca idle_cb idle_ra idle_rb quiet_ca quiet_cb quiet_ra quiet_rb
let stopped_max = vecmax(idle_values)

* every period after the first 200 ns of running
* Each period starts at a con_a rise (the B to A change-over) and holds one A to B change-over.
let t_first = t_on + 200e-9
set t_td = $&t_first
meas tran t0 when v(con_a)=$half rise=1 td=$t_td
let t_start = t0
let periods = 0
let half_a_sum = 0
let half_b_sum = 0
let overlap_min = 1
let overlap_max = 0
let gap_a_before = 1
let gap_a_after = 1
let gap_b_before = 1
let gap_b_after = 1
let t_last = t_off - 60e-9
while t0 < t_last
  let t_back = t0 - 10e-9
  let t_fwd = t0 + 5e-9
  set t_back = $&t_back t_fwd = $&t_fwd
  meas tran raf when v(rst_a)=$half fall=1 td=$t_back
  meas tran cbf when v(con_b)=$half fall=1 td=$t_back
  meas tran rbr when v(rst_b)=$half rise=1 td=$t_back
  meas tran t1 when v(con_b)=$half rise=1 td=$t_fwd
  let t1_back = t1 - 10e-9
  let t1_fwd = t1 + 5e-9
  set t1_back = $&t1_back t1_fwd = $&t1_fwd
  meas tran rbf when v(rst_b)=$half fall=1 td=$t1_back
  meas tran caf when v(con_a)=$half fall=1 td=$t1_back
  meas tran rar when v(rst_a)=$half rise=1 td=$t1_back
  meas tran t2 when v(con_a)=$half rise=1 td=$t1_fwd

  let half_a_sum = half_a_sum + t1 - t0
  let half_b_sum = half_b_sum + t2 - t1
  let overlap_ba = cbf - t0
  let overlap_ab = caf - t1
  compose low values overlap_min overlap_ba overlap_ab
  compose high values overlap_max overlap_ba overlap_ab
  let overlap_min = vecmin(low)
  let overlap_max = vecmax(high)
  let gap = t0 - raf
  compose low values gap_a_before gap
  let gap_a_before = vecmin(low)
  let gap = rar - caf
  compose low values gap_a_after gap
  let gap_a_after = vecmin(low)
  let gap = t1 - rbf
  compose low values gap_b_before gap
  let gap_b_before = vecmin(low)
  let gap = rbr - cbf
  compose low values gap_b_after gap
  let gap_b_after = vecmin(low)
  let periods = periods + 1
  let t0 = t2
end
let t_stop = t0

* supplies over whole periods while running, and after the stop
set t_start = $&t_start t_stop = $&t_stop
meas tran ivdd_run avg i(vd) from=$t_start to=$t_stop
meas tran ivddh_run avg i(vh) from=$t_start to=$t_stop
meas tran ivdd_stop avg i(vd) from=2300n to=2400n
meas tran ivddh_stop avg i(vh) from=2300n to=2400n

let th_ns = (t_stop - t_start) / periods / 2 * 1e9
let half_diff_ns = (half_a_sum - half_b_sum) / periods * 1e9
let overlap_min_ns = overlap_min * 1e9
let overlap_max_ns = overlap_max * 1e9
let gap_a_before_ns = gap_a_before * 1e9
let gap_a_after_ns = gap_a_after * 1e9
let gap_b_before_ns = gap_b_before * 1e9
let gap_b_after_ns = gap_b_after * 1e9
let start_ns = start_delay * 1e9
let stop_ns = stop_last * 1e9
let vdd_run_ua = -ivdd_run * 1e6
let vddh_run_ua = -ivddh_run * 1e6
let vdd_stop_na = -ivdd_stop * 1e9
let vddh_stop_na = -ivddh_stop * 1e9
echo "periods = $&periods"
echo "th_ns = $&th_ns"
echo "half_diff_ns = $&half_diff_ns"
echo "overlap_min_ns = $&overlap_min_ns"
echo "overlap_max_ns = $&overlap_max_ns"
echo "gap_a_before_ns = $&gap_a_before_ns"
echo "gap_a_after_ns = $&gap_a_after_ns"
echo "gap_b_before_ns = $&gap_b_before_ns"
echo "gap_b_after_ns = $&gap_b_after_ns"
echo "start_ns = $&start_ns"
echo "stop_ns = $&stop_ns"
echo "stopped_max_v = $&stopped_max"
echo "vdd_run_ua = $&vdd_run_ua"
echo "vddh_run_ua = $&vddh_run_ua"
echo "vdd_stop_na = $&vdd_stop_na"
echo "vddh_stop_na = $&vddh_stop_na"
.endc
.end

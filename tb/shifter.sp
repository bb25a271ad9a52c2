* Joitrim level_up: output low while vddh ramps with vdd absent, then toggled once vdd is up
.param ramp_us=1
.param t_vdd={ramp_us*1u + 20u}
.param t_in={t_vdd + 20u}
.param t_end={t_in + 3u}

* vddh first, vdd 20 us after its ramp
vh vddh 0 pwl(0 0 {ramp_us*1u} {vddh})
vd vdd 0 pwl(0 0 {t_vdd} 0 {t_vdd+10u} {vdd})

* input held low as an unpowered controller leaves it, then 1 MHz through 1 kohm
vin in_s 0 pulse(0 {vdd} {t_in} 1n 1n 0.499u 1u)
rin in_s in 1k
cin in 0 5f

xup in clk clkb vdd vddh 0 level_up

* the comparator as in the circuit: sense on the calibration resistor, calref from the bench
rcal vddh sense 2.00k
bref calref_s 0 v = max(v(vddh) - 2.000, 0)
rref calref_s calref 100
xcmp sense calref clk clkb cmp vddh 0 cal_comp
xdown cmp cmp_lv vdd 0 level_down
xloadp cmp_lvb cmp_lv vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xloadn cmp_lvb cmp_lv 0 0 sg13_lv_nmos w=0.3u l=0.13u
cload cmp_lv 0 5f

* wire loads as in the analog top
xcw1 sense 0 cparasitic c=50f
xcw2 calref 0 cparasitic c=50f
xcw3 clk 0 cparasitic c=20f
xcw4 clkb 0 cparasitic c=20f
xcw5 cmp 0 cparasitic c=10f

* schedule for the control section, which cannot read parameters
vt_vdd sched_vdd 0 {t_vdd}
vt_in sched_in 0 {t_in}
vt_end sched_end 0 {t_end}
vt_ramp sched_ramp 0 {ramp_us*1u}

.control
set num_threads=1
option method=gear reltol=1e-4
op
let t_vdd = v(sched_vdd)
let t_end = v(sched_end)
let t_late = v(sched_in) + 1u
let step_max = v(sched_ramp) / 200
let half = @vh[pwl][3] / 2
let logic_half = @vd[pwl][5] / 2
set t_vdd = $&t_vdd t_end = $&t_end t_late = $&t_late step_max = $&step_max
set half = $&half logic_half = $&logic_half

save v(in) v(clk) v(clkb)
tran 1n $t_end 0 $step_max
meas tran absent_max_v max v(clk) from=0 to=$t_vdd

* second input cycle, every edge of both outputs
meas tran clk_rise trig v(in) val=$logic_half rise=1 td=$t_late targ v(clk) val=$half rise=1 td=$t_late
meas tran clk_fall trig v(in) val=$logic_half fall=1 td=$t_late targ v(clk) val=$half fall=1 td=$t_late
meas tran clkb_fall trig v(in) val=$logic_half rise=1 td=$t_late targ v(clkb) val=$half fall=1 td=$t_late
meas tran clkb_rise trig v(in) val=$logic_half fall=1 td=$t_late targ v(clkb) val=$half rise=1 td=$t_late
compose edges values $&clk_rise $&clk_fall $&clkb_fall $&clkb_rise
let toggle = vecmax(edges) * 1e9
echo "toggle_ns = $&toggle"
.endc
.end

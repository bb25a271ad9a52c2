* HFCS output stage: guard and two branches at 1 mA into the electrode model
.include ip/hfcs_switches.spice

* precharge is the electrode capacitor's voltage at the start: 1.0 at the end of a phase, 0 at
* the start of phase 1 and -1.0 at the start of phase 2. rest = 1 holds every control low, turns
* the sink off, starts from el at vddh and reverses the electrode by stepping its return up
* 1.0 V at 2 us. The rest run lasts 50 ms, so the floating plates settle on their leakage.
.param precharge=1.0 rest=0
.param th=25n overlap=1.5n gap=2n edge=0.5n t0=5n
.param halves=200
.param t_end={rest ? 50m : t0 + halves * th}
.param high={rest ? 0 : vddh}
.param period={rest ? 1 : 2 * th}

vh vddh 0 {vddh}
vmode mode 0 {rest}
vhalf half 0 {th * 1e9}
vstate state 0 {precharge}

* Clock block outputs through 1 kohm, with its 10 fF route
vcon_a con_a_s 0 pulse(0 {high} {t0 - edge / 2} {edge} {edge} {th + overlap - edge} {period})
vcon_b con_b_s 0 pulse(0 {high} {t0 + th - edge / 2} {edge} {edge} {th + overlap - edge} {period})
vrst_a rst_a_s 0 pulse(0 {high} {t0 + th + overlap + gap - edge / 2} {edge} {edge} {th - overlap - 2 * gap - edge} {period})
vrst_b rst_b_s 0 pulse(0 {high} {t0 + 2 * th + overlap + gap - edge / 2} {edge} {edge} {th - overlap - 2 * gap - edge} {period})
rcon_a con_a_s con_a 1k
rcon_b con_b_s con_b 1k
rrst_a rst_a_s rst_a 1k
rrst_b rst_b_s rst_b 1k
ccon_a con_a 0 10f
ccon_b con_b 0 10f
crst_a rst_a 0 10f
crst_b rst_b 0 10f

* Electrode: 1 kohm + 100 nF returned to vddh
vret ret 0 pwl(0 {vddh} 2u {vddh} 3u {rest ? vddh + 1.0 : vddh})
cel ret e 100n
rel e el_s 1k
vel el_s el 0
.ic v(e)={rest ? vddh : vddh - precharge}

* Sink: 1 mA once branch A conducts, the cascode's 0.4 pF, and out's DC path through the
* sink: its output resistance at full scale (27.7 Mohm, the output_resistance row's worst),
* or parked at rest its idle leakage (3.17 nA at 2.0 V, the idle_current row's worst)
vout out sink 0
isink sink 0 pwl(0 0 {t0 + 1n} 0 {t0 + 3n} {rest ? 0 : 1m})
csink sink 0 0.4p
rsink sink 0 {rest ? 630meg : 27.7meg}

xdut el out con_a rst_a con_b rst_b vddh 0 hfcs_switches

.tran 10p {t_end} 0 {rest ? 20u : 0.1n}

.control
save v(el) v(out) v(mode) v(half) v(state) i(vel) i(vout) i(vh) v(xdut.g) v(vddh)
+ v(xdut.xa.plate_top) v(xdut.xa.plate_bottom) v(xdut.xa.gate_top) v(xdut.xa.gate_bottom) v(xdut.xa.gate_reset)
+ v(xdut.xb.plate_top) v(xdut.xb.plate_bottom) v(xdut.xb.gate_top) v(xdut.xb.gate_bottom) v(xdut.xb.gate_reset)
+ v(con_a) v(rst_a) v(xdut.xa.drive_top) v(xdut.xa.drive_reset)
run
let rest = v(mode)[0]
let vddh = v(vddh)[0]
let th = 1e-9 * v(half)[0]
let t0 = 5n
let t_stop = t0 + 200 * th
let t_last20 = t_stop - 20 * th
let t_last100 = t_stop - 100 * th
let q_from = t_stop - 100.5 * th
let q_to = t_stop - 0.5 * th

* device voltages
let g = v(xdut.g)
let guard_gs = v(vddh) - g
let guard_gd = v(vddh) - v(el)
let guard_ds = v(el) - g
let a_top_gs = v(xdut.xa.gate_top) - v(xdut.xa.plate_top)
let a_top_gd = v(xdut.xa.gate_top) - g
let a_top_ds = g - v(xdut.xa.plate_top)
let a_bottom_gs = v(xdut.xa.gate_bottom) - v(out)
let a_bottom_gd = v(xdut.xa.gate_bottom) - v(xdut.xa.plate_bottom)
let a_bottom_ds = v(xdut.xa.plate_bottom) - v(out)
let a_reset_gs = v(xdut.xa.gate_reset) - v(xdut.xa.plate_bottom)
let a_reset_gd = v(xdut.xa.gate_reset) - v(xdut.xa.plate_top)
let a_cap = v(xdut.xa.plate_top) - v(xdut.xa.plate_bottom)
let b_top_gs = v(xdut.xb.gate_top) - v(xdut.xb.plate_top)
let b_top_gd = v(xdut.xb.gate_top) - g
let b_top_ds = g - v(xdut.xb.plate_top)
let b_bottom_gs = v(xdut.xb.gate_bottom) - v(out)
let b_bottom_gd = v(xdut.xb.gate_bottom) - v(xdut.xb.plate_bottom)
let b_bottom_ds = v(xdut.xb.plate_bottom) - v(out)
let b_reset_gs = v(xdut.xb.gate_reset) - v(xdut.xb.plate_bottom)
let b_reset_gd = v(xdut.xb.gate_reset) - v(xdut.xb.plate_top)
let b_cap = v(xdut.xb.plate_top) - v(xdut.xb.plate_bottom)

* highest magnitude over the whole run, gate-source and gate-drain for every device
foreach name guard_gs guard_gd a_top_gs a_top_gd a_bottom_gs a_bottom_gd a_reset_gs a_reset_gd b_top_gs b_top_gd b_bottom_gs b_bottom_gd b_reset_gs b_reset_gd
  let worst = vecmax(abs({$name}))
  echo "{$name}_max_v = $&worst"
end

if rest > 0.5
  * terminals at rest with the electrode reversed
  foreach name guard_ds a_top_ds a_bottom_ds a_cap b_top_ds b_bottom_ds b_cap
    meas tran worst_hi max {$name} from=3u to=50m
    meas tran worst_lo min {$name} from=3u to=50m
    let worst = max(abs(worst_hi), abs(worst_lo))
    echo "rest_{$name}_max_v = $&worst"
  end
  meas tran el_high max v(el) from=3u to=50m
  meas tran g_high max v(xdut.g) from=3u to=50m
  echo "rest_el_v = $&el_high"
  echo "rest_g_v = $&g_high"

  * currents once settled: el's own, and what the reversal adds to the vddh and vss currents
  meas tran el_before find i(vel) at=1.9u
  meas tran el_after avg i(vel) from=40m to=50m
  meas tran vddh_before find i(vh) at=1.9u
  meas tran vddh_after avg i(vh) from=40m to=50m
  meas tran out_after avg i(vout) from=40m to=50m
  let el_na = 1e9 * el_after
  let el_step_na = 1e9 * (el_after - el_before)
  let vddh_na = 1e9 * (vddh_after - vddh_before)
  let out_na = 1e9 * out_after
  let vss_na = el_step_na - vddh_na - out_na
  echo "rest_el_current_na = $&el_na"
  echo "rest_el_to_vddh_na = $&vddh_na"
  echo "rest_el_to_vss_na = $&vss_na"
else
  let precharge = v(state)[0]
  echo "precharge_v = $&precharge"

  * lowest out and the drops at that instant, last 20 half-periods
  meas tran out_min min v(out) from=$&t_last20 to=$&t_stop
  meas tran t_min min_at v(out) from=$&t_last20 to=$&t_stop
  let guard_drop = v(el) - g
  meas tran el_at find v(el) at=$&t_min
  meas tran guard_at find guard_drop at=$&t_min
  meas tran a_top_at find a_top_ds at=$&t_min
  meas tran a_cap_at find a_cap at=$&t_min
  meas tran a_bottom_at find a_bottom_ds at=$&t_min
  meas tran b_top_at find b_top_ds at=$&t_min
  meas tran b_cap_at find b_cap at=$&t_min
  meas tran b_bottom_at find b_bottom_ds at=$&t_min
  let stage_drop_mv = 1e3 * (el_at - out_min)
  echo "out_min_v = $&out_min"
  echo "el_at_out_min_v = $&el_at"
  echo "stage_drop_mv = $&stage_drop_mv"
  let budget_guard = 1e3 * guard_at
  let budget_switches = 1e3 * (a_top_at + a_bottom_at)
  let budget_cap = 1e3 * a_cap_at
  if b_cap_at > a_cap_at
    let budget_switches = 1e3 * (b_top_at + b_bottom_at)
    let budget_cap = 1e3 * b_cap_at
  end
  echo "budget_guard_mv = $&budget_guard"
  echo "budget_switches_mv = $&budget_switches"
  echo "budget_cap_mv = $&budget_cap"

  * drop at 1 mA through each switch, just before the other branch takes over
  let t_a = t_stop - 2 * th
  let a_late = t_a + th - 0.5n
  let b_late = t_a + 2 * th - 0.5n
  let a_end = t_a + th
  let b_start = t_a + th
  meas tran guard_worst max guard_drop from=$&t_last20 to=$&t_stop
  meas tran top_a_late find a_top_ds at=$&a_late
  meas tran bottom_a_late find a_bottom_ds at=$&a_late
  meas tran top_b_late find b_top_ds at=$&b_late
  meas tran bottom_b_late find b_bottom_ds at=$&b_late
  meas tran ramp_worst max a_cap from=$&t_a to=$&a_end
  let guard_mv = 1e3 * guard_worst
  let top_mv = 1e3 * max(top_a_late, top_b_late)
  let bottom_mv = 1e3 * max(bottom_a_late, bottom_b_late)
  let ramp_mv = 1e3 * ramp_worst
  echo "guard_drop_mv = $&guard_mv"
  echo "top_drop_mv = $&top_mv"
  echo "bottom_drop_mv = $&bottom_mv"
  echo "ramp_mv = $&ramp_mv"

  * what the reset leaves on each capacitor when its conduction starts
  meas tran a_left find a_cap at=$&t_a
  meas tran b_left find b_cap at=$&b_start
  let left_mv = 1e3 * max(abs(a_left), abs(b_left))
  echo "reset_left_mv = $&left_mv"

  * charge through el over charge through out, last 100 half-periods
  meas tran q_el integ i(vel) from=$&q_from to=$&q_to
  meas tran q_out integ i(vout) from=$&q_from to=$&q_to
  let charge_ratio = q_el / q_out
  let charge_error_ppm = 1e6 * (charge_ratio - 1)
  echo "charge_ratio = $&charge_ratio"
  echo "charge_error_ppm = $&charge_error_ppm"

  * driver supply, last 100 half-periods
  meas tran i_vddh avg i(vh) from=$&t_last100 to=$&t_stop
  let vddh_ua = -1e6 * i_vddh
  echo "driver_supply_ua = $&vddh_ua"

  * delay through each driver chain, input midpoint to driver midpoint, last period
  let mid = vddh / 2
  let t_from = t_stop - 2 * th - 1n
  meas tran con_rise when v(con_a)=$&mid rise=1 from=$&t_from
  meas tran drive_rise when v(xdut.xa.drive_top)=$&mid rise=1 from=$&t_from
  meas tran con_fall when v(con_a)=$&mid fall=1 from=$&t_from
  meas tran drive_fall when v(xdut.xa.drive_top)=$&mid fall=1 from=$&t_from
  meas tran rst_rise when v(rst_a)=$&mid rise=1 from=$&t_from
  meas tran reset_rise when v(xdut.xa.drive_reset)=$&mid rise=1 from=$&t_from
  meas tran rst_fall when v(rst_a)=$&mid fall=1 from=$&t_from
  meas tran reset_fall when v(xdut.xa.drive_reset)=$&mid fall=1 from=$&t_from
  let con_delay_ps = 1e12 * ((drive_rise - con_rise) + (drive_fall - con_fall)) / 2
  let rst_delay_ps = 1e12 * ((reset_rise - rst_rise) + (reset_fall - rst_fall)) / 2
  echo "con_delay_ps = $&con_delay_ps"
  echo "rst_delay_ps = $&rst_delay_ps"
end
.endc
.end

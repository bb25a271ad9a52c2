* Joitrim HFCS stage: the calibrated sink at full scale through el, four electrode states
.include tb/dc_fixture.inc

* Electrode on el with its own return, so the IP's supply current is read alone. The
* series source stands for the charge the 100 nF holds at the state under test, and the
* 10 Mohm across the capacitor lets the operating point start it at 0 V.
velret elret 0 {vddh}
rel elret ec 1k
vstate ec eplate 0
cel eplate ep 100n
rel_leak eplate ep 10meg
vel ep elpin 0

.control
let vdd_level = 0
let t_on = 20n
let t_settle = 2u
let periods = 60
let half = 0
let out_min = 10
let ratio_min = 10
let ratio_max = -10
let index = 0
let q_el = 0
let out_mean = 0
let supply_hfcs = 0
let i_direct = 0
let supply_direct = 0
let ratio = 0
let extra = 0
let extra_max = 0
compose states values 0 0.5 1.0 -1.0 -0.5
compose means values 0 0 0 0 0
compose starts values 0 0 0 0 0
compose spans values 0 0 0 0 0
.include tb/trim_search.inc

let vdd_level = v(vdd)
let half = v(vddh) / 2
alter rrest = 1e12
alter rforce = 1e12
save i(vel) v(out) i(vh) i(vd) v(xip.con_a)

* States: phase 1 from its start (electrode at 0 V) through its middle to its end (1.0 V),
* then phase 2 from its start, where the reversed electrode puts el at vddh, to its middle.
* Phase 2 ends where phase 1 starts.
while index < length(states)
  let vc = states[index]
  alter vstate dc = $&vc
  alter rforce = 1e12
  alter @vcode[pulse] = [ 0 63 $&t_on 1n 1n 1 2 ]
  alter @vhfcs[pulse] = [ 0 $&vdd_level $&t_on 1n 1n 1 2 ]
  tran 0.2n 6.5u 0 1n

  * a whole number of periods after the loop has settled
  meas tran m_first when v(xip.con_a)=$&half rise=1 from=$&t_settle
  meas tran m_last when v(xip.con_a)=$&half rise=$&periods from=$&t_settle
  meas tran m_q integ i(vel) from=$&m_first to=$&m_last
  meas tran m_start integ i(vel) from=$&t_on to=$&m_first
  meas tran m_out avg v(out) from=$&m_first to=$&m_last
  meas tran m_low min v(out) from=$&m_first to=$&m_last
  meas tran m_vh avg i(vh) from=$&m_first to=$&m_last
  meas tran m_vd avg i(vd) from=$&m_first to=$&m_last
  let q_el = -m_q / (m_last - m_first)
  let means[index] = q_el
  let starts[index] = -m_start
  let spans[index] = m_first - t_on
  let out_mean = m_out
  let supply_hfcs = -m_vh - m_vd

  * direct mode at the same trim, with out held at the stage's mean level
  alter @vcode[pulse] = [ 63 63 0 1n 1n 1 2 ]
  alter @vhfcs[pulse] = [ 0 0 0 1n 1n 1 2 ]
  alter vforce dc = $&out_mean
  alter rforce = 1m
  op
  let i_direct = -i(vforce)
  let supply_direct = -i(vh) - i(vd)

  let ratio = (q_el / i_direct - 1) * 100
  let extra = (supply_hfcs - supply_direct) * 1e6
  echo "state_vc = $&vc"
  echo "charge_ratio_pct = $&ratio"
  echo "extra_supply_ua = $&extra"
  echo "out_low_v = $&m_low"
  if m_low < out_min
    let out_min = m_low
  end
  if ratio < ratio_min
    let ratio_min = ratio
  end
  if ratio > ratio_max
    let ratio_max = ratio
  end
  if extra > extra_max
    let extra_max = extra
  end
  let index = index + 1
end

let spread = ratio_max - ratio_min
echo "ratio_spread_pct = $&spread"

* Each 100 us phase: the simulated start, then the rest at the mean current along the
* electrode's ramp (Simpson's rule over its start, middle and end states). This is a model
* built from the runs above, not one simulation of the whole phase.
let q1 = starts[0] + (100u - spans[0]) * (means[0] + 4 * means[1] + means[2]) / 6
let q2 = starts[3] + (100u - spans[3]) * (means[3] + 4 * means[4] + means[0]) / 6
let error = (q1 / 100n - 1) * 100
echo "phase_error_pct = $&error"
let error = (q2 / 100n - 1) * 100
echo "phase_error_pct = $&error"
let difference = (q1 - q2) / (q1 + q2) * 200
echo "phase_difference_pct = $&difference"
echo "out_min_v = $&out_min"
echo "extra_max_ua = $&extra_max"
.endc
.end

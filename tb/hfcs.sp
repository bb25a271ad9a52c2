* Joitrim HFCS stage: the calibrated sink at full scale through el, one electrode state a run
.include tb/dc_fixture.inc

* Electrode on el with its own return, so the IP's supply current is read alone. The
* series source stands for the charge that the 100 nF holds at the state under test (1.0 V
* at the end of phase 1, -1.0 V at the start of phase 2, where the reversed electrode puts
* el at vddh), and the 10 Mohm across the capacitor lets the operating point start it at 0 V.
.param vc=1.0
velret elret 0 {vddh}
rel elret ec 1k
vstate ec eplate {vc}
cel eplate ep 100n
rel_leak eplate ep 10meg
vel ep elpin 0

.control
let vdd_level = 0
let half = 0
let t_on = 20n
let t_settle = 0.6u
let periods = 8
let q_el = 0
let supply_hfcs = 0
let i_direct = 0
let supply_direct = 0
.include tb/trim_search.inc

let vdd_level = v(vdd)
let half = v(vddh) / 2
alter rrest = 1e12
alter rforce = 1e12
* The operating points take each source's dc value, so code is 0 there as at t = 0.
alter vcode dc = 0
alter @vcode[pulse] = [ 0 63 $&t_on 1n 1n 1 2 ]
alter @vhfcs[pulse] = [ 0 $&vdd_level $&t_on 1n 1n 1 2 ]
save i(vel) v(out) i(vh) i(vd) v(xip.con_a)

* reltol stays at the search's 1e-4: at 1e-3 the run stopped with 'timestep too small' at a
* change-over, and so did trapezoidal integration at 1e-4 after about 0.65 us.
tran 0.2n 1.1u 0 1n

* a whole number of periods after the loop has settled
meas tran m_first when v(xip.con_a)=$&half rise=1 from=$&t_settle
meas tran m_last when v(xip.con_a)=$&half rise=$&periods from=$&t_settle
meas tran m_q integ i(vel) from=$&m_first to=$&m_last
meas tran m_out avg v(out) from=$&m_first to=$&m_last
meas tran m_low min v(out) from=$&m_first to=$&m_last
meas tran m_vh avg i(vh) from=$&m_first to=$&m_last
meas tran m_vd avg i(vd) from=$&m_first to=$&m_last
let q_el = -m_q / (m_last - m_first)
let supply_hfcs = -m_vh - m_vd

* direct mode at the same trim, with out held at the stage's mean level
alter vcode dc = 63
alter @vcode[pulse] = [ 63 63 0 1n 1n 1 2 ]
alter @vhfcs[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter vforce dc = $&m_out
alter rforce = 1m
op
let i_direct = -i(vforce)
let supply_direct = -i(vh) - i(vd)

let ratio = (q_el / i_direct - 1) * 100
let extra = (supply_hfcs - supply_direct) * 1e6
echo "charge_ratio_pct = $&ratio"
echo "extra_supply_ua = $&extra"
echo "out_min_v = $&m_low"

* A 100 us phase at this state: the direct-mode current at the trim times the phase length
* times the stage's ratio. This is a model built from the run, not a simulation of the phase.
let error = (i_direct * (1 + ratio / 100) * 100u / 100n - 1) * 100
echo "phase_error_pct = $&error"
.endc
.end

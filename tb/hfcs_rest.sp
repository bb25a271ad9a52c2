* Joitrim HFCS stage at rest with a reversed electrode on el at vddh + 1.0 V
.include tb/dc_fixture.inc

* electrode charged so that el starts at vddh + 1.0 V
rel ep ec 1k
cel ec vddh 100n
.ic v(ec)={vddh+1.0}
vel ep elpin 0

.control
set num_threads=1
option method=gear reltol=1e-4
alter rrest = 1e12
alter rcal = 1e12
alter rforce = 1e12
alter vtrim dc = 32
alter vcode dc = 0
save i(vel) v(elpin) v(xip.xstage.g)
+ v(xip.xstage.xa.gate_top) v(xip.xstage.xa.plate_top) v(xip.xstage.xa.gate_reset)
+ v(xip.xstage.xa.plate_bottom) v(xip.xstage.xa.gate_bottom) v(out)
+ v(xip.xstage.xb.gate_top) v(xip.xstage.xb.plate_top) v(xip.xstage.xb.gate_reset)
+ v(xip.xstage.xb.plate_bottom) v(xip.xstage.xb.gate_bottom) v(vddh)
tran 1n 20u 0 50n

* the guard and each switch: drain-source, gate-source and gate-drain
let v_guard = vecmax(abs(v(elpin) - v(xip.xstage.g)))
let v_guard_gd = vecmax(abs(v(elpin) - v(vddh)))
let v_guard_gs = vecmax(abs(v(vddh) - v(xip.xstage.g)))
let v_top_ds = vecmax(abs(v(xip.xstage.g) - v(xip.xstage.xa.plate_top)))
let v_top_gs = vecmax(abs(v(xip.xstage.xa.gate_top) - v(xip.xstage.xa.plate_top)))
let v_top_gd = vecmax(abs(v(xip.xstage.xa.gate_top) - v(xip.xstage.g)))
let v_reset_ds = vecmax(abs(v(xip.xstage.xa.plate_top) - v(xip.xstage.xa.plate_bottom)))
let v_reset_gs = vecmax(abs(v(xip.xstage.xa.gate_reset) - v(xip.xstage.xa.plate_bottom)))
let v_reset_gd = vecmax(abs(v(xip.xstage.xa.gate_reset) - v(xip.xstage.xa.plate_top)))
let v_bottom_ds = vecmax(abs(v(xip.xstage.xa.plate_bottom) - v(out)))
let v_bottom_gs = vecmax(abs(v(xip.xstage.xa.gate_bottom) - v(out)))
let v_bottom_gd = vecmax(abs(v(xip.xstage.xa.gate_bottom) - v(xip.xstage.xa.plate_bottom)))
let w_top_ds = vecmax(abs(v(xip.xstage.g) - v(xip.xstage.xb.plate_top)))
let w_top_gs = vecmax(abs(v(xip.xstage.xb.gate_top) - v(xip.xstage.xb.plate_top)))
let w_top_gd = vecmax(abs(v(xip.xstage.xb.gate_top) - v(xip.xstage.g)))
let w_reset_ds = vecmax(abs(v(xip.xstage.xb.plate_top) - v(xip.xstage.xb.plate_bottom)))
let w_reset_gs = vecmax(abs(v(xip.xstage.xb.gate_reset) - v(xip.xstage.xb.plate_bottom)))
let w_reset_gd = vecmax(abs(v(xip.xstage.xb.gate_reset) - v(xip.xstage.xb.plate_top)))
let w_bottom_ds = vecmax(abs(v(xip.xstage.xb.plate_bottom) - v(out)))
let w_bottom_gs = vecmax(abs(v(xip.xstage.xb.gate_bottom) - v(out)))
let w_bottom_gd = vecmax(abs(v(xip.xstage.xb.gate_bottom) - v(xip.xstage.xb.plate_bottom)))
compose terminals values $&v_guard $&v_guard_gd $&v_guard_gs $&v_top_ds $&v_top_gs $&v_top_gd
+ $&v_reset_ds $&v_reset_gs $&v_reset_gd $&v_bottom_ds $&v_bottom_gs $&v_bottom_gd
+ $&w_top_ds $&w_top_gs $&w_top_gd $&w_reset_ds $&w_reset_gs $&w_reset_gd
+ $&w_bottom_ds $&w_bottom_gs $&w_bottom_gd
let hv_max = vecmax(terminals)
meas tran m_el max v(elpin)
meas tran m_g max v(xip.xstage.g)
meas tran m_rest avg i(vel) from=10u to=20u
let rest = abs(m_rest) * 1e9
echo "el_max_v = $&m_el"
echo "g_max_v = $&m_g"
echo "hv_max_v = $&hv_max"
echo "rest_na = $&rest"
.endc
.end

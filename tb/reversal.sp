* Joitrim reversal stress: electrode precharged to 1.0 V and reversed onto out, code 0 then 63
.include tb/stress_fixture.inc

* electrode with its capacitor charged so that out starts at vddh + 1.0 V
rel out ec 1k
cel ec vddh 100n
.ic v(ec)={vddh+1.0}

.control
set num_threads=1
option method=gear reltol=1e-3
save v(out) v(vddh) v(xip.xloop.xcas.mid) v(xip.xloop.x) v(xip.xloop.cg)
alter @vcode[pulse] = [ 0 63 2u 1n 1n 1 2 ]
tran 2n 12u 0 5n
let guard_ds = v(out) - v(xip.xloop.xcas.mid)
let guard_gd = v(out) - v(vddh)
let cas_ds = v(xip.xloop.xcas.mid) - v(xip.xloop.x)
let cas_gd = v(xip.xloop.xcas.mid) - v(xip.xloop.cg)
meas tran m_guard_ds max guard_ds
meas tran m_guard_gd max guard_gd
meas tran m_cas_ds max cas_ds
meas tran m_cas_gd max cas_gd
meas tran m_out max v(out)
meas tran m_x max v(xip.xloop.x)
compose hv_all values $&m_guard_ds $&m_guard_gd $&m_cas_ds $&m_cas_gd
let hv_max = vecmax(hv_all)
echo "out_start_v = $&m_out"

* The guard's drain-to-bulk junction sees out against vss, the bulk of every hv nMOS.
echo "junction_max_v = $&m_out"
echo "hv_max_v = $&hv_max"
echo "x_max_v = $&m_x"
.endc
.end

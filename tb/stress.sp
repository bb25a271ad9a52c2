* Joitrim out-open stress: out opened for 2 us at a code, then reconnected to the electrode
.include tb/stress_fixture.inc

vsw s_el 0 pwl(0 3.3 5u 3.3 5.01u 0 7u 0 7.01u 3.3)
xs_el el outm s_el matrix_switch
vam outm out 0
rel el ec 1k
cel ec vddh 100n
rel_dc ec vddh 100meg
.ic v(ec)={vddh}

.control
set num_threads=1
option method=gear reltol=1e-3
save v(xip.xloop.x) i(vam)
tran 2n 12u 0 5n
meas tran m_xmax max v(xip.xloop.x) from=4u to=12u
meas tran m_ipeak max i(vam) from=4u to=12u
echo "x_max_v = $&m_xmax"
let ipeak = m_ipeak * 1e3
echo "out_peak_ma = $&ipeak"
.endc
.end

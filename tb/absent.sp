* Joitrim with vdd absent: vddh ramps up first, the core rail only at 40 us
.include ip/joitrim_analog.spice

* KLU, as in the fixtures, for the extracted blocks
.options klu

vh vddh 0 pwl(0 0 10u {vddh})
vd vdd 0 pwl(0 0 40u 0 50u {vdd})
vcal calref_s 0 pwl(0 0 10u {vddh-2.000})
rref calref_s calref 100
rsense vddh sense 2.00k
rel sense out 1k

* every logic input low, as an unpowered logic domain leaves it
xip out sense calref 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cmp bias_ok head_ok vdd_ok run_ok vddh vdd 0 joitrim_analog
ccmp cmp 0 5f
cok bias_ok 0 5f
chead head_ok 0 5f
cvok vdd_ok 0 5f
crun run_ok 0 5f

.control
set num_threads=1
option method=gear reltol=1e-3
save v(xip.xloop.x) v(xip.t) v(xip.vref) i(vh)
tran 10n 70u 0 50n
meas tran m_x max v(xip.xloop.x)
meas tran m_t max v(xip.t)
meas tran m_vref max v(xip.vref)
compose lv_all values $&m_x $&m_t $&m_vref
let lv_max = vecmax(lv_all)
echo "lv_max_v = $&lv_max"
.endc
.end

* Joitrim idle: current drawn from out at code 0 between phases, out held at 2.0 V
.include tb/dc_fixture.inc

.control
let vdd_level = 0
.include tb/trim_search.inc

* A phase at full scale ends at 1 us. The controller parks the cascode two to three clocks
* after code reaches 0, so run falls at 3.5 us.
let vdd_level = v(vdd)
alter vforce dc = 2.0
alter @vcode[pulse] = [ 63 0 1u 1n 1n 1 2 ]
alter @vrun[pulse] = [ $&vdd_level 0 3.5u 1n 1n 1 2 ]
save i(vforce)
tran 10n 40u 0 20n
meas tran m_idle avg i(vforce) from=20u to=40u
let idle = -m_idle * 1e9
echo "idle_na = $&idle"
.endc
.end

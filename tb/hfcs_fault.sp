* Joitrim HFCS single fault: a 0.5 us full-scale burst through el at trim 32, then 1 ms at rest
.include tb/dc_fixture.inc

* electrode discharged, el at vddh
velret elret 0 {vddh}
rel elret ec 1k
cel ec ep 100n
rel_leak ec ep 10meg
vel ep elpin 0

* The rest after the burst is quiet and runs at steps up to 1 us. This source only sets a
* time point every nanosecond through the burst, where the stage switches every 25 ns.
vgrid grid 0 pulse(0 1 0 0.5n 0.5n 0 1n 700)
rgrid grid 0 1meg

.param stuck=0
vstuck stuck_flag 0 {stuck}

.control
set num_threads=1
* reltol 1e-4 for the change-overs; trapezoidal integration stopped here at the first one
option method=gear reltol=1e-4
let vdd_level = @vd[dc]
let stuck = @vstuck[dc]
alter rrest = 1e12
alter rcal = 1e12
alter vtrim dc = 32

* full scale at this trim in direct mode
alter rforce = 1m
alter vforce dc = 1.0
alter vcode dc = 63
op
let full = -i(vforce)
echo "full_ma = $&full"
alter rforce = 1e12

* The burst, from code 0 at the operating point, which takes each source's dc value. With
* the sink stuck, code stays at 63 after the clock stops.
alter vcode dc = 0
if stuck > 0.5
  alter @vcode[pulse] = [ 0 63 20n 1n 1n 2 4 ]
else
  alter @vcode[pulse] = [ 0 63 20n 1n 1n 0.5u 2 ]
end
alter @vhfcs[pulse] = [ 0 $&vdd_level 20n 1n 1n 0.5u 2 ]
save i(vel)
tran 0.5n 1.0006m 0 1u
meas tran m_dc avg i(vel) from=0.6u to=1.0006m
let dc = -m_dc * 1e9
echo "dc_na = $&dc"
wrdata hfcs_fault.txt i(vel)
.endc
.end

* Trim ladder tap steps: every tap read at vref through the switch tree
* Node T is held at its operating point, so the taps show the ladder's own fractions.
vt t 0 0.29
vd vdd 0 {vdd}

* trim counts up once every 3 us, the controller's wait before a decision
vtrim0 t0 0 pulse(0 {vdd} 3u 10n 10n 2.99u 6u)
vtrim1 t1 0 pulse(0 {vdd} 6u 10n 10n 5.99u 12u)
vtrim2 t2 0 pulse(0 {vdd} 12u 10n 10n 11.99u 24u)
vtrim3 t3 0 pulse(0 {vdd} 24u 10n 10n 23.99u 48u)
vtrim4 t4 0 pulse(0 {vdd} 48u 10n 10n 47.99u 96u)
vtrim5 t5 0 pulse(0 {vdd} 96u 10n 10n 95.99u 192u)

xdut t vref t0 t1 t2 t3 t4 t5 vdd 0 trim_ladder

* the amplifier's input gate
cload vref 0 0.7p

* KLU solves the extracted ladder about six times faster than the sparse solver.
.options klu

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vref)

* Without the 100 ns step limit, a third of the mismatch samples stopped with a timestep
* too small at a trim edge after the long settled stretches.
tran 3u 192u 2.98u 100n

* vref just before each trim step, tap 0 first
linearize v(vref)
wrdata ladder.txt v(vref)
.endc
.end

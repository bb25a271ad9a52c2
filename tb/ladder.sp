* Trim ladder tap steps: every tap read at vref through the switch tree
* Node T is held at its operating point, so the taps show the ladder's own fractions.
.include tb/decoder.inc
vt t 0 0.29
vd vdd 0 {vdd}

* trim as a number, each bit behind the decoder's 1 kohm
vtrim trim_n 0 0
xtrim trim_n t0 t1 t2 t3 t4 t5 decoder level={vdd}

xdut t vref t0 t1 t2 t3 t4 t5 vdd 0 trim_ladder

* the amplifier's input gate
cload vref 0 0.7p

* KLU solves the extracted ladder about six times faster than the sparse solver.
.options klu

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vref)

* A DC sweep reads each tap settled, which is what the 3 us hold of a decision gives (the
* calibration step bench shows a trial settling within about 1 us).
dc vtrim 0 63 1
wrdata ladder.txt v(vref)
.endc
.end

* Joitrim step: code 0 to 63 into the electrode model, calibrated trim, 3 us after a 63 to 0 step
.include tb/dc_fixture.inc

* electrode: 1 kohm + 100 nF to vddh, discharged at the start
vel out el_i 0
rel el_i el 1k
cel el vddh 100n
.ic v(el)={vddh}

.control
let vdd_level = 0
let out_end = 0
let final = 0
.include tb/trim_search.inc

* Full scale until 1 us, code 0 for 3 us, then full scale again. The controller parks the
* cascode two to three clocks after code reaches 0 and lifts run with the next code, so run
* falls at 3.5 us and rises with the step.
let vdd_level = v(vdd)
alter rcal = 1e12
alter rforce = 1e12
alter @vcode[pulse] = [ 63 0 1u 1n 1n 2.999u 1 ]
alter @vrun[pulse] = [ $&vdd_level 0 3.5u 1n 1n 0.499u 1 ]
save i(vel) v(out) i(vforce)
tran 2n 14u 0 5n
let istep = -i(vel)
let vout_step = v(out)
wrdata step.txt istep
let out_end = vout_step[length(vout_step) - 1]

* final value: code 63 at the same trim with out held where the electrode left it
alter rforce = 1m
alter vforce dc = $&out_end
op
let final = -i(vforce)
echo "out_end_v = $&out_end"
wrdata step_final.txt final
.endc
.end

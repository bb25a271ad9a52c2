* Joitrim step: code 0 to 63 into the electrode model, calibrated trim
.include tb/dc_fixture.inc

* electrode: 1 kohm + 100 nF to vddh, discharged at the start
vel out el_i 0
rel el_i el 1k
cel el vddh 100n
.ic v(el)={vddh}

.control
.include tb/trim_search.inc

alter rcal = 1e12
alter rforce = 1e12
alter @vcode[pulse] = [ 0 63 1u 1n 1n 1 2 ]
save i(vel)
tran 2n 12u 0 5n
let istep = -i(vel)
wrdata step.txt istep
.endc
.end

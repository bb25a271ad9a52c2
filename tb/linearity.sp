* Joitrim linearity: trim at code 63 with its full-scale error, then all 64 codes at the
* found trim
.include tb/dc_fixture.inc

.control
let fs_error = 0
let spare = 0
.include tb/trim_search.inc
.include tb/trim_result.inc

* The sweep runs down from code 63, whose operating point is near the accepted trial's: at
* code 0 every method of the first operating point failed for one mismatch sample.
alter vforce dc = 1.0
save i(vforce)
dc vcode 63 0 -1
let isink = -i(vforce)
wrdata linearity.txt isink
.endc
.end

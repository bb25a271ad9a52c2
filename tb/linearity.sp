* Joitrim linearity: trim at code 63, then all 64 codes at the found trim
.include tb/dc_fixture.inc

.control
.include tb/trim_search.inc

alter vforce dc = 1.0
save i(vforce)
dc vcode 0 63 1
let isink = -i(vforce)
wrdata linearity.txt isink
.endc
.end

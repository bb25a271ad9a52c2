* Joitrim output characteristic: sunk current against out at codes 8, 32 and 63, calibrated trim
.include tb/dc_fixture.inc

.control
.include tb/trim_search.inc

save i(vforce)
alter vcode dc = 8
dc vforce 0 3.0 0.02
let isink8 = -i(vforce)
wrdata output_code8.txt isink8

alter vcode dc = 32
dc vforce 0 3.0 0.02
let isink32 = -i(vforce)
wrdata output_code32.txt isink32

alter vcode dc = 63
dc vforce 0 3.0 0.02
let isink63 = -i(vforce)
wrdata output_code63.txt isink63
.endc
.end

* Joitrim output resistance at full scale about 1.0 V, calibrated trim
.include tb/dc_fixture.inc

.control
let ilow = 0
let rout = 0
.include tb/trim_search.inc

alter vforce dc = 0.95
op
let ilow = -i(vforce)
alter vforce dc = 1.05
op
let rout = 0.1 / (-i(vforce) - ilow) / 1e6
echo "rout_mohm = $&rout"
.endc
.end

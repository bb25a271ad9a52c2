* Joitrim compliance: full-scale current at 0.6 V and 2.0 V output, calibrated trim
.include tb/dc_fixture.inc

.control
let ilow = 0
let droop = 0
.include tb/trim_search.inc

alter vforce dc = 0.6
op
let ilow = -i(vforce)
alter vforce dc = 2.0
op
let droop = 100 * abs(ilow / -i(vforce) - 1)
echo "droop_pct = $&droop"
.endc
.end

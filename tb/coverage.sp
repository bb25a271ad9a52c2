* Joitrim trim coverage: full-scale current at every trim, against the calibration's 1.000 mA
.include tb/dc_fixture.inc

.control
set num_threads=1
option method=gear reltol=1e-4
alter rcal = 1e12
alter rforce = 1m
alter vforce dc = 1.3
save i(vforce)
dc vtrim 0 63 1
let isink = -i(vforce)
wrdata coverage.txt isink
.endc
.end

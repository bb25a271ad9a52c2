* Joitrim output resistance at full scale and 1.0 V output, calibrated trim
.include tb/dc_fixture.inc

* Small-signal at 10 Hz: a DC difference of two operating points would be lost in the
* solver's tolerance, since 5 Mohm moves the current by only 20 nA per 0.1 V.
.control
let rout = 0
.include tb/trim_search.inc

alter vforce dc = 1.0
alter @vforce[acmag] = 1
ac lin 1 10 10
let rout = 1 / mag(i(vforce)) / 1e6
echo "rout_mohm = $&rout"
.endc
.end

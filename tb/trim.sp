* Joitrim calibrated trim: the SAR's search at code 63, then the full-scale error on the
* calibration resistor at the trim it found
.include tb/dc_fixture.inc

.control
let fs_error = 0
let spare = 0
.include tb/trim_search.inc
.include tb/trim_result.inc
.endc
.end

* Joitrim calibrated trim: the SAR's search at code 63, then the full-scale error on the
* calibration resistor at the trim it found
.include tb/dc_fixture.inc

.control
let fs_error = 0
let spare = 0
.include tb/trim_search.inc

alter rcal = 2.00k
alter rforce = 1e12
op
let fs_error = ((@vload[dc] - v(out)) / 2.00k / 1m - 1) * 100
echo "fs_error_pct = $&fs_error"
let spare = trim
if 63 - trim < spare
  let spare = 63 - trim
end
echo "spare_taps = $&spare"
.endc
.end

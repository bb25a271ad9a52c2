* Full-scale error on the calibration resistor and spare taps at the trim found by
* tb/trim_search.inc
* The accepted trial's op is the op at the found trim, so it is not repeated. A search
* that accepted no trial ends at trim 0 with no op there, and gets one.
if trim = 0
  alter rcal = 2.00k
  alter rforce = 1e12
  op
  let trim_out = v(out)
  alter rcal = 1e12
  alter rforce = 1m
end
let fs_error = ((@vload[dc] - trim_out) / 2.00k / 1m - 1) * 100
echo "fs_error_pct = $&fs_error"
let spare = trim
if 63 - trim < spare
  let spare = 63 - trim
end
echo "spare_taps = $&spare"

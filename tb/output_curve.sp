* Joitrim output characteristic: sunk current against out at codes 8, 32 and 63, calibrated trim
.include tb/dc_fixture.inc

.control
.include tb/trim_search.inc

save i(vforce)
foreach code 8 32 63
  alter vcode dc = $code
  dc vforce 0 3.0 0.02
  let isink = -i(vforce)
  wrdata output_code{$code}.txt isink
end
.endc
.end

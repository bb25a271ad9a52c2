* Joitrim trim coverage: full-scale current at every trim, on the calibration resistor's 1.000 mA
.include tb/dc_fixture.inc

.control
set num_threads=1
option method=gear reltol=1e-4
let vlogic = @vd[dc]
let trim = 0
let rest = 0
let bit = 0
let level = 0
let isink = 0

alter rcal = 1e12
alter rforce = 1m
alter vforce dc = 1.3
shell rm -f coverage.txt
while trim < 64
  let rest = trim
  let bit = 0
  while bit < 6
    let level = (rest - 2 * floor(rest / 2)) * vlogic
    alter vt$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  op
  let isink = -i(vforce)
  echo "$&trim $&isink" >> coverage.txt
  let trim = trim + 1
end
.endc
.end

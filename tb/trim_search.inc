* Trim search at code 63 on the calibration resistor: the largest trim whose current
* is at most 1.000 mA, then that trim applied and the output handed to vforce.
* Every vector is made here, before the first analysis, so it lives in the const plot.
set num_threads=1
option method=gear reltol=1e-4
let vlogic = @vd[dc]
let trim = 0
let step = 32
let trial = 0
let rest = 0
let bit = 0
let level = 0
let code = 0
let isink = 0

while step >= 1
  let trial = trim + step
  let rest = trial
  let bit = 0
  while bit < 6
    let level = (rest - 2 * floor(rest / 2)) * vlogic
    alter vt$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  op
  if v(out) >= v(calref)
    let trim = trial
  end
  let step = floor(step / 2)
end

let rest = trim
let bit = 0
while bit < 6
  let level = (rest - 2 * floor(rest / 2)) * vlogic
  alter vt$&bit dc = $&level
  let rest = floor(rest / 2)
  let bit = bit + 1
end
echo "trim = $&trim"
alter rcal = 1e12
alter rforce = 1m

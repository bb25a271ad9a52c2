* Trim search at code 63 on the calibration resistor, as the SAR does it: the largest
* trim whose current is at most 1.000 mA (out at or above calref). The trim is then
* applied and the output handed to vforce. trim_out keeps V(out) of the accepted trial.
* Vectors are made before the first analysis, so they live in the const plot.
set num_threads=1
* Every operating point of the search fails Newton from the initial guess and ends in gmin
* stepping, so the first Newton run is skipped (noopiter). The operating points are the same.
option method=gear reltol=1e-4 noopiter
let trim = 0
let step = 32
let trial = 0
let trim_out = 0

while step >= 1
  let trial = trim + step
  alter vtrim dc = $&trial
  op
  if v(out) >= v(calref)
    let trim = trial
    let trim_out = v(out)
  end
  let step = floor(step / 2)
end
echo "trim = $&trim"

alter vtrim dc = $&trim
alter rcal = 1e12
alter rforce = 1m

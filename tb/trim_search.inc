* Trim search at code 63 on the calibration resistor. The SAR keeps the largest trim whose
* current is at most 1.000 mA (out at or above calref), and the current rises by the
* ladder's ratio a tap, so that trim is predicted from each trial's current and confirmed at
* it and the next: three operating points where the SAR's search takes six, and each one
* ends in gmin stepping. The trim is then applied and the output handed to vforce. trim_out
* keeps V(out) of the accepted trial.
* Vectors are made before the first analysis, so they live in the const plot.
set num_threads=1
* Every operating point of the search fails Newton from the initial guess and ends in gmin
* stepping, so the first Newton run is skipped (noopiter). The operating points are the same.
option method=gear reltol=1e-4 noopiter
let trim = 0
let trim_out = 0
let trial = 32
let accepted = -1
let rejected = 64

* The first trial is the SAR's. accepted and rejected close in on the result from below
* and above, and the search ends when they are one tap apart.
while rejected - accepted > 1
  alter vtrim dc = $&trial
  op
  if v(out) >= v(calref)
    let accepted = trial
    let trim_out = v(out)
  else
    let rejected = trial
  end
  let trial = trial + floor(ln((@vload[dc] - v(calref)) / (@vload[dc] - v(out))) / ln(1.01354))
  if trial <= accepted
    let trial = accepted + 1
  end
  if trial >= rejected
    let trial = rejected - 1
  end
end
if accepted > 0
  let trim = accepted
end
echo "trim = $&trim"

alter vtrim dc = $&trim
alter rcal = 1e12
alter rforce = 1m

#!/usr/bin/env python3
"""Regulation loop bench: loop gain opened at the sense line at every code 1 to 63."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from joitrim import extract  # noqa: E402
from joitrim.bench import BenchError, env, run  # noqa: E402
from joitrim.measure import MeasurementError  # noqa: E402

# From the kit's initial guess every operating point of the code loop fell back to gmin
# stepping, two seconds each at tt. Each half of the codes starts from a point of its own,
# where they converge directly: from the one at code 63 alone, 35 of the 63 still fell
# back, and a code that has lost regulation needs an unregulated point to start from.
HALVES = ((1, 31, 12), (32, 63, 48))

SEARCH = """
.control
set num_threads=1
* Every operating point of the search fails Newton from the initial guess and ends in gmin
* stepping, so the first Newton run is skipped (noopiter). The operating points are the same.
option method=gear reltol=1e-4 noopiter
let trim = 0
let step = 32
let trial = 0

* The largest trim whose full scale is at most 1 mA, as the SAR finds it, so the output
* stays inside its compliance at every corner.
alter vcode dc = 63
while step >= 1
  let trial = trim + step
  alter vtrim dc = $&trial
  op
  if -i(vout) <= 1m
    let trim = trial
  end
  let step = floor(step / 2)
end
echo "trim = $&trim"

alter vtrim dc = $&trim
set wr_vecnames
set wr_singlescale
alter vcode dc = {lower}
op
wrdata {folder}/operating_point_{lower}.txt all
alter vcode dc = {upper}
op
wrdata {folder}/operating_point_{upper}.txt all
.endc
.end
"""

GAIN = """
.control
set num_threads=1
option method=gear reltol=1e-4
let code = {first}
let pm = 0
let worst = 360
let worst_code = 0
let ugf = 0
let phase_unity = 0
let f_unity = 0
let gain_low = 0
let gain_min = 0
let regulated = 0
let unregulated = 0
let f_code = 0

* Each code starts unregulated. A code whose loop gain is under 40 dB at 1 kHz or never
* crosses 0 dB counts as 0 degrees of margin.
while code <= {last}
  alter vcode dc = $&code
  ac dec 20 1k 1g
  let gain = -v(sense_out) / v(sense_in)
  if code = 1
    wrdata {folder}/loop_code1.txt gain
  end
  if code = 63
    wrdata {folder}/loop_code63.txt gain
  end
  let gain_db = vdb(gain)
  let gain_low = gain_db[0]
  let gain_min = vecmin(gain_db)
  let pm = 0
  let f_code = 0
  let regulated = (gain_low ge 40) & (gain_min lt 0)
  if regulated
    meas ac f_unity when vdb(gain)=0 fall=1
    let phase = cph(gain)
    meas ac phase_unity find phase when vdb(gain)=0 fall=1
    let pm = 180 + phase_unity * 180 / pi
    let f_code = f_unity
  else
    let unregulated = unregulated + 1
    echo "unregulated code $&code: $&gain_low dB at 1 kHz, lowest gain $&gain_min dB"
  end
  if pm < worst
    let worst = pm
    let worst_code = code
    let ugf = f_code
  end
  let code = code + 1
end
echo "unregulated_codes = $&unregulated"
echo "worst_code = $&worst_code"
let ugf = ugf / 1e6
echo "ugf_mhz = $&ugf"
let pm = worst
echo "pm_deg = $&pm"
.endc
.end
"""


def figure(output, name):
    found = re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times")
    return float(found[0])


def half(folder, preamble, trim, first, last, start):
    """(worst margin, its code, its unity-gain frequency, unregulated codes) over first to last."""
    point = extract.nodesets(extract.read_named(folder / f"operating_point_{start}.txt"))
    output = run(folder, f"gain_{first}", preamble.format(title=f"loop: gain at codes {first} to {last}, trim {trim}")
                 + f".param loop_trim={trim}\n" + "\n".join(point) + "\n"
                 + GAIN.format(folder=folder, first=first, last=last))
    for line in output.splitlines():
        if line.startswith("unregulated code"):
            print(line)
    return (figure(output, "pm_deg"), round(figure(output, "worst_code")), figure(output, "ugf_mhz"),
            round(figure(output, "unregulated_codes")))


def merged(halves):
    """The smallest margin of the halves with its code and frequency, and every unregulated code.

    On a tie the lower codes' half wins, as the loop over all codes kept its first worst."""
    if not halves:
        raise MeasurementError("no half of the codes ran")
    pm, worst_code, ugf, _ = min(halves, key=lambda result: result[0])
    return pm, worst_code, ugf, sum(result[3] for result in halves)


def main():
    folder = Path(env("SIGNOFF_DIR"))
    preamble = (f"* {{title}}\n.include {env('SIGNOFF_HEADER')}\n.include {env('SIGNOFF_NETLIST')}\n"
                f".include tb/loop_fixture.inc\n")

    output = run(folder, "search", preamble.format(title="loop: trim search") + ".param loop_trim=0\n"
                 + SEARCH.format(folder=folder, lower=HALVES[0][2], upper=HALVES[1][2]))
    trim = round(figure(output, "trim"))
    print(f"trim = {trim}")

    halves = [half(folder, preamble, trim, first, last, start) for first, last, start in HALVES]
    pm, worst_code, ugf, unregulated = merged(halves)
    print(f"unregulated_codes = {unregulated}")
    print(f"worst_code = {worst_code}")
    print(f"ugf_mhz = {ugf:g}")
    print(f"pm_deg = {pm:g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasurementError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)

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
# stepping, two seconds each at tt. Started from the point at code 12 they converge
# directly; from the one at code 63, 35 of the 63 still fell back.
START_CODE = 12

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
alter vcode dc = {start_code}
op
set wr_vecnames
set wr_singlescale
wrdata {folder}/operating_point.txt all
.endc
.end
"""

GAIN = """
.control
set num_threads=1
option method=gear reltol=1e-4
let code = 1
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
while code < 64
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

FIGURES = ("unregulated_codes", "worst_code", "ugf_mhz", "pm_deg")


def figure(output, name):
    found = re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times")
    return float(found[0])


def main():
    folder = Path(env("SIGNOFF_DIR"))
    preamble = (f"* {{title}}\n.include {env('SIGNOFF_HEADER')}\n.include {env('SIGNOFF_NETLIST')}\n"
                f".include tb/loop_fixture.inc\n")

    output = run(folder, "search", preamble.format(title="loop: trim search")
                 + ".param loop_trim=0\n" + SEARCH.format(folder=folder, start_code=START_CODE))
    trim = round(figure(output, "trim"))
    print(f"trim = {trim}")

    point = extract.nodesets(extract.read_named(folder / "operating_point.txt"))
    output = run(folder, "gain", preamble.format(title=f"loop: gain at every code, trim {trim}")
                 + f".param loop_trim={trim}\n" + "\n".join(point) + "\n" + GAIN.format(folder=folder))
    for name in FIGURES:
        print(f"{name} = {figure(output, name):g}")
    for line in output.splitlines():
        if line.startswith("unregulated code"):
            print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasurementError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)

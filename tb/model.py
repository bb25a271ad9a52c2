#!/usr/bin/env python3
"""Model bench: block simulations give the model's parameters, a DC trim search on the
transistors gives the trim at which the two are compared."""

import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from joitrim import bench, extract  # noqa: E402
from joitrim.bench import BenchError, env  # noqa: E402
from joitrim.measure import MeasurementError, comparator, read_columns  # noqa: E402
from joitrim.model import Draw, Model, ParameterError, agreement_pct  # noqa: E402

SAMPLES = 100
NOISE_BAND = (100.0, 1e6)
R_CAL = 2.00e3
V_CAL = 2.000


class Bench:
    def __init__(self):
        self.folder = Path(env("SIGNOFF_DIR"))
        self.header = Path(env("SIGNOFF_HEADER"))
        self.netlist = Path(env("SIGNOFF_NETLIST"))
        self.vdd = float(env("SIGNOFF_VDD"))
        self.vddh = float(env("SIGNOFF_VDDH"))
        self.temp = float(env("SIGNOFF_TEMP"))

    def preamble(self, title, header=None):
        # KLU for the extracted blocks, as in the benches' fixtures; the noise deck has its own
        return f"* {title}\n.include {header or self.header}\n.include {self.netlist}\n.options klu\n"

    def supplies(self):
        return (f"vh vddh 0 {self.vddh}\nvd vdd 0 {self.vdd}\n"
                f"vcal calref_s 0 {self.vddh - V_CAL}\nrref calref_s calref 100\n")

    def run(self, name, text, cwd=ROOT):
        return bench.run(self.folder, name, text, cwd)

    def data(self, name):
        return self.folder / f"{name}.txt"

    # unit law at the corner and 10 C above it

    def unit(self):
        model, size = extract.device(ROOT / "ip/unit_array.spice", "xu0_1")
        gates = [self.vdd - 0.3, self.vdd - 0.15, self.vdd - 0.02, self.vdd, self.vdd + 0.02]
        sweeps = []
        for index, temp in enumerate((self.temp, self.temp + 10)):
            sweeps.append(f"option temp={temp}")
            for vgs in gates:
                sweeps.append(f"alter vg dc = {vgs}\ndc vd 0.01 0.7 0.01\n"
                              f"wrdata {self.data(f'unit{index}')} v(g) i(vd)")
        text = self.preamble("unit law") + f"""vg g 0 {self.vdd}
vd d 0 0.2
xu d g 0 0 {model} {size}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
{chr(10).join(sweeps)}
option temp={self.temp}
alter vg dc = 0
op
wrdata {self.data('leakage')} v(d) i(vd)
.endc
.end
"""
        for index in (0, 1):
            self.data(f"unit{index}").unlink(missing_ok=True)
        self.run("unit", text)
        laws = []
        for index, temp in enumerate((self.temp, self.temp + 10)):
            columns = extract.read_named(self.data(f"unit{index}"))
            curves = {}
            for vgs, vds, current in zip(columns["v(g)"], columns["v-sweep"], columns["i(vd)"]):
                key = round(vgs, 6)
                curves.setdefault(key, ([], []))
                curves[key][0].append(vds)
                curves[key][1].append(-current)
            laws.append(extract.triode_law(curves, self.vdd, temp))
        law = dict(laws[0], **extract.temperature_terms(laws[0], laws[1]))
        leakage = -extract.read_named(self.data("leakage"))["i(vd)"][0]
        return law, max(leakage, 0.0)

    # I_0, ladder and replica on node T

    def reference(self):
        taps = " ".join(f"v(xladder.tap{k})" for k in range(63))
        text = self.preamble("reference path") + self.supplies() + f""".include {ROOT}/ip/unit_array_wiring.spice
xbias i0 iamp ilim calref vdd ok head vok vddh 0 bias_gen
rlim ilim 0 100k
vi0 i0 t 0
vil t tl 0
xladder tl vref 0 0 0 0 0 0 vdd 0 trim_ladder
xarr d0 d1 d2 d3 d4 d5 s0 s1 s2 s3 s4 s5 0 0 0 0 0 0 t srep vdd 0 unit_array
xwire d0 d1 d2 d3 d4 d5 s0 s1 s2 s3 s4 s5 srep x sense 0 unit_array_wiring
vx x 0 0.2
xamp vref vref cg iamp vddh 0 reg_amp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata {self.data('reference')} i(vi0) i(vil) v(t) v(xbias.np) {taps}
.endc
.end
"""
        self.run("reference", text)
        columns = extract.read_named(self.data("reference"))
        v_t = columns["v(t)"][0]
        fractions = [columns[f"v(xladder.tap{k})"][0] / v_t for k in range(63)] + [1.0]
        i_ladder = columns["i(vil)"][0]
        return {
            "i0": columns["i(vi0)"][0],
            "ladder_r": v_t / i_ladder,
            "tap_fractions": fractions,
            "v_t": v_t,
            "np": columns["v(xbias.np)"][0],
        }

    # loop error at full scale, Vref from the bench

    def loop(self):
        points = (0.16, 0.20, 0.24)
        steps = "\n".join(f"alter vr dc = {v}\nop\nwrdata {self.data('loop')} v(vref) v(xs) i(vo) i(vlim)"
                          for v in points)
        text = self.preamble("loop error") + self.supplies() + f""".include {ROOT}/ip/joitrim_loop.spice
xbias t iamp ilim_b calref vdd ok head vok vddh 0 bias_gen
vlim ilim_b ilim 0
xladder t vref_ladder 0 0 0 0 0 0 vdd 0 trim_ladder
vr vref 0 0.2
vo out 0 {self.vddh - V_CAL}
rcode vdd code 1k
rrun vddh run 1k
xloop out vref xs xs iamp ilim t code code code code code code run ok vddh vdd 0 joitrim_loop
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
{steps}
.endc
.end
"""
        self.data("loop").unlink(missing_ok=True)
        self.run("loop", text)
        columns = extract.read_named(self.data("loop"))
        vref, sense = columns["v(vref)"], columns["v(xs)"]
        slope, intercept = extract.linear(vref, [s - v for s, v in zip(sense, vref)])
        middle = points[1]
        return {
            "offset": intercept + slope * middle,
            "slope": slope,
            "vref": middle,
            "checks": list(zip(sense, [-i for i in columns["i(vo)"]])),
            "limiter": columns["i(vlim)"][1],
        }

    # comparator offset at the calibration common mode

    def comparator(self):
        deck = (ROOT / "tb/comparator.sp").read_text().splitlines()
        body = "\n".join(line for line in deck[1:] if not line.startswith(".param cm="))
        text = self.preamble("comparator offset") + f".param cm={self.vddh - V_CAL}\n" + body + "\n"
        self.run("comparator", text, cwd=self.folder)
        trials = read_columns(self.folder / "comparator_trials.txt", 3)
        decisions = read_columns(self.folder / "comparator_decision.txt", 4)
        return comparator(trials, decisions)["offset"]

    # spreads of equal devices with the kit's mismatch models

    def mismatch(self, reference):
        header = self.folder / "header_mismatch.spice"
        lines = []
        for line in self.header.read_text().splitlines():
            match = re.match(r"^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES)\.lib\s+)(\w+)\s*$", line, re.IGNORECASE)
            if match and not match.group(2).endswith("_mismatch"):
                line = f"{match.group(1)}{match.group(2)}_mismatch"
            lines.append(line)
        header.write_text("\n".join(lines) + "\n")

        unit_model, unit_size = extract.device(ROOT / "ip/unit_array.spice", "xu0_1")
        mirror_model, mirror_size = extract.device(ROOT / "ip/bias_gen.spice", "xmp3")
        segment_model, segment_size = extract.device(ROOT / "ip/trim_ladder.spice", "xrs0")
        bottom_model, bottom_size = extract.device(ROOT / "ip/trim_ladder.spice", "xrb0")
        bottom_count = sum(1 for line in (ROOT / "ip/trim_ladder.spice").read_text().splitlines()
                           if re.match(r"xrb\d+\s", line))
        pair_model, pair_size = extract.device(ROOT / "ip/cal_comp.spice", "xinp")
        devices, vectors = [], {"unit": [], "mirror": [], "segment": [], "bottom": [], "pair": []}
        for k in range(SAMPLES):
            devices += [
                f"vu{k} du{k} dunit 0", f"xu{k} du{k} g 0 0 {unit_model} {unit_size}",
                f"vm{k} dm{k} dmirror 0", f"xm{k} dm{k} np vddh vddh {mirror_model} {mirror_size}",
                f"vs{k} rs{k} 0 0", f"xs{k} r rs{k} 0 {segment_model} {segment_size}",
                f"vb{k} rb{k} 0 0", f"xb{k} r rb{k} 0 {bottom_model} {bottom_size}",
                f"ip{k} gp{k} 0 5u", f"xp{k} gp{k} gp{k} vddh vddh {pair_model} {pair_size}",
            ]
            vectors["unit"].append(f"i(vu{k})")
            vectors["mirror"].append(f"i(vm{k})")
            vectors["segment"].append(f"i(vs{k})")
            vectors["bottom"].append(f"i(vb{k})")
            vectors["pair"].append(f"v(gp{k})")
        writes = "\n".join(f"wrdata {self.data('mismatch_' + name)} {' '.join(items)}"
                           for name, items in vectors.items())
        text = self.preamble("device spreads", header) + f"""vh vddh 0 {self.vddh}
vd vdd 0 {self.vdd}
vg g 0 {self.vdd}
vdu dunit 0 0.2
vnp np 0 {reference['np']}
vdm dmirror 0 {reference['v_t']}
vr r 0 0.1
{chr(10).join(devices)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
{writes}
.endc
.end
"""
        self.run("mismatch", text)
        values = {}
        for name, items in vectors.items():
            columns = extract.read_named(self.data("mismatch_" + name))
            missing = [item for item in items if item not in columns]
            if missing:
                raise BenchError(f"mismatch_{name}: no column {missing[0]}")
            values[name] = [columns[item][0] for item in items]
        return {
            "unit": extract.relative_sigma(values["unit"]),
            # a mirror ratio differs by two devices' errors
            "mirror": 2**0.5 * extract.relative_sigma(values["mirror"]),
            "segment": extract.relative_sigma(values["segment"]),
            # the bottom resistor is that many equal segments in series
            "bottom": extract.relative_sigma(values["bottom"]) / bottom_count**0.5,
            # input pair only; the latch's share is divided by the pair's gain
            "comparator": 2**0.5 * extract.sigma(values["pair"]),
        }

    # the transistors' own calibration, as the SAR does it, on the whole analog top

    def transistors(self):
        text = f"""* trim search on transistors
.include {self.header}
.include {self.netlist}
.include tb/dc_fixture.inc
.control
let fs_error = 0
.include tb/trim_search.inc
alter rcal = 2.00k
alter rforce = 1e12
op
let fs_error = ((@vload[dc] - v(out)) / 2.00k / 1m - 1) * 100
echo "bench trim $&trim"
echo "bench fs_error $&fs_error"
echo "bench nodes $&v(xip.t) $&v(xip.vref) $&v(xip.xs)"
.endc
.end
"""
        output = self.run("transistors", text)
        trim = re.search(r"^bench trim (\S+)", output, re.MULTILINE)
        error = re.search(r"^bench fs_error (\S+)", output, re.MULTILINE)
        nodes = re.search(r"^bench nodes (\S+) (\S+) (\S+)", output, re.MULTILINE)
        if not (trim and error and nodes):
            raise BenchError("transistors: no trim or full-scale error printed")
        return int(float(trim.group(1))), float(error.group(1)), [float(v) for v in nodes.groups()]

    # output current noise at full scale, an estimate from .noise

    def noise(self, trim):
        # The fixture's KLU solver is left out, because it breaks .noise.
        fixture = [line for line in (ROOT / "tb/dc_fixture.inc").read_text().splitlines()
                   if not re.match(r"^(vload|rcal|rforce|vforce)\b|^\.options klu\b", line)]
        low, high = NOISE_BAND
        text = f"""* output current noise
.include {self.header}
.include {self.netlist}
{chr(10).join(fixture)}
vo out 0 dc {self.vddh - 1.5} ac 1
hsense current 0 vo 1
.control
set num_threads=1
alter vtrim dc = {trim}
noise v(current) vo dec 20 {low} {high}
setplot noise2
echo "bench noise $&onoise_total"
.endc
.end
"""
        output = self.run("noise", text)
        match = re.search(r"^bench noise (\S+)", output, re.MULTILINE)
        if not match:
            raise BenchError("noise: no integrated noise printed")
        return float(match.group(1))


def main():
    try:
        bench = Bench()
        law, leakage = bench.unit()
        reference = bench.reference()
        loop = bench.loop()
        offset = bench.comparator()
        spreads = bench.mismatch(reference)
        params = {
            "vdd": bench.vdd, "vddh": bench.vddh, "temp": bench.temp,
            "unit": law, "leakage": leakage,
            "i0": reference["i0"], "ladder_r": reference["ladder_r"],
            "tap_fractions": reference["tap_fractions"],
            "loop": {k: loop[k] for k in ("offset", "slope", "vref")},
            "limiter": loop["limiter"],
            "wiring": extract.array_wiring(ROOT / "ip/unit_array_wiring.spice"),
            "comparator_offset": offset,
            "r_cal": R_CAL, "v_cal": V_CAL,
            "sigma": spreads,
        }
        path = bench.folder / "model_params.json"
        path.write_text(json.dumps(params, indent=1))
        model = Model.load(path)

        trim, error, nodes = bench.transistors()
        noise = bench.noise(trim)
    except (BenchError, MeasurementError, ParameterError) as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        return 1

    nominal = Draw.nominal()
    v_t = model.node_t(nominal)
    print(f"node T: model {v_t:.5f} V, reference block {reference['v_t']:.5f} V, whole circuit {nodes[0]:.5f} V")
    for sense, current in loop["checks"]:
        predicted = model.array_current(sense, 63, nominal) - model.limiter
        print(f"loop block at X {sense:.4f} V: {current * 1e3:.5f} mA, model {predicted * 1e3:.5f} mA")
    model_error = model.error_pct(trim)
    own_trim = model.calibrate()
    print(f"transistor trim {trim}, full-scale error {error:.4f}%; model at that trim {model_error:.4f}%")
    print(f"model's own trim {own_trim} (comparator offset {offset * 1e3:.2f} mV)")
    yield_pct, errors = model.yield_pct()
    print(f"1000 mismatch draws calibrated by the model: full-scale error {min(errors):.3f}% to {max(errors):.3f}%")
    print(f"agreement_pct = {agreement_pct(model, trim, error):.4f}")
    print(f"yield_pct = {yield_pct:.1f}")
    print(f"noise_na = {noise * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

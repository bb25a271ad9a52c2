#!/usr/bin/env python3
"""Datasheet plots from the run folders that make datasheet leaves."""

import argparse
import cmath
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from joitrim.measure import MeasurementError, read_columns, read_transfer  # noqa: E402

WIDTH, HEIGHT, DPI = 6.4, 3.6, 100
CORNER = "tt"

# half of vdd at tt
LOGIC = 0.6

BENCH_ROWS = {
    "linearity": ("dnl", "inl"),
    "step": ("settling",),
    "loop": ("phase_margin",),
    "sink": ("calibration_time", "fs_error", "function_tt"),
}


def run_folder(base, bench, where=CORNER):
    folder = Path(base) / "spec" / bench / where.replace(" ", "_")
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: missing")
    return folder


def pairs(path, count):
    """wrdata output of `count` real vectors: the scale and each vector's values."""
    rows = read_columns(path, 2 * count)
    scale = [row[0] for row in rows]
    return scale, [[row[2 * index + 1] for row in rows] for index in range(count)]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"plots: {path} ({path.stat().st_size // 1024} kB)")


def transfer(folder, out):
    current = read_transfer(folder / "linearity.txt")
    codes = list(range(64))
    lsb = (current[-1] - current[0]) / 63
    dnl = [(current[k + 1] - current[k]) / lsb - 1 for k in range(63)]
    inl = [(current[k] - current[0]) / lsb - k for k in range(64)]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(WIDTH, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.plot(codes, [value * 1e6 for value in current], ".", markersize=4, color="C0")
    top.plot([0, 63], [current[0] * 1e6, current[-1] * 1e6], "-", linewidth=0.6, color="0.6")
    top.set_ylabel("sunk current (uA)")
    top.grid(alpha=0.3)
    bottom.step(range(1, 64), dnl, where="mid", label="DNL", color="C0")
    bottom.plot(codes, inl, ".-", markersize=3, linewidth=0.8, label="INL", color="C1")
    bottom.set_xlabel("code")
    bottom.set_ylabel("LSB")
    bottom.set_xlim(0, 63)
    bottom.legend(loc="upper right", fontsize=8, ncol=2)
    bottom.grid(alpha=0.3)
    save(figure, out / "transfer.png")


def output_curve(folder, out):
    figure, axis = plt.subplots(figsize=(WIDTH, HEIGHT))
    for code, color in ((63, "C0"), (32, "C1"), (8, "C2")):
        volts, (current,) = pairs(folder / f"output_code{code}.txt", 1)
        axis.plot(volts, [value * 1e6 for value in current], color=color, label=f"code {code}")
    axis.axvline(0.6, color="0.5", linewidth=0.8, linestyle="--")
    axis.set_xlabel("out (V)")
    axis.set_ylabel("sunk current (uA)")
    axis.set_xlim(0, 3.0)
    axis.set_ylim(bottom=0)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, out / "output_curve.png")


def step(folder, out):
    rows = read_columns(folder / "step.txt", 2)
    times = [row[0] * 1e6 for row in rows]
    current = [row[1] * 1e3 for row in rows]
    final = current[-1]
    figure, axis = plt.subplots(figsize=(WIDTH, HEIGHT))
    axis.plot(times, current, color="C0")
    for edge in (0.99, 1.01):
        axis.axhline(final * edge, color="0.5", linewidth=0.6, linestyle="--")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("sunk current (mA)")
    axis.set_xlim(0, 4)
    axis.grid(alpha=0.3)
    save(figure, out / "step.png")


def calibration(folder, out, end_us):
    times, columns = pairs(folder / "sink.txt", 10)
    current, done, cmp, reset, *bits = columns
    times = [time * 1e6 for time in times]
    trim = [sum((bit[index] > LOGIC) << weight for weight, bit in enumerate(bits)) for index in range(len(times))]
    shown = [index for index, time in enumerate(times) if time <= end_us]

    figure, (trims, logic, sink) = plt.subplots(3, 1, figsize=(WIDTH, 5.0), sharex=True,
                                                gridspec_kw={"height_ratios": [2, 1.4, 2]})
    trims.step([times[i] for i in shown], [trim[i] for i in shown], where="post", color="C0")
    trims.set_ylabel("trim")
    trims.set_ylim(-2, 65)
    trims.set_yticks([0, 16, 32, 48, 63])
    trims.grid(alpha=0.3)
    for offset, (name, trace, color) in enumerate((("rst_n", reset, "C3"), ("cmp", cmp, "C1"),
                                                   ("cal_done", done, "C2"))):
        level = [offset * 1.5 + (trace[i] > LOGIC) for i in shown]
        logic.step([times[i] for i in shown], level, where="post", color=color)
        logic.text(end_us * 1.01, offset * 1.5 + 0.3, name, fontsize=8, va="center")
    logic.set_yticks([])
    logic.set_ylim(-0.3, 4.3)
    logic.grid(alpha=0.3, axis="x")
    sink.plot([times[i] for i in shown], [-current[i] * 1e3 for i in shown], color="C0", linewidth=0.8)
    sink.set_ylabel("sunk current (mA)")
    sink.set_xlabel("time (us)")
    sink.set_xlim(0, end_us)
    sink.grid(alpha=0.3)
    save(figure, out / "calibration.png")


def loop_gain(folder, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(WIDTH, 4.6), sharex=True)
    for code, color in ((1, "C0"), (63, "C1")):
        rows = read_columns(folder / f"loop_code{code}.txt", 3)
        frequency = [row[0] for row in rows]
        gain = [complex(row[1], row[2]) for row in rows]
        magnitude.semilogx(frequency, [20 * math.log10(abs(value)) for value in gain], color=color,
                           label=f"code {code}")
        degrees = [math.degrees(cmath.phase(value)) for value in gain]
        # unwrap, so the phase falls through -180 instead of jumping
        for index in range(1, len(degrees)):
            while degrees[index] - degrees[index - 1] > 180:
                degrees[index] -= 360
            while degrees[index] - degrees[index - 1] < -180:
                degrees[index] += 360
        phase.semilogx(frequency, degrees, color=color)
    magnitude.axhline(0, color="0.5", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(loc="upper right", fontsize=8)
    magnitude.grid(alpha=0.3, which="both")
    phase.axhline(-180, color="0.5", linewidth=0.6)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(alpha=0.3, which="both")
    save(figure, out / "loop_gain.png")


PLOTS = [
    ("transfer.png", "linearity", "linearity", "signoff/joitrim.toml", "tt sample 1",
     "DAC transfer at the calibrated trim, out at 1.0 V, with DNL (each step) and INL against the "
     "end-point line."),
    ("output_curve.png", "output_curve", "output_curve", "review/datasheet.toml", "tt",
     "Output characteristic: sunk current against out at codes 8, 32 and 63 at the calibrated trim. "
     "The dashed line marks 0.6 V, the bottom of the out range."),
    ("step.png", "benches", "step", "signoff/joitrim.toml", "tt",
     "Code 0 to 63 at 1 us into the electrode model (1 kohm and 100 nF to vddh, discharged), with "
     "the 1% band around the final current."),
    ("loop_gain.png", "benches", "loop", "signoff/joitrim.toml", "tt",
     "Regulation loop gain, opened at the sense line, at codes 1 and 63 and the calibrated trim, "
     "out fed from vddh - 0.5 V through the electrode's 1 kohm."),
    ("calibration.png", "benches", "sink", "signoff/joitrim.toml", "tt",
     "Power-up and calibration at a 1 MHz clock: the trim under test, rst_n, cmp and cal_done, and "
     "the current sunk through the 2.00 kohm resistor. Both rails come up over 10 us and rst_n is "
     "released at 15 us. The code input is 63 throughout, so full scale flows once cal_done rises."),
]


def figures_of_run(base):
    """The rows that a run folder's values.csv holds, as row = value unit."""
    path = Path(base) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    found = {}
    with open(path, newline="") as stream:
        for entry in csv.DictReader(stream):
            try:
                value = float(entry["value"])
            except (KeyError, TypeError, ValueError):
                raise MeasurementError(f"{path}: unreadable value {entry}") from None
            found.setdefault((entry["row"], entry["where"]), []).append((value, entry.get("unit", "")))
    return found


def captions(runs, out, commit):
    lines = [f".. Generated by scripts/datasheet_plots.py from the runs of make datasheet at commit {commit}.",
             "   Do not edit.", ""]
    for name, folder, bench, config, where, words in PLOTS:
        rows = figures_of_run(runs / folder)
        own = [f"{row} {', '.join(f'{value:.4g} {unit}'.strip() for value, unit in values)}"
               for (row, place), values in rows.items() if row in BENCH_ROWS.get(bench, ()) and place == where]
        printed = f" The same run gives {'; '.join(own)}." if own else ""
        lines += [
            f".. figure:: plots/{name}",
            "   :width: 90%",
            "",
            f"   {words}{printed} From the {bench} bench ({config}) at {where}, schematic with the "
            f"unit array extracted, run by ``signoff sim`` in make datasheet at commit {commit}.",
            "",
        ]
    (out.parent / "datasheet_plots.rst").write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/datasheet", help="folder of make datasheet's runs")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--calibration-end-us", type=float, default=110.0)
    parser.add_argument("--commit", required=True, help="commit of the runs, as it is to be named")
    args = parser.parse_args(argv)
    runs, out = Path(args.runs), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        transfer(run_folder(runs / "linearity", "linearity", "tt sample 1"), out)
        output_curve(run_folder(runs / "output_curve", "output_curve"), out)
        step(run_folder(runs / "benches", "step"), out)
        loop_gain(run_folder(runs / "benches", "loop"), out)
        calibration(run_folder(runs / "benches", "sink"), out, args.calibration_end_us)
        captions(runs, out, args.commit)
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

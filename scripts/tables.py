#!/usr/bin/env python3
"""gm/ID, triode, switch, bias-temperature and inverter-delay tables for the SG13G2 devices used in Joitrim."""

import argparse
import csv
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

CORNERS = {
    "tt": ("tt", 27, 1.2, 3.3),
    "ss_cold": ("ss", 0, 1.08, 3.0),
    "ff_hot": ("ff", 85, 1.32, 3.6),
}

# device, polarity, drain bias magnitude, gate sweep top, lengths in um
DEVICES = [
    ("sg13_lv_nmos", 1, 0.6, 1.2, [0.13, 0.5, 1.0, 2.5]),
    ("sg13_lv_pmos", -1, 0.6, 1.2, [0.13, 0.5, 1.0, 2.5]),
    ("sg13_hv_nmos", 1, 1.5, 3.3, [0.45, 1.0, 2.0, 4.0]),
    ("sg13_hv_pmos", -1, 1.5, 3.3, [0.4, 1.0, 2.0, 4.0]),
]
WIDTH_UM = 10.0
STEP = 0.01


def header(process, temp):
    return (
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}\n"
        f".lib {MODELS}/cornerMOShv.lib mos_{process}\n"
        f".temp {temp}\n"
    )


def run_deck(text, workdir):
    deck = Path(workdir) / "deck.sp"
    deck.write_text(text)
    shutil.copy(SPICEINIT, Path(workdir) / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=workdir, env=env,
        capture_output=True, text=True, timeout=600,
    )
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def read_wrdata(path, columns):
    """wrdata writes x,y pairs per vector; keep x once and every y."""
    rows = []
    for line in Path(path).read_text().split("\n"):
        if not line.strip():
            continue
        values = [float(v) for v in line.split()]
        if len(values) != 2 * columns:
            raise ValueError(f"{path}: expected {2 * columns} columns, got {len(values)}")
        rows.append([values[0]] + values[1::2])
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows


def gmid_table(corner, device, polarity, vds, vtop, length):
    process, temp, _, _ = CORNERS[corner]
    inst = f"n.xm.n{device}"
    sign = "" if polarity > 0 else "-"
    quantities = ["ids", "gm", "gds", "cgg", "vth", "vdss"]
    deck = (
        "gm/ID table\n" + header(process, temp)
        + f"vg g 0 0\nvd d 0 {sign}{vds}\n"
        + f"xm d g 0 0 {device} w={WIDTH_UM}u l={length}u\n"
        + ".control\n"
        + "save " + " ".join(f"@{inst}[{q}]" for q in quantities) + "\n"
        + f"dc vg 0 {sign}{vtop} {sign}{STEP}\n"
        + "wrdata table.txt " + " ".join(f"@{inst}[{q}]" for q in quantities) + "\n"
        + ".endc\n.end\n"
    )
    with tempfile.TemporaryDirectory() as work:
        run_deck(deck, work)
        data = read_wrdata(Path(work) / "table.txt", len(quantities))
    rows = []
    for vg, ids, gm, gds, cgg, vth, vdss in data:
        ids, vg = abs(ids), abs(vg)
        if ids < 1e-12:
            continue
        rows.append({
            "corner": corner, "device": device, "l_um": length, "vds": vds,
            "vgs": round(vg, 4), "id_per_w_ua_um": ids / WIDTH_UM * 1e6,
            "gm_id": gm / ids, "gm_gds": gm / gds if gds > 0 else float("inf"),
            "ft_ghz": gm / (2 * 3.141592653589793 * cgg) / 1e9 if cgg > 0 else 0.0,
            "vth": abs(vth), "vdsat": abs(vdss),
        })
    return rows


def triode_table(corner):
    """Deep-triode resistance of one lv nMOS unit with its gate on vdd, per W/L."""
    process, temp, vdd, _ = CORNERS[corner]
    rows = []
    for width, length in [(1.0, 2.5), (1.0, 2.0), (0.8, 2.5), (1.2, 2.5), (2.0, 5.0)]:
        deck = (
            "triode table\n" + header(process, temp)
            + f"vg g 0 {vdd}\nvd d 0 0\n"
            + f"xm d g 0 0 sg13_lv_nmos w={width}u l={length}u\n"
            + ".control\nsave i(vd)\ndc vd 0.05 0.35 0.05\nwrdata table.txt i(vd)\n.endc\n.end\n"
        )
        with tempfile.TemporaryDirectory() as work:
            run_deck(deck, work)
            data = read_wrdata(Path(work) / "table.txt", 1)
        for vd, current in data:
            rows.append({
                "corner": corner, "w_um": width, "l_um": length, "vds": round(vd, 3),
                "id_ua": -current * 1e6, "r_kohm": vd / -current / 1e3,
            })
    return rows


def vgs_temperature_table(process):
    """Vgs of a diode-connected hv nMOS of L 4 um against current density and temperature.

    The bias core's device sits where Vgs hardly moves with temperature."""
    width, length = 10.0, 4.0
    rows = []
    for temp in [0, 27, 85]:
        deck = (
            "bias temperature table\n" + header(process, temp)
            + "ii 0 d 1u\n"
            + f"xm d d 0 0 sg13_hv_nmos w={width}u l={length}u\n"
            + f".control\nsave v(d)\ndc ii {0.5 * width}u {8 * width}u {0.5 * width}u\n"
            + "wrdata table.txt v(d)\n.endc\n.end\n"
        )
        with tempfile.TemporaryDirectory() as work:
            run_deck(deck, work)
            data = read_wrdata(Path(work) / "table.txt", 1)
        for current, vgs in data:
            rows.append({"process": process, "temp": temp, "l_um": length,
                         "id_per_w_ua_um": round(current / width * 1e6, 3), "vgs": vgs})
    return rows


def delay_table(corner):
    """Fan-out-of-4 delay of an lv inverter chain on vdd, per nMOS width (pMOS twice as wide)."""
    process, temp, vdd, _ = CORNERS[corner]
    rows = []
    for wn in [0.3, 0.6, 1.2, 2.4]:
        wp = 2 * wn
        stage = lambda name, a, y, k: (
            f"xn{name} {y} {a} 0 0 sg13_lv_nmos w={wn * k}u l=0.13u\n"
            f"xp{name} {y} {a} vdd vdd sg13_lv_pmos w={wp * k}u l=0.13u\n"
        )
        deck = (
            "delay table\n" + header(process, temp)
            + f"vdd vdd 0 {vdd}\nvin in 0 pulse(0 {vdd} 1n 50p 50p 4n 8n)\n"
            + stage("1", "in", "a", 1) + stage("2", "a", "b", 1)
            + stage("3", "b", "c", 4) + stage("4", "c", "d", 16)
            + ".control\ntran 1p 10n\n"
            + f"meas tran tpf trig v(a) val={vdd / 2} rise=1 targ v(b) val={vdd / 2} fall=1\n"
            + f"meas tran tpr trig v(a) val={vdd / 2} fall=1 targ v(b) val={vdd / 2} rise=1\n"
            + "echo delays $&tpf $&tpr\n.endc\n.end\n"
        )
        with tempfile.TemporaryDirectory() as work:
            out = run_deck(deck, work)
        line = [l for l in out.splitlines() if l.startswith("delays ")]
        if not line:
            raise RuntimeError(f"delay table at {corner}: no measurement")
        tpf, tpr = (float(v) for v in line[0].split()[1:3])
        rows.append({"corner": corner, "wn_um": wn, "wp_um": wp,
                     "tphl_ps": tpf * 1e12, "tplh_ps": tpr * 1e12})
    return rows


def switch_table(corner):
    """On-resistance of an hv nMOS switch at small Vds, times its width, against Vgs and Vsb."""
    process, temp, _, _ = CORNERS[corner]
    width, length, vds = 10.0, 0.45, 0.05
    inst = "n.xm.nsg13_hv_nmos"
    rows = []
    for vsb in [0.0, 0.5, 1.0, 1.5, 2.0]:
        deck = (
            "switch table\n" + header(process, temp)
            + f"vg g 0 0\nvd d 0 {vds}\nvb b 0 {-vsb}\n"
            + f"xm d g 0 b sg13_hv_nmos w={width}u l={length}u\n"
            + ".control\n"
            + f"save @{inst}[ids] @{inst}[cgg] @{inst}[vth]\n"
            + f"dc vg 0.5 3.3 0.05\n"
            + f"wrdata table.txt @{inst}[ids] @{inst}[cgg] @{inst}[vth]\n"
            + ".endc\n.end\n"
        )
        with tempfile.TemporaryDirectory() as work:
            run_deck(deck, work)
            data = read_wrdata(Path(work) / "table.txt", 3)
        for vg, ids, cgg, vth in data:
            if ids < 1e-9:
                continue
            rows.append({
                "corner": corner, "l_um": length, "vds": vds, "vsb": vsb,
                "vgs": round(vg, 3), "r_on_ohm_um": vds / ids * width,
                "cgg_ff_um": cgg / width * 1e15, "vth": vth,
            })
    return rows


def hv_delay_table(corner):
    """Delay, rise and fall of an hv inverter on vddh at fan-out 1 and 4, per nMOS width and
    length (pMOS twice as wide)."""
    process, temp, _, vddh = CORNERS[corner]
    sizes = [(0.5, 0.45, 0.4), (1.0, 0.45, 0.4), (2.0, 0.45, 0.4), (4.0, 0.45, 0.4), (8.0, 0.45, 0.4),
             (0.5, 1.0, 1.0), (0.5, 2.0, 2.0)]
    rows = []
    for wn, ln, lp in sizes:
        wp = 2 * wn
        stage = lambda name, a, y, k: (
            f"xn{name} {y} {a} 0 0 sg13_hv_nmos w={wn * k}u l={ln}u\n"
            f"xp{name} {y} {a} vddh vddh sg13_hv_pmos w={wp * k}u l={lp}u\n"
        )
        for fanout in [1, 4]:
            deck = (
                "hv delay table\n" + header(process, temp)
                + f"vddh vddh 0 {vddh}\nvin in 0 pulse(0 {vddh} 1n 100p 100p 9n 20n)\n"
                + stage("1", "in", "a", 1) + stage("2", "a", "b", 1)
                + stage("3", "b", "c", fanout) + stage("4", "c", "d", fanout * fanout)
                + ".control\ntran 2p 22n\n"
                + f"meas tran tpf trig v(a) val={vddh / 2} rise=1 targ v(b) val={vddh / 2} fall=1\n"
                + f"meas tran tpr trig v(a) val={vddh / 2} fall=1 targ v(b) val={vddh / 2} rise=1\n"
                + f"meas tran tf trig v(b) val={0.9 * vddh} fall=1 targ v(b) val={0.1 * vddh} fall=1\n"
                + f"meas tran tr trig v(b) val={0.1 * vddh} rise=1 targ v(b) val={0.9 * vddh} rise=1\n"
                + "echo delays $&tpf $&tpr $&tf $&tr\n.endc\n.end\n"
            )
            with tempfile.TemporaryDirectory() as work:
                out = run_deck(deck, work)
            line = [l for l in out.splitlines() if l.startswith("delays ")]
            if not line:
                raise RuntimeError(f"hv delay table at {corner}: no measurement")
            tpf, tpr, tf, tr = (float(v) for v in line[0].split()[1:5])
            rows.append({"corner": corner, "wn_um": wn, "ln_um": ln, "wp_um": wp, "lp_um": lp,
                         "fanout": fanout, "tphl_ps": tpf * 1e12, "tplh_ps": tpr * 1e12,
                         "tfall_ps": tf * 1e12, "trise_ps": tr * 1e12})
    return rows


def write_csv(path, rows):
    if not rows:
        raise RuntimeError(f"{path}: no rows")
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(args.jobs) as pool:
        gmid_jobs = [
            pool.submit(gmid_table, corner, device, polarity, vds, vtop, length)
            for corner in CORNERS
            for device, polarity, vds, vtop, lengths in DEVICES
            for length in lengths
        ]
        triode_jobs = [pool.submit(triode_table, corner) for corner in CORNERS]
        delay_jobs = [pool.submit(delay_table, corner) for corner in CORNERS]
        hv_delay_jobs = [pool.submit(hv_delay_table, corner) for corner in CORNERS]
        bias_jobs = [pool.submit(vgs_temperature_table, process) for process in ["ss", "tt", "ff"]]
        switch_jobs = [pool.submit(switch_table, corner) for corner in CORNERS]
        write_csv(out / "gmid.csv", [row for job in gmid_jobs for row in job.result()])
        write_csv(out / "triode.csv", [row for job in triode_jobs for row in job.result()])
        write_csv(out / "delay.csv", [row for job in delay_jobs for row in job.result()])
        write_csv(out / "hv_delay.csv", [row for job in hv_delay_jobs for row in job.result()])
        write_csv(out / "bias_vgs.csv", [row for job in bias_jobs for row in job.result()])
        write_csv(out / "switch_ron.csv", [row for job in switch_jobs for row in job.result()])
    print(f"tables written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""I_0 mirror error read from the bias generator's operating point."""

import importlib.util
from pathlib import Path

import pytest

from joitrim.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bias_mirror", ROOT / "tb/bias_mirror.py")
bias_mirror = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias_mirror)

NETLIST = """* bias_gen, extracted by Magic
.subckt bias_gen i0 iamp ilim calref vdd ok head vok vddh vss
X1 vss vss vss rppd l=46.75u w=1u
X18 net_a net_b vss rppd l=46.75u w=1u
X46 na net_b vss rppd l=46.75u w=1u
X17 vddh np np vddh sg13_hv_pmos w=10u l=4u
.ends bias_gen
"""


def flow(device, terminal):
    return f"v(n.xdut.{device}.nr1#flow(b_re{terminal}))"


def raw_text(values):
    lines = ["Title: * bias", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(values)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(values)]
    lines.append("Values:")
    lines += [(" 0" if k == 0 else "") + f"\t{value}" for k, value in enumerate(values.values())]
    return "\n".join(lines) + "\n"


def write_run(folder, values, netlist=NETLIST):
    (folder / "bias_mirror.raw").write_text(raw_text(values))
    (folder / "cells.spice").write_text(netlist)


def operating_point(i0=24.6e-6, reference=24.0e-6):
    return {"v(xdut.na)": 1.17, "i(vt)": i0, flow("x46", 1): reference, flow("x46", 2): -reference,
            flow("x18", 1): reference, flow("x18", 2): -reference, flow("x1", 1): 0.0}


def test_known_answer(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, operating_point())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias_mirror.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_pct"]) == pytest.approx(2.5, abs=1e-3)
    assert float(printed["iref_ua"]) == pytest.approx(24.0, abs=1e-4)


def test_low_output_gives_a_negative_error():
    assert bias_mirror.mirror_error(12e-6, 24e-6) == pytest.approx(-50.0)


def test_end_on_the_second_terminal_reads_its_own_flow():
    netlist = NETLIST.replace("X46 na net_b", "X46 net_b na")
    ends = bias_mirror.resistor_ends(netlist, "bias_gen", "na")
    assert ends == [("x46", 2)]
    values = {flow("x46", 1): -24e-6, flow("x46", 2): 24e-6}
    assert bias_mirror.reference_current(values, ends) == pytest.approx(24e-6)


def test_segments_in_parallel_add_up():
    netlist = NETLIST.replace("X18 net_a net_b", "X18 na net_b")
    ends = bias_mirror.resistor_ends(netlist, "bias_gen", "na")
    values = {flow("x46", 1): 10e-6, flow("x18", 1): 14e-6}
    assert bias_mirror.reference_current(values, ends) == pytest.approx(24e-6)


def test_dead_core_is_refused():
    with pytest.raises(MeasurementError, match="not running"):
        bias_mirror.mirror_error(1e-9, 1e-9)


def test_reversed_reference_is_refused():
    with pytest.raises(MeasurementError):
        bias_mirror.mirror_error(24e-6, -24e-6)


def test_missing_raw_prints_a_failing_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "cells.spice").write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias_mirror.main() == 1
    out = capsys.readouterr().out
    assert out.strip() == f"error_pct = {bias_mirror.FAILED_PCT:g}"
    assert abs(bias_mirror.FAILED_PCT) > 3


def test_garbled_value_fails(tmp_path):
    text = raw_text(operating_point()).replace("2.4e-05", "2.4e-O5", 1)
    (tmp_path / "bias_mirror.raw").write_text(text)
    with pytest.raises(MeasurementError):
        bias_mirror.read_raw(tmp_path / "bias_mirror.raw")


def test_truncated_raw_fails(tmp_path):
    text = raw_text(operating_point())
    (tmp_path / "bias_mirror.raw").write_text(text[:text.rindex("\t")])
    with pytest.raises(MeasurementError):
        bias_mirror.read_raw(tmp_path / "bias_mirror.raw")


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    values = operating_point()
    del values[flow("x46", 1)]
    write_run(tmp_path, values)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias_mirror.main() == 1
    assert "error_pct = 100" in capsys.readouterr().out


def test_netlist_without_r1_fails():
    with pytest.raises(MeasurementError, match="no rppd"):
        bias_mirror.resistor_ends(NETLIST.replace("X46 na", "X46 nb"), "bias_gen", "na")


def test_other_subcircuits_are_ignored():
    netlist = ".subckt other na b\nX9 na b vss rppd l=1u w=1u\n.ends other\n" + NETLIST
    assert bias_mirror.resistor_ends(netlist, "bias_gen", "na") == [("x46", 1)]

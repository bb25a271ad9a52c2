"""Report reader of flow/run_flow.py."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


def write(tmp_path, text, name="6_corner_slack.rpt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# Known answers

def test_corner_slacks_known_answer():
    setup, hold = run_flow.read_corner_slacks(CASES / "flow_corner_slack.rpt")
    assert setup == pytest.approx(799.5531, abs=1e-6)
    assert hold == pytest.approx(0.1135, abs=1e-6)


def test_route_violations_final_count():
    assert run_flow.read_route_violations(CASES / "flow_5_2_route.json") == 3


def test_route_violations_zero(tmp_path):
    path = write(tmp_path, '{"detailedroute__route__drc_errors": 0}', "route.json")
    assert run_flow.read_route_violations(path) == 0


# Worst of the two corners, in either order

@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_either_order(tmp_path, first, second):
    text = (f"{first} setup -1.5000\n{first} hold 0.2500\n"
            f"{second} setup 2.0000\n{second} hold 0.5000\n")
    assert run_flow.read_corner_slacks(write(tmp_path, text)) == (-1.5, 0.25)


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_mixed(tmp_path, first, second):
    text = (f"{first} setup 12.0000\n{first} hold -0.0300\n"
            f"{second} setup 3.0000\n{second} hold 0.0400\n")
    assert run_flow.read_corner_slacks(write(tmp_path, text)) == (3.0, -0.03)


# Missing or garbled reports

def test_missing_reports(tmp_path):
    with pytest.raises(run_flow.ReportError):
        run_flow.read_corner_slacks(tmp_path / "absent.rpt")
    with pytest.raises(run_flow.ReportError):
        run_flow.read_route_violations(tmp_path / "absent.json")


@pytest.mark.parametrize("text", [
    "",
    "slow setup 799.5531\nslow hold 0.3120\n",
    "slow setup 799.5531\nslow hold 0.3120\nfast setup 799.6012\nfast hold\n",
    "slow setup 799.5531\nslow hold 0.3120\nfast setup 799.6012\nfast hold 0.1.1\n",
    "slow setup 799.5531\nslow hold nan\nfast setup 799.6012\nfast hold 0.1135\n",
    "slow setup 1000000043329398871556523614962693701632.0000\nslow hold 0.3120\n"
    "fast setup 799.6012\nfast hold 0.1135\n",
    "slow setup 799.5531\nslow hold 0.3120\nslow hold 0.5000\nfast setup 1.0\nfast hold 0.1\n",
    "worst slack max 799.55\n",
])
def test_garbled_corner_report(tmp_path, text):
    with pytest.raises(run_flow.ReportError):
        run_flow.read_corner_slacks(write(tmp_path, text))


@pytest.mark.parametrize("text", [
    "",
    "{",
    "[]",
    '{"detailedroute__route__drc_errors__iter:0": 0}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 0.5}',
])
def test_garbled_route_report(tmp_path, text):
    with pytest.raises(run_flow.ReportError):
        run_flow.read_route_violations(write(tmp_path, text, "route.json"))


# Printed figures

def work_folder(tmp_path):
    reports = tmp_path / "reports" / "ihp-sg13g2" / "joitrim_ctrl" / "base"
    logs = tmp_path / "logs" / "ihp-sg13g2" / "joitrim_ctrl" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    return reports, logs


def test_prints_three_figures(tmp_path, capsys):
    reports, logs = work_folder(tmp_path)
    shutil.copy(CASES / "flow_corner_slack.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "flow_5_2_route.json", logs / "5_2_route.json")
    assert run_flow.print_figures(tmp_path) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 3",
        "setup_slack_ns = 799.5531",
        "hold_slack_ns = 0.1135",
    ]


def test_missing_report_prints_no_figure(tmp_path, capsys):
    reports, logs = work_folder(tmp_path)
    shutil.copy(CASES / "flow_5_2_route.json", logs / "5_2_route.json")
    assert run_flow.print_figures(tmp_path) != 0
    assert capsys.readouterr().out.splitlines() == ["route_violations = 3"]


def test_missing_route_report_prints_no_count(tmp_path, capsys):
    reports, logs = work_folder(tmp_path)
    shutil.copy(CASES / "flow_corner_slack.rpt", reports / "6_corner_slack.rpt")
    assert run_flow.print_figures(tmp_path) != 0
    out = capsys.readouterr().out
    assert "route_violations" not in out
    assert "hold_slack_ns = 0.1135" in out

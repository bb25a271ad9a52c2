import json
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import run_cost  # noqa: E402


def run_folder(folder, start, seconds):
    folder.mkdir(parents=True)
    for name, time in (("run.sp", start), ("run.log", start + seconds)):
        (folder / name).write_text("x")
        os.utime(folder / name, (time, time))


def configuration(tmp_path, lvs=2.0):
    folder = tmp_path / "block"
    run_folder(folder / "spec/offset/tt_sample_1", 1000.0, 30.0)
    run_folder(folder / "spec/offset/tt_sample_2", 1000.0, 90.0)
    run_folder(folder / "spec/delay/ss_cold", 1000.0, 6.0)
    (folder / "report.json").write_text(json.dumps({"checks": {"lvs": {"seconds": lvs}, "spec": {"seconds": 95}}}))
    return folder


def test_known_costs(tmp_path):
    rows = {item: (runs, seconds) for item, runs, seconds in run_cost.configuration(configuration(tmp_path))}
    assert rows["bench offset"] == (2, pytest.approx(120.0))
    assert rows["bench delay"] == (1, pytest.approx(6.0))
    assert rows["lvs"] == (1, 2.0)


def test_links_are_left_out(tmp_path):
    folder = configuration(tmp_path)
    image = tmp_path / "image.vvp"
    image.write_text("x")
    os.utime(image, (100.0, 100.0))
    (folder / "spec/delay/ss_cold/cosim1").symlink_to(image)
    rows = {item: seconds for item, _, seconds in run_cost.configuration(folder)}
    assert rows["bench delay"] == pytest.approx(6.0)


def test_table_lists_the_dearest_first_and_the_total(tmp_path):
    configuration(tmp_path)
    lines = run_cost.table(tmp_path, ["block"]).splitlines()
    assert lines[2] == "| block | bench offset | 2 | 2.0 |"
    assert lines[-1] == "| all | | | 2.1 |"


def test_fault_counts_its_build_and_its_run(tmp_path):
    folder = configuration(tmp_path)
    fault = folder / "faults/swapped"
    fault.mkdir(parents=True)
    for name, time in (("build.log.cmd", 500.0), ("build.log", 560.0)):
        (fault / name).write_text("x")
        os.utime(fault / name, (time, time))
    run_folder(fault / "run/spec/offset/tt", 600.0, 30.0)
    (fault / "run/report.json").write_text(json.dumps({"checks": {}}))
    rows = {item: seconds for item, _, seconds in run_cost.configuration(folder)}
    assert rows["fault swapped"] == pytest.approx(90.0)


@pytest.mark.parametrize("damage", ["no report", "garbled report", "empty run"])
def test_unreadable_run_fails(tmp_path, damage):
    folder = configuration(tmp_path)
    if damage == "no report":
        (folder / "report.json").unlink()
    elif damage == "garbled report":
        (folder / "report.json").write_text("{checks")
    else:
        (folder / "spec/delay/tt").mkdir()
    with pytest.raises(run_cost.CostError):
        run_cost.configuration(folder)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(run_cost.CostError):
        run_cost.table(tmp_path, ["nothing"])

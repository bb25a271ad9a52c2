from pathlib import Path

import pytest

from joitrim import faults

CASES = Path(__file__).parent / "cases"
SWITCHES = """.subckt hfcs_switches el out con_a rst_a con_b rst_b vddh vss
xguard el vddh g vss sg13_hv_nmos w=200u l=0.45u ng=20
xa g out con_a rst_a vddh vss hfcs_branch
xb g out con_b rst_b vddh vss hfcs_branch
.ends hfcs_switches
"""
ANALOG = """.subckt joitrim_analog out el hfcs vddh vdd vss
xclock hfcs con_a rst_a con_b rst_b vdd vddh vss hfcs_clock
xstage el out con_a rst_a con_b rst_b vddh vss hfcs_switches
.ends joitrim_analog
"""


def cells():
    return (CASES / "hfcs_branch.spice").read_text()


def case(name):
    return next(item for item in faults.all_cases(cells(), SWITCHES) if item.name == name)


def faulty_body(variant_cells):
    return faults.subckt(variant_cells, faults.FAULTY)


def test_table_lists_each_switch_group_and_the_rest():
    names = [item.name for item in faults.all_cases(cells(), SWITCHES)]
    assert names[:4] == ["guard channel_short", "guard open", "guard gate_drain", "guard gate_source"]
    assert "A xc1..xc2 short" in names and "A xc1..xc2 open" in names
    assert "A xcouple_top short" in names and "A xrestore_top open" in names
    # the driver is behind the coupling capacitor and is not a case of its own
    assert not any("xdrive" in name for name in names)
    assert names[-3:] == ["clock stopped, A conducting", "clock stopped, B conducting", "sink stuck at full scale"]


def test_only_branch_a_gets_the_faulty_copy():
    variant_cells, switches, analog = faults.variant(cells(), SWITCHES, ANALOG, case("A xtop gate_drain"))
    assert "xa g out con_a rst_a vddh vss hfcs_branch_fault" in switches
    assert "xb g out con_b rst_b vddh vss hfcs_branch\n" in switches
    body = faulty_body(variant_cells)
    assert "rfault gate_top g 10" in body
    # the good branch is left as it was
    assert "rfault" not in faults.subckt(variant_cells, "hfcs_branch")
    assert analog == ANALOG


@pytest.mark.parametrize("name, line", [("A xtop channel_short", "rfault g top 10"),
                                        ("A xtop gate_source", "rfault gate_top top 10"),
                                        ("A xc1..xc2 short", "rfault top bottom 10")])
def test_shorts_join_the_right_terminals(name, line):
    body = faulty_body(faults.variant(cells(), SWITCHES, ANALOG, case(name))[0])
    assert line in body


def test_an_open_capacitor_moves_every_tile():
    body = faulty_body(faults.variant(cells(), SWITCHES, ANALOG, case("A xc1..xc2 open"))[0])
    assert "xc1 fault_open bottom cap_cmim" in body and "xc2 fault_open bottom cap_cmim" in body
    assert "rfault fault_open top 1e12" in body


def test_guard_fault_stays_in_the_switches():
    variant_cells, switches, _ = faults.variant(cells(), SWITCHES, ANALOG, case("guard gate_drain"))
    assert "rfault vddh el 10" in switches
    assert faults.FAULTY not in variant_cells


@pytest.mark.parametrize("name, high, low", [("clock stopped, A conducting", ("con_a", "rst_b"), ("con_b", "rst_a")),
                                             ("clock stopped, B conducting", ("con_b", "rst_a"), ("con_a", "rst_b"))])
def test_stopped_clock_holds_one_branch(name, high, low):
    analog = faults.variant(cells(), SWITCHES, ANALOG, case(name))[2]
    assert "hfcs_clock" not in analog
    for node in high:
        assert f"{node} vddh 1k" in analog
    for node in low:
        assert f"{node} vss 1k" in analog


def test_missing_branch_fails():
    with pytest.raises(faults.FaultError):
        faults.all_cases("* nothing here\n", SWITCHES)


def test_missing_switch_fails():
    text = cells().replace("xtop ", "xother ")
    with pytest.raises(faults.FaultError):
        faults.all_cases(text, SWITCHES)

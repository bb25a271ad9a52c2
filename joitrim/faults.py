"""Single-fault variants of the HFCS stage's netlist.

A case faults one element of branch A (a copy of hfcs_branch that only branch A uses), the
guard, the stage's clock outputs or the sink. Shorts are 10 ohm; an open moves the
element's terminal to a node of its own, tied back through 1 Tohm so it is never floating."""

import re
from dataclasses import dataclass

SHORT = "10"
BRANCH = "hfcs_branch"
FAULTY = "hfcs_branch_fault"


class FaultError(ValueError):
    """A netlist that the fault cases cannot be applied to."""


@dataclass(frozen=True)
class Case:
    name: str
    where: str      # "branch", "guard", "clock" or "sink"
    element: str    # instance name, or a capacitor's tile prefix
    kind: str       # channel_short, open, gate_drain, gate_source, short, stopped_a, stopped_b, stuck

    def describe(self):
        words = {
            "channel_short": "channel shorted", "open": "open", "gate_drain": "gate-drain short",
            "gate_source": "gate-source short", "short": "shorted", "stopped_a": "stopped with A conducting",
            "stopped_b": "stopped with B conducting", "stuck": "stuck at full scale",
        }
        return f"{self.element} {words[self.kind]}"


def subckt(text, name):
    """The lines of one subcircuit, from .subckt to .ends, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", joined, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise FaultError(f"no subcircuit {name}")
    return match.group(0)


def instances(body):
    """Instance lines of a subcircuit body: name -> (nodes, model)."""
    found = {}
    for line in body.splitlines()[1:-1]:
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*") or not fields[0].lower().startswith("x"):
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        found[fields[0]] = (nodes[:-1], nodes[-1])
    return found


def branch_cases(body, switches):
    """Cases of branch A: the named switches, every MIM group and every restore resistor."""
    cases = []
    devices = instances(body)
    for name in switches:
        if name not in devices:
            raise FaultError(f"no switch {name} in {BRANCH}")
        cases += [Case(f"A {name} {kind}", "branch", name, kind)
                  for kind in ("channel_short", "open", "gate_drain", "gate_source")]
    groups = {}
    for name, (nodes, model) in devices.items():
        if model in ("cap_cmim", "rhigh", "rppd"):
            groups.setdefault((tuple(nodes[:2]), model), []).append(name)
    for (nodes, model), names in sorted(groups.items(), key=lambda item: item[1][0]):
        label = names[0] if len(names) == 1 else f"{names[0]}..{names[-1]}"
        cases += [Case(f"A {label} {kind}", "branch", label, kind) for kind in ("short", "open")]
    return cases


def fault_lines(body, case):
    """The branch or guard body with the case's fault applied."""
    devices = instances(body)
    lines = body.splitlines()
    if case.kind in ("short", "open"):
        names = _group(devices, case.element)
        nodes = devices[names[0]][0]
        if case.kind == "short":
            return _add(lines, f"rfault {nodes[0]} {nodes[1]} {SHORT}")
        opened = [_rename(line, names, 1, nodes[0], "fault_open") for line in lines]
        return _add(opened, f"rfault fault_open {nodes[0]} 1e12")
    if case.element not in devices:
        raise FaultError(f"no device {case.element}")
    drain, gate, source = devices[case.element][0][:3]
    if case.kind == "channel_short":
        return _add(lines, f"rfault {drain} {source} {SHORT}")
    if case.kind == "gate_drain":
        return _add(lines, f"rfault {gate} {drain} {SHORT}")
    if case.kind == "gate_source":
        return _add(lines, f"rfault {gate} {source} {SHORT}")
    if case.kind == "open":
        opened = [_rename(line, [case.element], 1, drain, "fault_open") for line in lines]
        return _add(opened, f"rfault fault_open {drain} 1e12")
    raise FaultError(f"unknown fault {case.kind}")


def _group(devices, label):
    first, _, last = label.partition("..")
    if first not in devices:
        raise FaultError(f"no element {first}")
    if not last:
        return [first]
    prefix = re.match(r"(.*?)\d+$", first).group(1)
    low, high = int(first[len(prefix):]), int(last[len(prefix):])
    return [f"{prefix}{index}" for index in range(low, high + 1)]


def _add(lines, line):
    return lines[:-1] + [line, lines[-1]]


def _rename(line, names, position, node, new):
    fields = line.split()
    if fields and fields[0] in names:
        if fields[position] != node:
            raise FaultError(f"{fields[0]}: terminal {position} is {fields[position]}, not {node}")
        fields[position] = new
        return " ".join(fields)
    return line


def variant(cells, switches, analog, case):
    """Netlist texts (cells, switches, analog) with the case applied.

    cells holds hfcs_branch, switches the hfcs_switches subcircuit and analog the
    joitrim_analog subcircuit, each as text."""
    if case.where == "branch":
        body = subckt(cells, BRANCH)
        faulty = "\n".join(fault_lines(body, case)).replace(f".subckt {BRANCH} ", f".subckt {FAULTY} ", 1)
        cells = cells + "\n" + faulty + "\n"
        switches, count = re.subn(rf"^(xa\s.*\s){BRANCH}\s*$", rf"\1{FAULTY}", switches, flags=re.MULTILINE)
        if count != 1:
            raise FaultError("no branch A instance in hfcs_switches")
    elif case.where == "guard":
        body = subckt(switches, "hfcs_switches")
        switches = switches.replace(body, "\n".join(fault_lines(body, case)))
    elif case.where == "clock":
        conducting = "a" if case.kind == "stopped_a" else "b"
        resetting = "b" if conducting == "a" else "a"
        frozen = (f"* clock outputs frozen, each held at a rail through 1 kohm\n"
                  f"rstuck1 con_{conducting} vddh 1k\nrstuck2 rst_{resetting} vddh 1k\n"
                  f"rstuck3 con_{resetting} vss 1k\nrstuck4 rst_{conducting} vss 1k")
        analog, count = re.subn(r"^xclock\s.*hfcs_clock\s*$", frozen, analog, flags=re.MULTILINE)
        if count != 1:
            raise FaultError("no hfcs_clock instance in joitrim_analog")
    elif case.where != "sink":
        raise FaultError(f"unknown place {case.where}")
    return cells, switches, analog


def all_cases(cells, switches):
    """Every case of the table, in the table's order."""
    cases = [Case(f"guard {kind}", "guard", "xguard", kind)
             for kind in ("channel_short", "open", "gate_drain", "gate_source")]
    cases += branch_cases(subckt(cells, BRANCH), ("xtop", "xbottom", "xreset"))
    cases += [Case("clock stopped, A conducting", "clock", "clock", "stopped_a"),
              Case("clock stopped, B conducting", "clock", "clock", "stopped_b"),
              Case("sink stuck at full scale", "sink", "sink", "stuck")]
    return cases

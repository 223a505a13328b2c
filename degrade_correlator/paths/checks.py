"""Reads OpenSTA's verbose pulse-width report and picks each check from the run whose latency
sits on the check's opening edge.

A report is read line by line against the one layout OpenSTA 3.1 prints, so a line that fits no
place of it, or a check that lacks a line, fails the report.
"""

import re
from dataclasses import dataclass

from . import sta, trees

PS_PER_NS = 1000.0
PIN_EDGES = {"high": "rise", "low": "fall"}
FLIP = {"rise": "fall", "fall": "rise"}

# OpenSTA rounds each printed figure to 0.05 ps, so a sum of two may be off by 0.1 ps
ROUNDING_PS = 0.1 + 1e-6

NUMBER = r"(-?\d+\.\d+)"
LAYOUT = (
    ("pin", re.compile(r"Pin: (\S+)")),
    ("check", re.compile(r"Check: sequential_clock_pulse_width")),
    ("blank", re.compile(r"")),
    ("header", re.compile(r"Delay\s+Time\s+Description")),
    ("rule", re.compile(r"-{20,}")),
    ("open_edge", re.compile(rf"{NUMBER}\s+{NUMBER}\s+clock (\S+) \((rise|fall) edge\)")),
    ("open_network", re.compile(rf"{NUMBER}\s+{NUMBER}\s+clock network delay \((propagated|ideal)\)")),
    ("open_pin", re.compile(rf"{NUMBER}\s+{NUMBER}\s+(\S+)")),
    ("open_arrival", re.compile(rf"{NUMBER}\s+open edge arrival time")),
    ("blank", re.compile(r"")),
    ("close_edge", re.compile(rf"{NUMBER}\s+{NUMBER}\s+clock (\S+) \((rise|fall) edge\)")),
    ("close_network", re.compile(rf"{NUMBER}\s+{NUMBER}\s+clock network delay \((propagated|ideal)\)")),
    ("close_pin", re.compile(rf"{NUMBER}\s+{NUMBER}\s+(\S+)")),
    ("reconvergence", re.compile(rf"{NUMBER}\s+{NUMBER}\s+clock reconvergence pessimism")),
    ("close_arrival", re.compile(rf"{NUMBER}\s+close edge arrival time")),
    ("rule", re.compile(r"-{20,}")),
    ("required", re.compile(rf"{NUMBER}\s+required pulse width \((high|low)\)")),
    ("actual", re.compile(rf"{NUMBER}\s+actual pulse width")),
    ("rule", re.compile(r"-{20,}")),
    ("slack", re.compile(rf"{NUMBER}\s+slack \((MET|VIOLATED)\)")),
)


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Check:
    """One pulse-width check of one run, times in ps."""

    run: str
    pin: str
    level: str
    source_edge: str
    open_ps: float
    close_ps: float
    reconvergence_ps: float
    width_ps: float
    actual_ps: float
    slack_ps: float

    @property
    def key(self):
        return self.pin, self.level


def _ps(text):
    return round(float(text) * PS_PER_NS, 4)


def _near(a, b):
    return abs(a - b) <= ROUNDING_PS


def _check(run, fields, where):
    pin = fields["pin"][0]
    if fields["open_pin"][2] != pin or fields["close_pin"][2] != pin:
        raise CheckError(f"{where}: the arrival lines name {fields['open_pin'][2]} and {fields['close_pin'][2]}, "
                         f"not {pin}")
    if fields["open_network"][2] != "propagated" or fields["close_network"][2] != "propagated":
        raise CheckError(f"{where}: {pin} has an ideal clock; every run propagates it")
    if fields["open_edge"][3] == fields["close_edge"][3]:
        raise CheckError(f"{where}: {pin} opens and closes on the same source edge")
    check = Check(run=run, pin=pin, level=fields["required"][1], source_edge=fields["open_edge"][3],
                  open_ps=_ps(fields["open_arrival"][0]), close_ps=_ps(fields["close_arrival"][0]),
                  reconvergence_ps=_ps(fields["reconvergence"][0]), width_ps=_ps(fields["required"][0]),
                  actual_ps=_ps(fields["actual"][0]), slack_ps=_ps(fields["slack"][0]))

    # the report's own sums, which a garbled figure breaks
    sums = {
        "open network delay": (_ps(fields["open_edge"][1]) + _ps(fields["open_network"][0]),
                               _ps(fields["open_network"][1])),
        "open pin": (_ps(fields["open_network"][1]) + _ps(fields["open_pin"][0]), _ps(fields["open_pin"][1])),
        "close network delay": (_ps(fields["close_edge"][1]) + _ps(fields["close_network"][0]),
                                _ps(fields["close_network"][1])),
        "close pin": (_ps(fields["close_network"][1]) + _ps(fields["close_pin"][0]), _ps(fields["close_pin"][1])),
        "open edge arrival": (_ps(fields["open_pin"][1]), check.open_ps),
        "close edge arrival": (_ps(fields["reconvergence"][1]), check.close_ps),
        "reconvergence line": (_ps(fields["close_pin"][1]) + check.reconvergence_ps, check.close_ps),
        "actual width": (check.close_ps - check.open_ps, check.actual_ps),
        "slack": (check.actual_ps - check.width_ps, check.slack_ps),
    }
    for name, (expected, read) in sums.items():
        if not _near(expected, read):
            raise CheckError(f"{where}: {pin} {check.level}: {name} reads {read:g} ps where its terms give "
                             f"{expected:g} ps")
    if check.reconvergence_ps <= 0:
        raise CheckError(f"{where}: {pin} {check.level} has no reconvergence credit; the SDC's derates give every "
                         "clock path one")
    if (check.slack_ps < 0) != (fields["slack"][1] == "VIOLATED"):
        raise CheckError(f"{where}: {pin} {check.level}: slack {check.slack_ps:g} ps is marked {fields['slack'][1]}")
    return check


def read(text, run, where):
    """Every check of one report, in the order printed; a report without checks fails."""
    found, fields, place = [], {}, 0
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if place == 0 and not stripped:
            continue
        name, pattern = LAYOUT[place]
        match = pattern.fullmatch(stripped)
        if not match:
            expected = "the start of a check" if place == 0 else f"the {name.replace('_', ' ')} line"
            raise CheckError(f"{where}:{number}: expected {expected}, read {stripped!r}")
        fields[name] = match.groups()
        place += 1
        if place == len(LAYOUT):
            found.append(_check(run, fields, f"{where}:{number}"))
            fields, place = {}, 0
    if place:
        raise CheckError(f"{where}: the report ends inside the check of {fields['pin'][0]} "
                         f"before its {LAYOUT[place][0].replace('_', ' ')} line")
    if not found:
        raise CheckError(f"{where}: the report holds no pulse-width check")
    keys = [check.key for check in found]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise CheckError(f"{where}: {', '.join(f'{p} {l}' for p, l in repeated)} reported twice")
    return found


def expected(sinks, levels):
    """{(pin, level): sink} of every check the tree should report, from the sinks the clock
    reaches and the levels our Liberty gives each (cell, pin)."""
    return {(sink.name, level): sink for sink in sinks for level in levels[(sink.cell, sink.pin)]}


def expected_sets(instances, levels):
    """The checks of the runs with CLK to GCLK kept, of the runs with it disabled, and the checks
    the tree's rows come from: the gates' own CLK from the disabled runs, the rest from the kept."""
    pins = set(levels)
    reached = expected(trees.sinks(instances, pins), levels)
    kept = {key: sink for key, sink in reached.items() if sink.cell != trees.GATE}
    disabled = expected(trees.sinks(instances, pins, through_gates=False), levels)
    wanted = dict(kept)
    wanted.update({key: sink for key, sink in disabled.items() if sink.cell == trees.GATE})
    return kept, disabled, wanted


def compare(found, wanted, where):
    """Fails with the names that differ when a run reports another set of checks."""
    reported = {check.key for check in found}
    missing = sorted(set(wanted) - reported)
    extra = sorted(reported - set(wanted))
    if missing or extra:
        said = []
        if missing:
            said.append("missing " + ", ".join(f"{pin} {level}" for pin, level in missing))
        if extra:
            said.append("not expected " + ", ".join(f"{pin} {level}" for pin, level in extra))
        raise CheckError(f"{where}: {'; '.join(said)}")


def opening_source_edge(sink, level):
    """The source edge that opens a pulse at the pin, after the inversions on its way."""
    edge = PIN_EDGES[level]
    return FLIP[edge] if sink.inversions % 2 else edge


@dataclass(frozen=True)
class Row:
    tree: str
    pin: str
    cell: str
    level: str
    source_edge: str
    pin_edge: str
    run: str
    latency_ps: float
    open_ps: float
    close_ps: float
    reconvergence_ps: float
    width_ps: float
    actual_ps: float
    slack_ps: float


def choose(tree, reports, wanted, latency_ps):
    """One row per expected check: a clock gate's own pin from the disabled runs, every other pin
    from the kept ones, each from the run whose latency sits on its opening source edge.

    `reports` maps each run name to its checks by key. The chosen run must differ from its plain
    twin by the latency on the opening arrival and by nothing on the closing one."""
    rows = []
    for key, sink in wanted.items():
        pin, level = key
        disabled = sink.cell == trees.GATE
        edge = opening_source_edge(sink, level)
        twin = sta.Run("plain", disabled).name
        name = sta.Run(edge, disabled).name
        for run in (name, twin):
            if run not in reports:
                raise CheckError(f"tree {tree}: no {run} run for {pin} {level}")
            if key not in reports[run]:
                raise CheckError(f"tree {tree}: the {run} run has no check of {pin} {level}")
        chosen, plain = reports[name][key], reports[twin][key]
        if chosen.source_edge != edge or plain.source_edge != edge:
            raise CheckError(f"tree {tree}: {pin} {level} opens on the source's {chosen.source_edge} edge in the "
                             f"report, and on its {edge} edge after {sink.inversions} inversions in the netlist")
        if not (_near(chosen.open_ps - plain.open_ps, latency_ps) and _near(chosen.close_ps, plain.close_ps)):
            raise CheckError(f"tree {tree}: {pin} {level}: the {name} run moves the opening arrival by "
                             f"{chosen.open_ps - plain.open_ps:g} ps and the closing one by "
                             f"{chosen.close_ps - plain.close_ps:g} ps against the {twin} run, where the latency "
                             f"of {latency_ps:g} ps belongs on the opening edge alone")
        rows.append(Row(tree=tree, pin=pin, cell=sink.cell, level=level, source_edge=edge,
                        pin_edge=PIN_EDGES[level], run=name, latency_ps=latency_ps, open_ps=chosen.open_ps,
                        close_ps=chosen.close_ps, reconvergence_ps=chosen.reconvergence_ps,
                        width_ps=chosen.width_ps, actual_ps=chosen.actual_ps, slack_ps=chosen.slack_ps))
    return rows

"""Reads OpenSTA's verbose pulse-width report and picks each check from the run whose latency
sits on the check's opening edge.

A report is read line by line against the one layout OpenSTA 3.1 prints, so a line that fits no
place of it, or a check that lacks a line, fails the report.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import cells, files, pending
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
    if check.width_ps < 0:
        raise CheckError(f"{where}: {pin} {check.level} requires a negative width, {check.width_ps:g} ps")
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


def planned_levels():
    """{(cell, pin): levels} of every pulse-width arc in the cells' own plans, which set the checks a
    tree must report whatever the library under test holds."""
    found = {}
    for plan in cells.CELLS.values():
        for arc in plan.arcs:
            found.setdefault((plan.name, arc.pin), set()).add(arc.level)
    return {key: tuple(level for level in PIN_EDGES if level in value) for key, value in found.items()}


def unwritten(expected_checks, library_levels):
    """The expected checks whose arc the library lacks, so OpenSTA cannot report them."""
    return {key: sink for key, sink in expected_checks.items()
            if key[1] not in library_levels.get((sink.cell, sink.pin), ())}


def excuse(missing, corner, rows, tree):
    """{key: reason} of the pending rows that name each missing arc exactly; an arc they do not
    name fails the tree."""
    reasons, unlisted = {}, []
    for (pin, level), sink in sorted(missing.items()):
        key = pending.arc_key(sink.cell, corner, f"{sink.pin}_{level}")
        reason = pending.reason(rows, key)
        if reason is None:
            unlisted.append(f"{pin} {level} ({key})")
        else:
            reasons[(pin, level)] = f"{key} in signoff/pending: {reason}"
    if unlisted:
        raise CheckError(f"tree {tree} at {corner}: the library lacks the pulse-width arc of "
                         f"{', '.join(unlisted)}, which signoff/pending does not name")
    return reasons


@dataclass(frozen=True)
class Arrivals:
    """OpenSTA's arrivals and slews at one sink pin, in ps, with the source edge times in them."""

    pin: str
    max_rise_ps: float
    min_rise_ps: float
    max_fall_ps: float
    min_fall_ps: float
    slew_rise_ps: float
    slew_fall_ps: float

    def latest(self, edge):
        return self.max_rise_ps if edge == "rise" else self.max_fall_ps

    def earliest(self, edge):
        return self.min_rise_ps if edge == "rise" else self.min_fall_ps


def read_arrivals(path, pins):
    """{pin: Arrivals} of one run, which must give every pin asked once and nothing else."""
    path = Path(path)
    text = files.read_text(path, "arrivals", CheckError)
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        where = f"{path}:{number}"
        if len(fields) != 7:
            raise CheckError(f"{where}: expected a pin and six figures, read {line.strip()!r}")
        try:
            figures = [float(value) * PS_PER_NS for value in fields[1:]]
        except ValueError:
            figures = []
        if len(figures) != 6 or not all(math.isfinite(value) for value in figures):
            raise CheckError(f"{where}: {fields[0]} has a figure that is not a number: {line.strip()!r}")
        if fields[0] in found:
            raise CheckError(f"{where}: {fields[0]} appears twice")
        found[fields[0]] = Arrivals(fields[0], *(round(value, 4) for value in figures))
    missing, extra = sorted(set(pins) - set(found)), sorted(set(found) - set(pins))
    if missing or extra:
        said = ([f"no arrivals of {', '.join(missing)}"] if missing else []) + (
            [f"arrivals of {', '.join(extra)} not asked"] if extra else [])
        raise CheckError(f"{path}: {'; '.join(said)}")
    return found


def expected(sinks, levels):
    """{(pin, level): sink} of every check the tree should report, from the sinks the clock
    reaches and the levels given for each (cell, pin)."""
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
    """One check of a tree. A check whose arc the library lacks carries OpenSTA's pin arrivals
    without reconvergence credit, no width, actual width or slack, and the reason in its note."""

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
    note: str = ""


def pin_arrivals(arrivals, level, period_ps, where):
    """The latest opening and earliest closing arrival of a pulse at a pin, the closing one in the
    period after the opening."""
    edge = PIN_EDGES[level]
    opening = arrivals.latest(edge)
    closing = arrivals.earliest(FLIP[edge])
    while closing <= opening:
        closing += period_ps
    if closing - opening >= period_ps:
        raise CheckError(f"{where}: {arrivals.pin} {level} closes {closing - opening:g} ps after it opens, "
                         f"beyond the period of {period_ps:g} ps")
    return opening, closing


def _agrees(check, arrivals, period_ps, where):
    """A reported check's arrivals are the pin's own, its closing one before the credit."""
    opening, closing = pin_arrivals(arrivals, check.level, period_ps, where)
    if not (_near(check.open_ps, opening) and _near(check.close_ps - check.reconvergence_ps, closing)):
        raise CheckError(f"{where}: {check.pin} {check.level} opens at {check.open_ps:g} ps and closes at "
                         f"{check.close_ps - check.reconvergence_ps:g} ps before its credit in the report, where "
                         f"the pin's arrivals give {opening:g} and {closing:g} ps")


def choose(tree, reports, wanted, latency_ps, arrivals, period_ps, missing=None):
    """One row per expected check: a clock gate's own pin from the disabled runs, every other pin
    from the kept ones, each from the run whose latency sits on its opening source edge.

    `reports` maps each run name to its checks by key and `arrivals` to its pins' arrivals. The
    chosen run must differ from its plain twin by the latency on the opening arrival and by
    nothing on the closing one. `missing` maps the checks whose arc the library lacks to the
    pending row's reason; they are timed from the arrivals alone."""
    missing = missing or {}
    rows = []
    for key, sink in wanted.items():
        pin, level = key
        disabled = sink.cell == trees.GATE
        edge = opening_source_edge(sink, level)
        twin = sta.Run("plain", disabled).name
        name = sta.Run(edge, disabled).name
        for run in (name, twin):
            if run not in reports or run not in arrivals:
                raise CheckError(f"tree {tree}: no {run} run for {pin} {level}")
            if key not in reports[run] and key not in missing:
                raise CheckError(f"tree {tree}: the {run} run has no check of {pin} {level}")
            if key in reports[run] and key in missing:
                raise CheckError(f"tree {tree}: the {run} run reports {pin} {level}, whose arc the library lacks")
            if pin not in arrivals[run]:
                raise CheckError(f"tree {tree}: the {run} run has no arrivals of {pin}")
            if key in reports[run]:
                _agrees(reports[run][key], arrivals[run][pin], period_ps, f"tree {tree} {run} run")

        if key in missing:
            chosen_open, chosen_close = pin_arrivals(arrivals[name][pin], level, period_ps, f"tree {tree}")
            plain_open, plain_close = pin_arrivals(arrivals[twin][pin], level, period_ps, f"tree {tree}")
        else:
            chosen, plain = reports[name][key], reports[twin][key]
            if chosen.source_edge != edge or plain.source_edge != edge:
                raise CheckError(f"tree {tree}: {pin} {level} opens on the source's {chosen.source_edge} edge in "
                                 f"the report, and on its {edge} edge after {sink.inversions} inversions in the "
                                 "netlist")
            chosen_open, chosen_close = chosen.open_ps, chosen.close_ps
            plain_open, plain_close = plain.open_ps, plain.close_ps
        if not (_near(chosen_open - plain_open, latency_ps) and _near(chosen_close, plain_close)):
            raise CheckError(f"tree {tree}: {pin} {level}: the {name} run moves the opening arrival by "
                             f"{chosen_open - plain_open:g} ps and the closing one by "
                             f"{chosen_close - plain_close:g} ps against the {twin} run, where the latency "
                             f"of {latency_ps:g} ps belongs on the opening edge alone")

        common = dict(tree=tree, pin=pin, cell=sink.cell, level=level, source_edge=edge, pin_edge=PIN_EDGES[level],
                      run=name, latency_ps=latency_ps)
        if key in missing:
            rows.append(Row(**common, open_ps=chosen_open, close_ps=chosen_close, reconvergence_ps=None,
                            width_ps=None, actual_ps=None, slack_ps=None,
                            note=f"no library width, arrivals without credit; {missing[key]}"))
        else:
            rows.append(Row(**common, open_ps=chosen.open_ps, close_ps=chosen.close_ps,
                            reconvergence_ps=chosen.reconvergence_ps, width_ps=chosen.width_ps,
                            actual_ps=chosen.actual_ps, slack_ps=chosen.slack_ps))
    return rows

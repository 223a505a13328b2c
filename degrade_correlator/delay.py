"""Delay and transition tables of one cell at one corner, over input slew and output load.

Each case sets the cell's state through its own inputs and then drives the related pin with
one ramp at the table's slew while the arc's output carries the table's load. A table takes
the slowest case at each point, so a side input that `when` leaves free is timed in its
slowest state. The grid starts on the kit's and gains lines where a probe between points
misses half the proof's bound.
"""

import functools
import json
import math
import re
import shutil
import time
from dataclasses import dataclass, replace
from pathlib import Path

from liberty.parser import LibertyParser

from . import capacitance, cells, deck, files, limits, ngspice, stimulus, tables
from .cache import Cache
from .kit import Kit
from .session import Session

SLEW_TEMPLATE = "TIMING_DELAY_7x7ds1"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
TARGET_SHARE = 0.5
ROUND_LIMIT = 5
INDEX_LIMIT = 14

# the pilot runs coarse and long; it only sizes the step and the window of the grid runs
PILOT_STEP_PS = 20.0
PILOT_SETTLE_PS = 10000.0
STEPS_PER_EDGE = 12
STEP_FLOOR_PS = 0.5
STEP_CAP_PS = 20.0
SETTLE_TRANSITIONS = 4
SETTLE_EXTRA_PS = 100.0
DELAY_FACTOR = 1.2
GAP_FLOOR_PS = 300.0

# a crossing between samples is read on a straight line; fewer samples than this on the
# measured output edge would misread its transition
SAMPLES_PER_TRANSITION = 8

# a rerun halves the step at most once, so no run measures an edge shorter than this
FINEST_STEP_PS = STEP_FLOOR_PS / 2
SMALLEST_TRANSITION_PS = SAMPLES_PER_TRANSITION * FINEST_STEP_PS
BEFORE_SHARE = 0.05
END_SHARE = 0.02
FIELD = re.compile(r"(\w+)=(\S*)")


class DelayError(Exception):
    pass


class CoarseStep(DelayError):
    """A run whose output edge fell between too few steps; it is run again at a finer one."""

    def __init__(self, message, transition_ps):
        super().__init__(message)
        self.transition_ps = transition_ps


@dataclass(frozen=True)
class Timeline:
    start: dict
    edges: dict
    edge_ps: float
    ramp_ps: float


@dataclass(frozen=True)
class Probe:
    number: int
    arc: object
    case: object
    slew_ps: float
    load_ff: float
    step_ps: float
    settle_ps: float
    gap_ps: float
    pilot: bool = False


def timeline(cell, case, slew_ps, corner, gap_ps=stimulus.GAP_PS):
    missing = set(cell.inputs) - set(case.start)
    if missing:
        raise DelayError(f"{cell.name} {case.name}: no start level for {', '.join(sorted(missing))}")
    levels = case.levels_before_edge()
    if levels[case.pin] == case.level:
        raise DelayError(f"{cell.name} {case.name}: {case.pin} is already {case.level} before its edge")
    setup_ramp = stimulus.ramp_ps(corner.kit_slews_ps[0], corner)
    edges = {pin: [] for pin in cell.inputs}
    current = dict(case.start)
    for number, (pin, level) in enumerate(case.writes, start=1):
        if current[pin] == level:
            raise DelayError(f"{cell.name} {case.name}: write {number} leaves {pin} at {level}")
        edges[pin].append(stimulus.Edge(gap_ps * number, level, setup_ramp))
        current[pin] = level
    edge_ps = gap_ps * (len(case.writes) + 1)
    ramp = stimulus.ramp_ps(slew_ps, corner)
    edges[case.pin].append(stimulus.Edge(edge_ps, case.level, ramp))
    return Timeline(dict(case.start), {p: tuple(e) for p, e in edges.items()}, edge_ps, ramp)


def slot_counts(cell, corner):
    slew = corner.kit_slews_ps[0]
    return stimulus.slot_count([timeline(cell, case, slew, corner) for arc in cell.delays for case in arc.cases])


def slew_index_ps(corner):
    templates = [g for g in corner.header.get_groups("lu_table_template") if g.args == [SLEW_TEMPLATE]]
    if len(templates) != 1:
        raise DelayError(f"{corner.liberty}: no {SLEW_TEMPLATE} template to take the slews from")
    try:
        index = [float(v) for v in templates[0].get_array("index_1").flatten()]
    except Exception as error:
        raise DelayError(f"{corner.liberty}: cannot read the {SLEW_TEMPLATE} slews: {error}") from None
    scale = corner.time_unit_s / 1e-12
    return [round(v * scale, 6) for v in index]


@functools.lru_cache(maxsize=None)
def _shipped_cells(path, names):
    parser = LibertyParser()
    parser.set_cell_name_filter(lambda name: name in names)
    try:
        library = parser.parse_liberty(Path(path).read_text())
    except Exception as error:
        raise DelayError(f"{path}: cannot parse the shipped Liberty: {error}") from None
    return {group.args[0].strip('"'): group for group in library.get_groups("cell")}


def load_index_ff(corner, cell_name, output):
    """The load index of the shipped tables of one output, only the index and never a value."""
    shipped = _shipped_cells(str(corner.liberty), tuple(sorted(cells.CELLS)))
    if cell_name not in shipped:
        raise DelayError(f"{corner.liberty} has no cell {cell_name}")
    for pin in shipped[cell_name].get_groups("pin"):
        if pin.args[0].strip('"') != output:
            continue
        for timing in pin.get_groups("timing"):
            for table in timing.groups:
                if table.group_name == "cell_rise" or table.group_name == "cell_fall":
                    try:
                        index = [float(v) for v in table.get_array("index_2").flatten()]
                    except Exception as error:
                        raise DelayError(f"{corner.liberty}: {cell_name} {output}: cannot read index_2: "
                                         f"{error}") from None
                    scale = corner.capacitance_unit_f / 1e-15
                    return [round(v * scale, 6) for v in index]
    raise DelayError(f"{corner.liberty}: {cell_name} pin {output} has no delay table to take the loads from")


def _alter(values):
    return "\n".join(f"alterparam {name.lower()} = {value:.6f}" if isinstance(value, float)
                     else f"alterparam {name.lower()} = {value}" for name, value in values.items())


def _load_name(pin):
    return f"load_{pin.lower()}"


def session_deck(cell, corner, kit, netlist, ports):
    counts = slot_counts(cell, corner)
    first = timeline(cell, cell.delays[0].cases[0], corner.kit_slews_ps[0], corner)
    values = stimulus.slot_values(first, counts)
    smallest = capacitance.smallest_load_f(corner) / 1e-15
    values.update({_load_name(pin): smallest for pin in cell.outputs})
    return deck.fill(
        deck.template("session.sp"),
        title=f"delay and transition of {cell.name} at {corner.name}",
        header=deck.header(kit, corner, netlist),
        nominal_width="0",
        parameters=".param " + " ".join(f"{k}={v:.6f}" if isinstance(v, float) else f"{k}={v}"
                                        for k, v in values.items()),
        sources="\n".join(stimulus.source_lines(counts)),
        ports=" ".join(ports),
        cell=cell.name,
        loads="\n".join(f"cload_{pin.lower()} {pin} 0 {{{_load_name(pin)}*1f}}" for pin in cell.outputs),
    )


def _sense(level):
    return "rise" if level else "fall"


def probe_block(cell, probe, corner, counts):
    """Control commands of one transient: the edge, then the output's crossings and rails."""
    line = timeline(cell, probe.case, probe.slew_ps, corner, probe.gap_ps)
    output = probe.arc.output
    after = probe.case.outputs[output]
    vdd = corner.vdd
    lower = corner.thresholds["slew_lower_threshold_pct_rise"] / 100.0 * vdd
    upper = corner.thresholds["slew_upper_threshold_pct_rise"] / 100.0 * vdd
    middle = corner.delay_fraction * vdd
    smallest = capacitance.smallest_load_f(corner) / 1e-15
    values = stimulus.slot_values(line, counts)
    values.update({_load_name(pin): probe.load_ff if pin == output else smallest for pin in cell.outputs})
    start = deck.seconds(line.edge_ps - 1.0)
    stop = line.edge_ps + line.ramp_ps + probe.settle_ps
    sense = _sense(after)
    return "\n".join([
        f"* probe {probe.number} {probe.arc.name} {probe.case.name} slew {probe.slew_ps:g} ps load {probe.load_ff:g} fF",
        _alter(values),
        "reset",
        f"tran 1p {deck.seconds(stop)} 0 {deck.seconds(probe.step_ps)}",
        f"meas tran tin when v({probe.case.pin})={middle:g} {_sense(probe.case.level)}=1 from={start}",
        f"meas tran tout when v({output})={middle:g} {sense}=1 from={start}",
        f"meas tran tlow when v({output})={lower:g} {sense}=1 from={start}",
        f"meas tran thigh when v({output})={upper:g} {sense}=1 from={start}",
        f"meas tran vbefore find v({output}) at={start}",
        f"meas tran vend find v({output}) at={deck.seconds(stop - 1.0)}",
        f"echo delay probe={probe.number} tin=$&tin tout=$&tout tlow=$&tlow thigh=$&thigh "
        f"before=$&vbefore end=$&vend",
        "destroy all",
    ])


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise DelayError(f"cannot read {what} {text!r}")
    return value


def read_probes(output, probes, corner, coarse=None):
    """Delay and transition in ps of every probe, each checked against its rails and step.

    A probe whose output edge holds too few steps goes into coarse, with its transition, when
    coarse is given, and is an error otherwise.
    """
    printed = {}
    for line in output.splitlines():
        if not line.startswith("delay probe="):
            continue
        fields = dict(FIELD.findall(line))
        text = fields.get("probe", "")
        if not text.isdigit():
            raise DelayError(f"cannot read the probe number {text!r}")
        number = int(text)
        if number in printed:
            raise DelayError(f"probe {number} is printed twice")
        printed[number] = fields
    figures = {}
    for probe in probes:
        where = f"{probe.arc.name} {probe.case.name} at {probe.slew_ps:g} ps and {probe.load_ff:g} fF"
        if probe.number not in printed:
            raise DelayError(f"ngspice printed no delay for {where}")
        fields = printed[probe.number]
        got = {key: _number(fields.get(key, ""), f"{key} of {where}")
               for key in ("tin", "tout", "tlow", "thigh", "before", "end")}
        try:
            figures[probe.number] = judge(probe, got, corner, where)
        except CoarseStep as error:
            if coarse is None:
                raise
            coarse[probe.number] = error.transition_ps
    return figures


def judge(probe, got, corner, where):
    after = probe.case.outputs[probe.arc.output]
    vdd = corner.vdd
    if abs(got["before"] - (1 - after) * vdd) > BEFORE_SHARE * vdd:
        raise DelayError(f"{where}: {probe.arc.output} is at {got['before']:.4f} V before the edge, "
                         f"not near {(1 - after) * vdd:g} V")
    if abs(got["end"] - after * vdd) > END_SHARE * vdd:
        raise DelayError(f"{where}: {probe.arc.output} ends at {got['end']:.4f} V, not within "
                         f"{END_SHARE:.0%} of {after * vdd:g} V; the window is too short")
    delay_ps = (got["tout"] - got["tin"]) / 1e-12
    edge = got["thigh"] - got["tlow"] if after else got["tlow"] - got["thigh"]
    transition_ps = edge / 1e-12 / corner.thresholds["slew_derate_from_library"]
    if transition_ps <= 0:
        raise DelayError(f"{where}: the output crosses its slew thresholds out of order")
    if not probe.pilot and transition_ps < SAMPLES_PER_TRANSITION * probe.step_ps:
        raise CoarseStep(f"{where}: the transition of {transition_ps:.3f} ps holds fewer than "
                         f"{SAMPLES_PER_TRANSITION} steps of {probe.step_ps:.3f} ps", transition_ps)
    return delay_ps, transition_ps


def round_commands(cell, corner, probes):
    counts = slot_counts(cell, corner)
    return "\n".join(probe_block(cell, probe, corner, counts) for probe in probes) + "\n"


def step_ps(transition_ps):
    """Largest time step of a run, from the output's transition alone.

    The input is a straight ramp between breakpoints, so its crossing is read exactly at any
    step; only the output edge needs samples.
    """
    return min(max(transition_ps / STEPS_PER_EDGE, STEP_FLOOR_PS), STEP_CAP_PS)


class Sizing:
    """The slowest cases of each output direction, and the step and window of each grid run,
    from the pilot's delay and transition at each load.

    The pilot times every case at the smallest slew, and where a direction has more than one
    case, at the largest slew too. The grid times each case that has the largest delay or
    transition of its direction at some pilot point, since the slowest side state of a reset
    can change with the slew. Steps and windows come from the smallest slew.
    """

    def __init__(self, arc, loads, pilot):
        self.arc = arc
        self.loads = loads
        self.cases = []
        self.pilot_ps = {}
        smallest = min(slew for _, slew, _ in pilot)
        for direction in arc.directions():
            group = [case for case in arc.cases if _sense(case.outputs[arc.output]) == direction]
            for case in group:
                self.pilot_ps[case.name] = {f"{slew:g}": round(sum(pilot[(case.name, slew, load)][0] for load in loads)
                                                                / len(loads), 3)
                                            for slew in sorted({s for _, s, _ in pilot})
                                            if (case.name, slew, loads[0]) in pilot}
            slowest = set()
            for slew in sorted({s for n, s, _ in pilot if n == group[0].name}):
                for load in loads:
                    for figure in (0, 1):
                        best = None
                        for case in group:
                            if best is None or \
                                    pilot[(case.name, slew, load)][figure] > pilot[(best.name, slew, load)][figure]:
                                best = case
                        slowest.add(best.name)
            self.cases += [case for case in group if case.name in slowest]
        figures = {(name, load): value for (name, slew, load), value in pilot.items() if slew == smallest}
        self.delays = [max(figures[(case.name, load)][0] for case in self.cases) for load in loads]
        self.transitions = [max(figures[(case.name, load)][1] for case in self.cases) for load in loads]
        self.smallest = [min(figures[(case.name, load)][1] for case in self.cases) for load in loads]

    @classmethod
    def from_table(cls, arc, arc_result):
        """Sizing from a written table at its smallest slew, timing every case of the arc.

        A direct run against a table needs no pilot, and its own figures still decide which
        case is the slowest.
        """
        sizing = cls.__new__(cls)
        sizing.arc = arc
        sizing.loads = list(arc_result["loads_ff"])
        sizing.cases = list(arc.cases)
        sizing.pilot_ps = {}
        found = arc_result["tables"]
        delays = [found[name]["values_ps"][0] for name in found if name.startswith("cell_")]
        transitions = [found[name]["values_ps"][0] for name in found if name.endswith("_transition")]
        if not delays or not transitions:
            raise DelayError(f"{arc.name}: the table holds no delay or no transition to size the runs from")
        sizing.delays = [max(column) for column in zip(*delays)]
        sizing.transitions = [max(column) for column in zip(*transitions)]
        sizing.smallest = [min(column) for column in zip(*transitions)]
        return sizing

    def _at(self, values, load):
        load = min(max(load, self.loads[0]), self.loads[-1])
        return tables.interpolate(self.loads, values, load)

    def step(self, load):
        return step_ps(self._at(self.smallest, load))

    def settle(self, ramp, load):
        return (ramp + DELAY_FACTOR * self._at(self.delays, load)
                + SETTLE_TRANSITIONS * self._at(self.transitions, load) + SETTLE_EXTRA_PS)

    def gap(self, corner, load):
        """Time between writes, which switch the loaded output too."""
        return max(GAP_FLOOR_PS, self.settle(stimulus.ramp_ps(corner.kit_slews_ps[0], corner), load))

    def chosen(self):
        return {"cases": [case.name for case in self.cases], "pilot_delay_ps": self.pilot_ps}


class DelayTable:
    """One delay arc: its slew and load indexes and every case's figures at each point.

    Round one measures the kit's grid, the middle of every interval along the first and last
    line of the other index, and the centre of every cell. A middle or centre that the table
    misses by more than half the bound adds a line through it. A centre adds the line across
    the index whose middles on the edge lines miss more.
    """

    def __init__(self, arc, slews, loads, bound, chosen=None):
        self.arc = arc
        self.chosen = chosen
        self.xs = list(slews)
        self.ys = list(loads)
        self.bound = bound
        self.measured = {}
        self.settled = {"x": set(), "y": set()}

    def written(self, point):
        """Each table's value at one point: the slowest case of its direction, with that case."""
        found = {}
        for name in TABLES:
            direction = "rise" if "rise" in name else "fall"
            column = 0 if name.startswith("cell_") else 1
            best = None
            for case in self.arc.cases:
                if _sense(case.outputs[self.arc.output]) != direction or case.name not in self.measured[point]:
                    continue
                value = self.measured[point][case.name][column]
                if best is None or value > best[0]:
                    best = (value, case.name)
            if best is not None:
                found[name] = best
        return found

    def wanted(self):
        """Points to measure next: missing grid points, and the checks of unsettled intervals."""
        found = []
        for x in self.xs:
            for y in self.ys:
                found.append((x, y))
        for a, b in zip(self.xs, self.xs[1:]):
            if (a, b) not in self.settled["x"]:
                found += [(_middle(a, b), y) for y in self.edge_lines(self.ys)]
        for c, d in zip(self.ys, self.ys[1:]):
            if (c, d) not in self.settled["y"]:
                found += [(x, _middle(c, d)) for x in self.edge_lines(self.xs)]
        for a, b in zip(self.xs, self.xs[1:]):
            for c, d in zip(self.ys, self.ys[1:]):
                if (a, b) not in self.settled["x"] or (c, d) not in self.settled["y"]:
                    found.append((_middle(a, b), _middle(c, d)))
        unique = []
        for point in found:
            if point not in self.measured and point not in unique:
                unique.append(point)
        return unique

    @staticmethod
    def edge_lines(index):
        return [index[0], index[-1]]

    def _grid(self, name):
        return [[self.written((x, y))[name][0] for y in self.ys] for x in self.xs]

    def _miss(self, point, grids):
        """Largest share of the tolerance by which the table misses the direct figures at a point."""
        worst = 0.0
        direct = self.written(point)
        for name, grid in grids.items():
            value = direct[name][0]
            interpolated = tables.interpolate_2d(self.xs, self.ys, grid, *point)
            tolerance = TARGET_SHARE * limits.allowed_ps(value, self.bound)
            worst = max(worst, abs(interpolated - value) / tolerance)
        return worst

    def settle(self):
        """Judges every check of the current grid; returns whether a line was added."""
        grids = {name: self._grid(name) for name in self.written((self.xs[0], self.ys[0]))}
        misses = {"x": {}, "y": {}}
        for a, b in zip(self.xs, self.xs[1:]):
            if (a, b) in self.settled["x"]:
                continue
            misses["x"][(a, b)] = max(self._miss((_middle(a, b), y), grids) for y in self.edge_lines(self.ys))
        for c, d in zip(self.ys, self.ys[1:]):
            if (c, d) in self.settled["y"]:
                continue
            misses["y"][(c, d)] = max(self._miss((x, _middle(c, d)), grids) for x in self.edge_lines(self.xs))
        for a, b in zip(self.xs, self.xs[1:]):
            for c, d in zip(self.ys, self.ys[1:]):
                if (a, b) in self.settled["x"] and (c, d) in self.settled["y"]:
                    continue
                if self._miss((_middle(a, b), _middle(c, d)), grids) <= 1.0:
                    continue
                along_x = misses["x"].get((a, b), 0.0)
                along_y = misses["y"].get((c, d), 0.0)
                if along_x >= along_y:
                    misses["x"][(a, b)] = max(along_x, 1.0 + 1e-9)
                else:
                    misses["y"][(c, d)] = max(along_y, 1.0 + 1e-9)
        added = set()
        for axis, index in (("x", self.xs), ("y", self.ys)):
            for interval, share in misses[axis].items():
                if share > 1.0:
                    if len(index) >= INDEX_LIMIT:
                        raise DelayError(f"{self.arc.name}: the {'slew' if axis == 'x' else 'load'} index "
                                         f"would pass {INDEX_LIMIT} points")
                    index.append(_middle(*interval))
                    added.add(axis)
                else:
                    self.settled[axis].add(interval)
            index.sort()

        # a new line crosses every interval of the other index, which is checked again along it
        for axis, other in (("x", "y"), ("y", "x")):
            if axis in added:
                self.settled[other] = set()
        return bool(added)

    def fills(self):
        return [(x, y) for x in self.xs for y in self.ys if (x, y) not in self.measured]

    def _worst_checks(self):
        """Every measured point off the final grid against the final table, the worst per table."""
        grids = {name: self._grid(name) for name in self.written((self.xs[0], self.ys[0]))}
        found = {name: {"count": 0, "worst": None} for name in grids}
        for point in self.measured:
            if point[0] in self.xs and point[1] in self.ys:
                continue
            direct = self.written(point)
            for name, grid in grids.items():
                value = direct[name][0]
                interpolated = tables.interpolate_2d(self.xs, self.ys, grid, *point)
                check = {"slew_ps": point[0], "load_ff": point[1], "direct_ps": round(value, 4),
                         "interpolated_ps": round(interpolated, 4), "error_ps": round(interpolated - value, 4),
                         "tolerance_ps": round(TARGET_SHARE * limits.allowed_ps(value, self.bound), 4)}
                entry = found[name]
                entry["count"] += 1
                if entry["worst"] is None or abs(check["error_ps"]) / check["tolerance_ps"] > \
                        abs(entry["worst"]["error_ps"]) / entry["worst"]["tolerance_ps"]:
                    entry["worst"] = check
        return found

    def result(self):
        grids = {}
        for name in self.written((self.xs[0], self.ys[0])):
            grids[name] = {
                "values_ps": [[round(self.written((x, y))[name][0], 4) for y in self.ys] for x in self.xs],
                "binding_case": [[self.written((x, y))[name][1] for y in self.ys] for x in self.xs],
            }
        return {
            "related_pin": self.arc.related,
            "pin": self.arc.output,
            "timing_type": self.arc.timing_type,
            "timing_sense": self.arc.sense,
            "when": dict(self.arc.when),
            "slews_ps": [round(x, 6) for x in self.xs],
            "loads_ff": [round(y, 6) for y in self.ys],
            "tables": grids,
            "side_states": self.chosen,
            "checks": self._worst_checks(),
            "unsettled": {
                "slew": [[a, b] for a, b in zip(self.xs, self.xs[1:]) if (a, b) not in self.settled["x"]],
                "load": [[c, d] for c, d in zip(self.ys, self.ys[1:]) if (c, d) not in self.settled["y"]],
            },
        }


def _middle(a, b):
    return round((a + b) / 2, 4)


def _round(session, cell, corner, probes):
    """The round's output, and the probes it ran. A round whose transient stopped with a time step
    too small runs once more with every step at RETRY_SHARE of its own: on D to Q of sg13g2_dlhq_1 at
    fast, 1,885 ps and 1 fF, ngspice stopped at the end of the input ramp at a 0.8 ps step and ran
    through at 0.5, 0.7 and 1 ps, with crossings within 0.01 ps of each other."""
    try:
        return session.run(round_commands(cell, corner, probes)), probes
    except ngspice.NgspiceError as error:
        if ngspice.STALLED not in str(error).lower():
            raise
    again = [replace(probe, step_ps=probe.step_ps * ngspice.RETRY_SHARE) for probe in probes]
    return session.run(round_commands(cell, corner, again)), again


def _run(session, cell, corner, probes):
    """Figures of every probe; a probe whose edge held too few steps runs once more at a step
    from its own transition, because the pilot's coarse steps overstate small transitions."""
    coarse = {}
    output, probes = _round(session, cell, corner, probes)
    figures = read_probes(output, probes, corner, coarse)
    if not coarse:
        return figures
    again = [replace(probe, number=number,
                     step_ps=max(FINEST_STEP_PS, min(step_ps(coarse[probe.number]), probe.step_ps / 2)))
             for number, probe in enumerate(p for p in probes if p.number in coarse)]
    output, again = _round(session, cell, corner, again)
    finer = read_probes(output, again, corner)
    for probe, retry in zip((p for p in probes if p.number in coarse), again):
        figures[probe.number] = finer[retry.number]
    return figures


def pilot(session, cell, corner, arc, loads):
    """Coarse figures of every case at every load, keyed by case, slew and load: at the smallest
    slew, which sizes the grid's runs, and at the largest where a direction has a choice of cases."""
    found = {}
    slews = [corner.kit_slews_ps[0]]
    directions = [[c for c in arc.cases if _sense(c.outputs[arc.output]) == d] for d in arc.directions()]
    if any(len(group) > 1 for group in directions):
        slews.append(slew_index_ps(corner)[-1])

    # one round per slew, so the smallest slew's round reads the same as when it ran alone
    for slew in slews:
        probes = [Probe(n, arc, case, slew, load, PILOT_STEP_PS, PILOT_SETTLE_PS, PILOT_SETTLE_PS, pilot=True)
                  for n, (case, load) in enumerate((c, y) for c in arc.cases for y in loads)]
        figures = _run(session, cell, corner, probes)
        found.update({(p.case.name, slew, p.load_ff): figures[p.number] for p in probes})
    return found


def measure(session, cell, corner, arc, points, sizing):
    """Delay and transition of every case of an arc at each (slew, load) point."""
    probes = []
    for x, y in points:
        ramp = stimulus.ramp_ps(x, corner)
        for case in sizing.cases:
            probes.append(Probe(len(probes), arc, case, x, y, sizing.step(y), sizing.settle(ramp, y),
                                sizing.gap(corner, y)))
    figures = _run(session, cell, corner, probes)
    found = {}
    for probe in probes:
        found.setdefault((probe.slew_ps, probe.load_ff), {})[probe.case.name] = figures[probe.number]
    return found


def open_session(cell, corner, kit, folder, cache=None, netlist=None):
    """The delay session of one cell, on the prepared copy of its subcircuit or on a given netlist."""
    ports, subcircuit = kit.subcircuit(cell.name, netlist)
    expected = set(cell.inputs) | set(cell.outputs) | set(capacitance.SUPPLIES)
    if set(ports) != expected:
        raise DelayError(f"{cell.name}: ports {ports} differ from the plan's {sorted(expected)}")
    folder = ngspice.prepare(folder, kit)
    if netlist is None:
        netlist = f"{cell.name}.spice"
        files.write_text(folder / netlist, subcircuit)
    text = session_deck(cell, corner, kit, str(netlist), ports)
    return Session(text, folder, kit, cache=cache, cell_text=subcircuit, name="delay")


def results_header(cell_name, kit, corner):
    """What every results file states first: the cell and the conditions it was run at."""
    return {
        "note": "written by python -m degrade_correlator characterise; rewrite it by running that again",
        "cell": cell_name,
        "corner": corner.name,
        "kit": kit.name,
        "section": corner.section,
        "vdd": corner.vdd,
        "temperature": corner.temperature,
        "ngspice": ngspice.version(),
    }


def characterise(cell_name, corner_name, results_dir, build_dir, kit=None, bound=None):
    kit = kit or Kit()
    bound = bound or limits.arc_bound()
    cell = cells.cell(cell_name)
    if not cell.delays:
        raise DelayError(f"{cell_name} has no delay arcs in its plan")
    corner = kit.corner(corner_name)
    run_folder = Path(build_dir) / "runs" / corner_name / f"{cell_name}.delay"
    if run_folder.exists():
        shutil.rmtree(run_folder)
    cache = Cache(Path(build_dir) / "cache")
    slews = slew_index_ps(corner)
    started = time.monotonic()
    arcs = []
    transients = 0
    with open_session(cell, corner, kit, run_folder, cache=cache) as session:
        for arc in cell.delays:
            loads = load_index_ff(corner, cell_name, arc.output)
            sizing = Sizing(arc, loads, pilot(session, cell, corner, arc, loads))
            transients += len(arc.cases) * len(loads)
            table = DelayTable(arc, slews, loads, bound, sizing.chosen())
            for round_number in range(1, ROUND_LIMIT + 1):
                last = round_number == ROUND_LIMIT
                wanted = table.fills() if last else table.wanted()
                if wanted:
                    table.measured.update(measure(session, cell, corner, arc, wanted, sizing))
                transients += len(wanted) * len(sizing.cases)
                print(f"{cell_name} {corner_name} delay {arc.name} round {round_number}: "
                      f"{len(table.xs)} by {len(table.ys)} points", flush=True)
                if last or not table.settle():
                    break
            arcs.append(table.result())
    results = {
        **results_header(cell_name, kit, corner),
        "delay": arcs,
        "transients": transients,
    }
    out = Path(results_dir) / corner_name / f"{cell_name}.delay.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    files.write_text(out, json.dumps(results, indent=1) + "\n")
    timing = {"seconds": round(time.monotonic() - started, 1), "simulated_rounds": session.simulated,
              "rounds": session.rounds}
    files.write_text(run_folder / "timing.json", json.dumps(timing, indent=1) + "\n")
    return results

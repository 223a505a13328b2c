"""Pulse-width tables and pin capacitances of one cell at one corner, written to results/.

Each pulse-width table starts on the kit's slews. Later rounds add a point at the knee where
the full-swing width overtakes the cell's own width, and test the middle of every interval
against a direct search, adding the point where the table misses half the proof's bound.
"""

import json
import math
import os
import shutil
import tempfile
import time
from pathlib import Path

from . import capacitance, cells, deck, delay, files, limits, ngspice, search, stimulus, tables, workers
from .cache import Cache
from .kit import Kit
from .session import Session

ROUND_LIMIT = 6
SKEW_FILL_ROUNDS = 1
TARGET_SHARE = 0.5
KNEE_SLOPE_LIMIT = 0.9


class CharacteriseError(Exception):
    pass


def load_ff(corner):
    return search.session_load_ff(corner)


class Table:
    """One pulse-width arc: its slew index and every case's outcome at each point."""

    def __init__(self, arc, corner, bound):
        self.arc = arc
        self.corner = corner
        self.bound = bound
        self.points = {}
        self.settled = set()
        self.checks = []

    @property
    def slews(self):
        return sorted(self.points)

    def floor(self, slew):
        return stimulus.floor_ps(slew, self.corner)

    def case_width(self, case, slew):
        return self.points[slew][case].width_ps

    def written(self, slew):
        """Widest case at one slew, with its criterion and case name."""
        return widest(self.points[slew], self.arc.cases)

    def on_floor(self, slew):
        return self.written(slew)[1] == "input_swing"

    def case_on_floor(self, case, slew):
        return self.points[slew][case].criterion == "input_swing"

    def tolerance(self, width):
        return TARGET_SHARE * limits.allowed_ps(width, self.bound)

    def knee_interval(self):
        slews = self.slews
        for a, b in zip(slews, slews[1:]):
            if not self.on_floor(a) and self.on_floor(b):
                return a, b
        return None

    def own_line(self, widths, floored, upto):
        """Last point of the cell's own width up to a slew, with the slope from the point before."""
        own = [s for s in self.slews if s <= upto and not floored(s)]
        width = widths(own[-1])
        slope = 0.0
        if len(own) >= 2:
            slope = max(0.0, (width - widths(own[-2])) / (own[-1] - own[-2]))
        return own[-1], width, slope

    def knee_estimate(self, a, b, margin_share=1e-3):
        """Slew where a straight continuation of the cell's own width meets the full-swing width, kept
        inside the interval by margin_share of its width."""
        start, width, slope = self.own_line(lambda s: self.written(s)[0], self.on_floor, a)
        slope = min(slope, KNEE_SLOPE_LIMIT / self.corner.slew_fraction)
        knee = (width - slope * start) / (1.0 / self.corner.slew_fraction - slope)
        margin = margin_share * (b - a)
        return min(max(knee, a + margin), b - margin)

    def probes(self):
        """Slews to search next, with the kind of each probe.

        A knee probe goes where a straight continuation of the cell's own width meets the
        full-swing width, as long as the table's line across the knee interval misses that
        meeting point by more than the tolerance.
        """
        slews = self.slews
        knee = self.knee_interval()
        found = []
        if knee is not None and knee not in self.settled:
            a, b = knee
            estimate = self.knee_estimate(a, b)
            line = self.written(a)[0] + (self.written(b)[0] - self.written(a)[0]) * (estimate - a) / (b - a)
            meeting = self.floor(estimate)
            if abs(line - meeting) > self.tolerance(meeting):
                found.append((estimate, "knee"))
        for a, b in zip(slews, slews[1:]):
            if (a, b) in self.settled or any(kind == "knee" and a < s < b for s, kind in found):
                continue
            found.append(((a + b) / 2, "midpoint"))
        return found

    def prediction(self, case, slew):
        slews = self.slews
        upper = min(s for s in slews if s > slew)
        lower = max(s for s in slews if s < slew)
        if not self.case_on_floor(case, lower) and self.case_on_floor(case, upper):
            start, width, slope = self.own_line(lambda s: self.case_width(case, s),
                                                lambda s: self.case_on_floor(case, s), lower)
            return max(self.floor(slew), width + slope * (slew - start))
        values = [self.case_width(case, s) for s in slews]
        return max(self.floor(slew), tables.interpolate(slews, values, slew))

    def settle(self, slew, kind, outcomes):
        """Keeps a knee probe, or a midpoint that the table misses; marks the interval held otherwise."""
        slews = self.slews
        lower = max(s for s in slews if s < slew)
        upper = min(s for s in slews if s > slew)
        direct, criterion, case = widest(outcomes, self.arc.cases)
        values = [self.written(s)[0] for s in slews]
        interpolated = tables.interpolate(slews, values, slew)
        error = interpolated - direct
        tolerance = self.tolerance(direct)
        added = kind == "knee" or abs(error) > tolerance
        self.checks.append({
            "slew_ps": round(slew, 6), "kind": kind, "direct_ps": round(direct, 4),
            "interpolated_ps": round(interpolated, 4), "error_ps": round(error, 4),
            "tolerance_ps": round(tolerance, 4), "added": added,
        })
        if added:
            self.points[slew] = outcomes
            self.settled.discard((lower, upper))
        else:
            self.settled.add((lower, upper))

    def result(self):
        slews = self.slews
        written = [self.written(s) for s in slews]
        return {
            "pin": self.arc.pin,
            "level": self.arc.level,
            "when": dict(self.arc.when),
            "slews_ps": [round(s, 6) for s in slews],
            "widths_ps": [round(w, 4) for w, _, _ in written],
            "criteria": [c for _, c, _ in written],
            "binding_case": [n for _, _, n in written],
            "cases": {
                case.name: {
                    "widths_ps": [round(self.points[s][case.name].width_ps, 4) for s in slews],
                    "criteria": [self.points[s][case.name].criterion for s in slews],
                    "trials": [len(self.points[s][case.name].trials) for s in slews],
                }
                for case in self.arc.cases
            },
            "checks": self.checks,
            "unsettled": [[a, b] for a, b in zip(slews, slews[1:]) if (a, b) not in self.settled],
        }


SKEW_BOUND_PS = limits.SKEW_BOUND_PS


class SkewTable:
    """One recovery or removal arc over constrained and related slews.

    Both indexes start on the kit's slews. A later round probes the middle of each unsettled
    interval along the first and last lines of the other index, and the centre of every grid
    cell with an unsettled interval. A middle that the table misses by more than half the
    bound adds its line. A centre that the bilinear table misses by more than that adds the
    line across whichever of its unsettled intervals had the larger miss at its middles, the
    constrained one on a tie, and is not kept as a point. The rest of an added line is filled
    in the round after.
    """

    def __init__(self, arc, corner):
        self.arc = arc
        self.corner = corner
        self.points = {}
        self.xs = list(corner.kit_slews_ps)
        self.ys = list(corner.kit_slews_ps)
        self.settled = {"x": set(), "y": set()}
        self.pending = {}
        self.checks = []
        self.held = {}

    def grid_points(self):
        return [(x, y) for x in self.xs for y in self.ys]

    def first_requests(self):
        """Every kit point, each predicted from neighbours searched earlier in the same round."""
        requests = []
        for case in self.arc.cases:
            numbers = {}
            for i, x in enumerate(self.xs):
                for j, y in enumerate(self.ys):
                    weights = ()
                    if i and j:
                        weights = ((numbers[i - 1, j], 1.0), (numbers[i, j - 1], 1.0), (numbers[i - 1, j - 1], -1.0))
                    elif i:
                        weights = _extrapolation([(numbers[k, 0], self.xs[k]) for k in range(max(0, i - 2), i)], x)
                    elif j:
                        weights = _extrapolation([(numbers[0, k], self.ys[k]) for k in range(max(0, j - 2), j)], y)
                    numbers[i, j] = len(requests)
                    requests.append((self, case, (x, y), None, weights))
        return requests, numbers

    def value(self, case, x, y):
        return self.points[(x, y)][case].width_ps

    def written(self, x, y):
        """Largest case value at one point, with its criterion and case name."""
        return widest(self.points[(x, y)], self.arc.cases)

    def _line(self, case, x=None, y=None):
        if y is not None:
            known = sorted(a for a in self.xs if (a, y) in self.points)
            return known, [self.value(case, a, y) for a in known]
        known = sorted(b for b in self.ys if (x, b) in self.points)
        return known, [self.value(case, x, b) for b in known]

    def _across(self, case, x, y, axis):
        """Value at (x, y) along the axis through the other searched points of that line.

        Between two searched points the line takes a polynomial through up to two of them on
        either side, which follows the bend of these tables where a straight line cuts across it.
        """
        if axis == "x":
            known = sorted(a for a in self.xs if (a, y) in self.points and a != x)
            at, values = x, [self.value(case, a, y) for a in known]
        else:
            known = sorted(b for b in self.ys if (x, b) in self.points and b != y)
            at, values = y, [self.value(case, x, b) for b in known]
        if len(known) < 2:
            return None
        if not known[0] < at < known[-1]:
            return tables.interpolate(known, values, min(max(at, known[0]), known[-1]))
        upper = next(i for i, k in enumerate(known) if k > at)
        chosen = range(max(0, upper - 2), min(len(known), upper + 2))
        return _polynomial([known[i] for i in chosen], [values[i] for i in chosen], at)

    def prediction(self, case, x, y):
        """Interpolation along the fuller of the two lines through the point, corrected by how far
        that interpolation missed at the points already searched on the other line.

        A point of a line added in the last round is predicted from its old neighbours along the
        other axis, plus the misses of its two probes interpolated along the new line, since
        the bend along one axis changes little across the other. A centre lies on no line and
        takes the bilinear value of its cell's corners.
        """
        if x not in self.xs and y not in self.ys:
            return self._centre(case, x, y)
        row = [a for a in self.xs if (a, y) in self.points and a != x]
        column = [b for b in self.ys if (x, b) in self.points and b != y]
        axis = "x" if len(row) >= len(column) else "y"
        base = self._across(case, x, y, axis)
        if base is None:
            raise CharacteriseError(f"{self.arc.name} {case}: no line through ({x:g}, {y:g}) to predict it from")
        misses = []
        for other in (column if axis == "x" else row):
            point = (x, other) if axis == "x" else (other, y)
            across = self._across(case, *point, axis)
            if across is not None:
                misses.append((other, self.value(case, *point) - across))
        if not misses:
            return base
        if len(misses) == 1:
            return base + misses[0][1]
        index, values = [m[0] for m in misses], [m[1] for m in misses]
        at = y if axis == "x" else x
        return base + tables.interpolate(index, values, min(max(at, index[0]), index[-1]))

    def _centre(self, case, x, y):
        """Bilinear value of the cell around (x, y); a corner still to be filled takes its own prediction."""
        if not (self.xs[0] < x < self.xs[-1] and self.ys[0] < y < self.ys[-1]):
            raise CharacteriseError(f"{self.arc.name} {case}: ({x:g}, {y:g}) lies outside the grid")
        a, b = _bracket(self.xs, x)
        c, d = _bracket(self.ys, y)
        corners = [[self.value(case, p, q) if (p, q) in self.points else self.prediction(case, p, q)
                    for q in (c, d)] for p in (a, b)]
        return tables.interpolate_2d((a, b), (c, d), corners, x, y)

    def fills(self):
        """Grid points of added lines that no probe searched yet."""
        found = [(x, y) for x in self.xs for y in self.ys if (x, y) not in self.points]
        self.pending = {point: ("fill", None) for point in found}
        return found

    def probes(self):
        """Points to search next: fills of the grid, the middles of unsettled intervals, then the
        centres of cells with an unsettled interval."""
        found = []
        for x in self.xs:
            for y in self.ys:
                if (x, y) not in self.points:
                    found.append(((x, y), ("fill", None)))
        for axis, index, other in (("x", self.xs, self.ys), ("y", self.ys, self.xs)):
            for a, b in zip(index, index[1:]):
                if (a, b) in self.settled[axis]:
                    continue
                middle = round((a + b) / 2, 3)
                for o in (other[0], other[-1]):
                    point = (middle, o) if axis == "x" else (o, middle)
                    found.append((point, (axis, (a, b))))
        for a, b in zip(self.xs, self.xs[1:]):
            for c, d in zip(self.ys, self.ys[1:]):
                if (a, b) in self.settled["x"] and (c, d) in self.settled["y"]:
                    continue
                centre = (round((a + b) / 2, 3), round((c + d) / 2, 3))
                found.append((centre, ("centre", ((a, b), (c, d)))))
        self.pending = dict(found)
        return [point for point, _ in found]

    def settle(self, found):
        """Takes one round's outcomes: fills go in, and each probed interval is added or settled.

        An interval settles only when neither its middles nor a centre that chose it missed.
        """
        lines, centres = {}, {}
        for point, outcomes in found.items():
            kind, interval = self.pending[point]
            if kind == "fill":
                self.points[point] = outcomes
            elif kind == "centre":
                centres[point] = (interval, outcomes)
            else:
                lines.setdefault((kind, interval), {})[point] = outcomes
        tolerance = TARGET_SHARE * SKEW_BOUND_PS

        misses = {}
        for (axis, (a, b)), probes in sorted(lines.items(), key=lambda item: (item[0][0], item[0][1])):
            worst = 0.0
            for (x, y), outcomes in probes.items():
                direct = widest(outcomes, self.arc.cases)[0]
                ends = [(a, y), (b, y)] if axis == "x" else [(x, a), (x, b)]
                if not all(end in self.points for end in ends):
                    continue
                at = x if axis == "x" else y
                low, high = (self.written(*end)[0] for end in ends)
                interpolated = low + (high - low) * (at - a) / (b - a)
                error = interpolated - direct
                worst = max(worst, abs(error))
                self.checks.append({"axis": axis, "constrained_ps": x, "related_ps": y,
                                    "direct_ps": round(direct, 4), "interpolated_ps": round(interpolated, 4),
                                    "error_ps": round(error, 4)})
            misses[(axis, (a, b))] = worst
        added = {key for key, worst in misses.items() if worst > tolerance}

        grid = self._grid() if centres else None
        for (x, y), (intervals, outcomes) in sorted(centres.items()):
            direct = widest(outcomes, self.arc.cases)[0]
            interpolated = tables.interpolate_2d(self.xs, self.ys, grid, x, y)
            error = interpolated - direct
            self.checks.append({"axis": "centre", "constrained_ps": x, "related_ps": y,
                                "direct_ps": round(direct, 4), "interpolated_ps": round(interpolated, 4),
                                "error_ps": round(error, 4)})
            if abs(error) <= tolerance:
                continue
            open_intervals = [(axis, interval) for axis, interval in zip(("x", "y"), intervals)
                              if interval not in self.settled[axis]]
            added.add(max(open_intervals, key=lambda key: misses.get(key, 0.0)))

        for axis, (a, b) in sorted(set(misses) | added):
            if (axis, (a, b)) in added:
                index = self.xs if axis == "x" else self.ys
                index.append(round((a + b) / 2, 3))
                index.sort()
                self.points.update(lines.get((axis, (a, b)), {}))
            else:
                self.settled[axis].add((a, b))

    def _grid(self):
        """Written values of the whole grid, which every fill of the round must have completed."""
        missing = [(x, y) for x in self.xs for y in self.ys if (x, y) not in self.points]
        if missing:
            raise CharacteriseError(f"{self.arc.name}: no outcome at ({missing[0][0]:g}, {missing[0][1]:g}) "
                                    f"to judge the centres against")
        return [[self.written(x, y)[0] for y in self.ys] for x in self.xs]

    def result(self):
        xs, ys = self.xs, self.ys
        written = [[self.written(x, y) for y in ys] for x in xs]
        result = {
            "pin": self.arc.pin,
            "related_pin": self.arc.related,
            "kind": self.arc.kind,
            **({"table": self.arc.table} if self.arc.kind in ("setup", "hold") else {}),
            "when": dict(self.arc.when),
            "constrained_slews_ps": [round(x, 6) for x in xs],
            "related_slews_ps": [round(y, 6) for y in ys],
            "values_ps": [[round(w, 4) for w, _, _ in row] for row in written],
            "criteria": [[c for _, c, _ in row] for row in written],
            "binding_case": [[n for _, _, n in row] for row in written],
            "span_ps": [[round(self.points[(x, y)][written[i][j][2]].span_ps, 4) for j, y in enumerate(ys)]
                        for i, x in enumerate(xs)],
            "cases": {
                case.name: {
                    "values_ps": [[round(self.value(case.name, x, y), 4) for y in ys] for x in xs],
                    "criteria": [[self.points[(x, y)][case.name].criterion for y in ys] for x in xs],
                    "trials": [[len(self.points[(x, y)][case.name].trials) for y in ys] for x in xs],
                }
                for case in self.arc.cases
            },
            "checks": self.checks,
            "unsettled": {
                "constrained": [[a, b] for a, b in zip(xs, xs[1:]) if (a, b) not in self.settled["x"]],
                "related": [[a, b] for a, b in zip(ys, ys[1:]) if (a, b) not in self.settled["y"]],
            },
        }
        if self.arc.kind not in SETTLED_KINDS:
            return result
        held = {case.name: [[self.held[(x, y)][case.name] for y in ys] for x in xs] for case in self.arc.cases}
        return fold_settled(result, {name: {"values_ps": [[round(o.width_ps, 4) for o in row] for row in grid],
                                            "criteria": [[o.criterion for o in row] for row in grid],
                                            "trials": [[len(o.trials) for o in row] for row in grid]}
                                     for name, grid in held.items()})


# Recovery and setup grow the longer the pin is held, as internal nodes leak, so these are also
# searched from the settled state and the larger value is written. Removal and hold shrink with the
# hold, so the short hold of the search is their worse case.
SETTLED_KINDS = ("recovery", "setup")


def fold_settled(result, held):
    """A recovery or setup table's result with each case searched from the settled state as well;
    every point takes the larger value, and the grid named start says which search gave it."""
    xs, ys = result["constrained_slews_ps"], result["related_slews_ps"]
    if set(held) != set(result["cases"]):
        raise CharacteriseError(f"{result['pin']} {result['kind']}: settled cases {sorted(held)} differ from "
                                f"{sorted(result['cases'])}")
    for name, case in result["cases"].items():
        settled = held[name]
        for key in ("values_ps", "criteria", "trials"):
            if len(settled[key]) != len(xs) or any(len(row) != len(ys) for row in settled[key]):
                raise CharacteriseError(f"{result['pin']} {result['kind']} {name}: settled {key} is not "
                                        f"{len(xs)} by {len(ys)}")
        written = case["values_ps"]
        later = [[settled["values_ps"][i][j] > written[i][j] for j in range(len(ys))] for i in range(len(xs))]
        result["cases"][name] = {
            "values_ps": [[max(a, b) for a, b in zip(row, other)] for row, other in zip(written, settled["values_ps"])],
            "criteria": [[settled["criteria"][i][j] if later[i][j] else case["criteria"][i][j]
                          for j in range(len(ys))] for i in range(len(xs))],
            "start": [["settled" if flag else "written" for flag in row] for row in later],
            "trials": case["trials"],
            "written_ps": written,
            "settled_ps": settled["values_ps"],
            "settled_trials": settled["trials"],
        }
    names = list(result["cases"])
    for i in range(len(xs)):
        for j in range(len(ys)):
            binding = max(names, key=lambda name: (result["cases"][name]["values_ps"][i][j], -names.index(name)))
            result["values_ps"][i][j] = result["cases"][binding]["values_ps"][i][j]
            result["criteria"][i][j] = result["cases"][binding]["criteria"][i][j]
            result["binding_case"][i][j] = binding
    result["start"] = [[result["cases"][result["binding_case"][i][j]]["start"][i][j] for j in range(len(ys))]
                       for i in range(len(xs))]
    return result


LOAD_KNEE_RATIO = 1.1
LOAD_ROUND_LIMIT = 12


class LoadTable:
    """A pulse-width arc that passes the pulse to an output, over slew and the output's load.

    The first rounds search a line of slews at each load of the kit's index for that output, each
    line refined as a one-dimensional table is. The width is then the larger of the full-swing width
    and the cell's own width, which grows with the load, so the knee where they meet runs across the
    grid and a bilinear table holds its bound there only where the knees of neighbouring lines lie
    close. Loads are added between two lines until their knees lie within LOAD_KNEE_RATIO of each
    other, each added knee predicted along the load, and the slew index takes every line's slews and
    every added knee. Once the grid is filled, later rounds probe the middle of every unsettled
    interval along the first and the last line of the other index, and the centre of every grid cell
    where the full-swing width binds at some of its corners and not at all. A middle that misses half
    the bound adds its line. A centre that misses adds the load through it and that load's predicted
    knee, and a centre of a cell without a knee adds its slew and load.
    """

    def __init__(self, arc, corner, bound, loads):
        self.arc = arc
        self.corner = corner
        self.bound = bound
        self.lines = {load: Table(arc, corner, bound) for load in loads}
        self.line_probes = {}
        self.loads = list(loads)
        self.slews = list(corner.kit_slews_ps)
        self.points = {}
        self.nominals = {}
        self.stage = "lines"
        self.pending = {}
        self.settled = {"slew": set(), "load": set(), "centre": set()}
        self.checks = []

    def floor(self, slew):
        return stimulus.floor_ps(slew, self.corner)

    def tolerance(self, width):
        return TARGET_SHARE * limits.allowed_ps(width, self.bound)

    def first_requests(self):
        """Every kit slew of every kit load's line, each following the points before it on its line."""
        requests = []
        for load in self.loads:
            for case in self.arc.cases:
                follows = []
                for slew in self.corner.kit_slews_ps:
                    requests.append((self, case, (slew, load), 0.0, tuple(follows[-2:])))
                    follows.append((len(requests) - 1, slew))
        return requests

    def value(self, case, slew, load):
        return self.points[(slew, load)][case].width_ps

    def written(self, slew, load):
        return widest(self.points[(slew, load)], self.arc.cases)

    def on_floor(self, slew, load):
        return self.written(slew, load)[1] == "input_swing"

    def _line_table(self, load):
        """The searched points of one load's line as a one-dimensional table."""
        line = Table(self.arc, self.corner, self.bound)
        line.points = {s: self.points[(s, load)] for s in self.slews if (s, load) in self.points}
        return line

    def knee(self, load):
        """Slew where a straight continuation of the line's own width meets the full-swing width, or None
        on a line without an own point followed by a full-swing point."""
        line = self._line_table(load)
        interval = line.knee_interval()
        return None if interval is None else line.knee_estimate(*interval, margin_share=0.0)

    def _along(self, case, slew, load):
        """A case's width at a slew along one load's line, as a one-dimensional table predicts it, or
        None where the line does not bracket the slew."""
        if (slew, load) in self.points:
            return self.value(case, slew, load)
        line = self._line_table(load)
        if len(line.points) < 2 or not line.slews[0] < slew < line.slews[-1]:
            return None
        lower = max(s for s in line.slews if s < slew)
        upper = min(s for s in line.slews if s > slew)
        if not line.case_on_floor(case, lower) and line.case_on_floor(case, upper):
            return line.prediction(case, slew)
        return tables.interpolate(line.slews, [line.case_width(case, s) for s in line.slews], slew)

    def prediction(self, case, slew, load):
        """The width a search starts from: along its load's line where that line brackets the slew, else
        across the nearest lines either side at its slew, each read along its own line; never below the
        full-swing width."""
        if self.stage == "lines":
            return self.lines[load].prediction(case, slew)
        own = self._along(case, slew, load)
        if own is not None:
            return max(self.floor(slew), own)
        below = [(c, self._along(case, slew, c)) for c in self.loads if c < load]
        above = [(c, self._along(case, slew, c)) for c in self.loads if c > load]
        below = [item for item in below if item[1] is not None]
        above = [item for item in above if item[1] is not None]
        if not below or not above:
            raise CharacteriseError(f"{self.arc.name} {case}: nothing to predict ({slew:g} ps, {load:g} fF) from")
        (c, low), (d, high) = below[-1], above[0]
        return max(self.floor(slew), low + (high - low) * (load - c) / (d - c))

    def take_nominals(self, session_load, base, found):
        """Keeps the nominal delay a round measured at each load of the table."""
        for load in self.loads:
            value = base if load == session_load else found.get(load)
            if value is not None:
                self.nominals.setdefault(load, round(value, 3))

    def settle(self, found):
        """Takes one round's outcomes {(slew, load): outcomes} and moves the table on."""
        if self.stage == "lines":
            for (slew, load), outcomes in found.items():
                line = self.lines[load]
                kinds = dict(self.line_probes.get(load, []))
                if slew in kinds:
                    line.settle(slew, kinds[slew], outcomes)
                    self.checks.append({**line.checks[-1], "load_ff": load})
                else:
                    line.points[slew] = outcomes
            return
        for point, outcomes in found.items():
            if self.pending[point][0] == "fill":
                self.points[point] = outcomes
        if self.stage == "verify":
            self._judge({point: outcomes for point, outcomes in found.items() if self.pending[point][0] != "fill"})

    def _judge(self, probes):
        """Adds the lines through every probe that the table misses by more than half the bound."""
        grid = [[self.written(s, c)[0] for c in self.loads] for s in self.slews]
        missed = set()
        for (slew, load), outcomes in sorted(probes.items()):
            kind, interval = self.pending[(slew, load)]
            direct = widest(outcomes, self.arc.cases)[0]
            interpolated = tables.interpolate_2d(self.slews, self.loads, grid, slew, load)
            error = interpolated - direct
            tolerance = self.tolerance(direct)
            added = abs(error) > tolerance
            if kind == "centre":
                bracket = {"slew_interval_ps": list(interval[0]), "load_interval_ff": list(interval[1])}
            else:
                bracket = {f"{kind}_interval_{'ps' if kind == 'slew' else 'ff'}": list(interval)}
            self.checks.append({"kind": kind, "slew_ps": slew, "load_ff": load, **bracket,
                                "direct_ps": round(direct, 4), "interpolated_ps": round(interpolated, 4),
                                "error_ps": round(error, 4), "tolerance_ps": round(tolerance, 4), "added": added})
            if added:
                missed.add((kind, interval))
                if kind != "centre":
                    self.points[(slew, load)] = outcomes
        for kind, interval in sorted(set(v for v in self.pending.values() if v[0] != "fill")):
            if (kind, interval) not in missed:
                self.settled[kind].add(interval)
        new_slews, new_loads = set(), set()
        for kind, interval in missed:
            if kind == "slew":
                new_slews.add(round(sum(interval) / 2, 3))
            elif kind == "load":
                new_loads.add(round(sum(interval) / 2, 3))
            else:
                (a, b), (c, d) = interval
                middle = round((c + d) / 2, 3)
                new_loads.add(middle)
                knee = self._predicted_knee(c, d, middle)
                new_slews.add(round(knee, 3) if knee is not None and a < knee < b else round((a + b) / 2, 3))
        self.slews = sorted(set(self.slews) | new_slews)
        self.loads = sorted(set(self.loads) | new_loads)

    def _predicted_knee(self, lower, upper, load):
        first, second = self.knee(lower), self.knee(upper)
        if first is None or second is None:
            return None
        return first + (second - first) * (load - lower) / (upper - lower)

    def _grid(self):
        """Loads between neighbouring lines until their knees lie within LOAD_KNEE_RATIO, and the slew
        index of every line with the predicted knee of each added load."""
        for load, line in self.lines.items():
            for slew, outcomes in line.points.items():
                self.points[(slew, load)] = outcomes
        self.slews = sorted(set(self.slews) | {s for line in self.lines.values() for s in line.points})
        added = []
        for lower, upper in zip(self.loads, self.loads[1:]):
            first, second = self.knee(lower), self.knee(upper)
            if first is None or second is None or second <= first:
                continue
            count = math.ceil(math.log(second / first) / math.log(LOAD_KNEE_RATIO) - 1e-9)
            for number in range(1, count):
                knee = first * (second / first) ** (number / count)
                load = round(lower + (upper - lower) * (knee - first) / (second - first), 3)
                if lower < load < upper:
                    added.append((load, round(knee, 3)))
        self.loads = sorted(set(self.loads) | {load for load, _ in added})
        self.slews = sorted(set(self.slews) | {knee for _, knee in added if knee not in self.slews})

    def probes(self, round_number):
        """Points to search next: a round of the lines, the fills of the grid, or its probes."""
        if self.stage == "lines":
            probing = round_number < ROUND_LIMIT
            self.line_probes = {load: line.probes() if probing else [] for load, line in self.lines.items()}
            found = [(slew, load) for load, probes in self.line_probes.items() for slew, _ in probes]
            if found:
                self.pending = {point: ("line", None) for point in found}
                return found
            self.stage = "grid"
            self._grid()
        found = [(s, c) for s in self.slews for c in self.loads if (s, c) not in self.points]
        if found:
            self.pending = {point: ("fill", None) for point in found}
            return found
        if round_number >= LOAD_ROUND_LIMIT:
            self.pending = {}
            return []
        self.stage = "verify"
        probes = {}
        for axis, index, other in (("slew", self.slews, self.loads), ("load", self.loads, self.slews)):
            for a, b in zip(index, index[1:]):
                if (a, b) in self.settled[axis]:
                    continue
                middle = round((a + b) / 2, 3)
                for o in (other[0], other[-1]):
                    probes[(middle, o) if axis == "slew" else (o, middle)] = (axis, (a, b))
        for a, b in zip(self.slews, self.slews[1:]):
            for c, d in zip(self.loads, self.loads[1:]):
                corners = [self.on_floor(s, l) for s in (a, b) for l in (c, d)]
                if any(corners) and not all(corners) and ((a, b), (c, d)) not in self.settled["centre"]:
                    probes[(round((a + b) / 2, 3), round((c + d) / 2, 3))] = ("centre", ((a, b), (c, d)))
        self.pending = probes
        return list(probes)

    def result(self):
        slews, loads = self.slews, self.loads
        written = [[self.written(s, c) for c in loads] for s in slews]
        unsettled = {"slew": [[a, b] for a, b in zip(slews, slews[1:]) if (a, b) not in self.settled["slew"]],
                     "load": [[c, d] for c, d in zip(loads, loads[1:]) if (c, d) not in self.settled["load"]]}
        return {
            "pin": self.arc.pin,
            "level": self.arc.level,
            "when": dict(self.arc.when),
            "output": self.arc.output,
            "slews_ps": [round(s, 6) for s in slews],
            "loads_ff": [round(c, 6) for c in loads],
            "widths_ps": [[round(w, 4) for w, _, _ in row] for row in written],
            "criteria": [[c for _, c, _ in row] for row in written],
            "binding_case": [[n for _, _, n in row] for row in written],
            "nominal_delays_ps": [self.nominals[c] for c in loads],
            "cases": {
                case.name: {
                    "widths_ps": [[round(self.value(case.name, s, c), 4) for c in loads] for s in slews],
                    "criteria": [[self.points[(s, c)][case.name].criterion for c in loads] for s in slews],
                    "trials": [[len(self.points[(s, c)][case.name].trials) for c in loads] for s in slews],
                }
                for case in self.arc.cases
            },
            "checks": self.checks,
            "unsettled": unsettled,
        }


def _bracket(index, at):
    """The two index points either side of a place strictly between the ends."""
    upper = next(i for i, point in enumerate(index) if point > at)
    return index[upper - 1], index[upper]


def _polynomial(index, values, at):
    """Lagrange polynomial through the points, at one place between them."""
    total = 0.0
    for i, (point, value) in enumerate(zip(index, values)):
        term = value
        for j, other in enumerate(index):
            if j != i:
                term *= (at - other) / (point - other)
        total += term
    return total


def _extrapolation(known, at):
    """Weights on earlier searches that extend a straight line through them to at."""
    if len(known) == 1:
        return ((known[0][0], 1.0),)
    (first, first_at), (second, second_at) = known
    slope = (at - second_at) / (second_at - first_at)
    return ((first, -slope), (second, 1.0 + slope))


def widest(outcomes, cases):
    """The widest of the cases at one point; a tie keeps the first case in the cell's order."""
    best = None
    for case in cases:
        outcome = outcomes[case.name]
        if best is None or outcome.width_ps > best[0]:
            best = (outcome.width_ps, outcome.criterion, case.name)
    return best


class Progress:
    """Prints searches done of all as a round's results come in, at every tenth or so."""

    def __init__(self, cell, corner, round_number, total):
        self.label = f"{cell} {corner} round {round_number}"
        self.total = total
        self.done = 0
        self.shown = 0

    def line(self, text):
        if not text.startswith("result search="):
            return
        self.done += 1
        step = max(1, self.total // 10)
        if self.done == self.total or self.done - self.shown >= step:
            self.shown = self.done
            print(f"{self.label}: {self.done} of {self.total} searches", flush=True)


def _searches(cell, corner, requests, windows, step_ps=deck.MAX_STEP_PS, settled=False):
    searches = []
    for number, (table, case, point, prediction, follows) in enumerate(requests):
        settle = windows.get(table.arc.name, search.SETTLE_FACTOR)
        if isinstance(table, SkewTable):
            x, y = point
            line = stimulus.skew_timeline(cell, table.arc, case, x, y, corner)
            searches.append(search.Search(number, table.arc, case, x, line, prediction, (), y, weights=follows,
                                          settle_factor=settle, max_step_ps=step_ps, settled=settled))
        elif isinstance(table, LoadTable):
            slew, load = point
            line = stimulus.timeline(cell, table.arc, case, slew, corner)
            searches.append(search.Search(number, table.arc, case, slew, line, prediction, follows,
                                          settle_factor=settle, max_step_ps=step_ps, load_ff=load))
        else:
            line = stimulus.timeline(cell, table.arc, case, point, corner)
            searches.append(search.Search(number, table.arc, case, point, line, prediction, follows,
                                          settle_factor=settle, max_step_ps=step_ps))
    return searches


def run_round(session, cell, corner, round_number, requests, nodes=None, windows=None, settled=False):
    """One round of (table, case, slew, prediction, follows) requests in the open session."""
    searches = _searches(cell, corner, requests, windows or {}, settled=settled)
    progress = Progress(cell.name, corner.name, round_number, len(searches))
    simulated = session.simulated
    started = time.monotonic()
    output, searches = search.run(session, cell, corner, searches, nodes=nodes, on_line=progress.line)
    seconds = time.monotonic() - started
    nominal, outcomes = search.parse(output, searches, corner)
    return nominal, outcomes, seconds, session.simulated > simulated, search.load_nominals(output)


def window_checks(corner, requests, outcomes):
    """The final brackets whose ends decide whether an arc keeps the short settle window: each case
    at the kit's smallest slew, on both indexes of a skew arc.

    The largest slews are left out because a 1 ps step over their 10 to 20 ns transients would cost
    more than the short window saves, and the window follows the last tested edge whatever its slew.
    """
    smallest = corner.kit_slews_ps[0]
    chosen = []
    for (table, case, point, _, _), outcome in zip(requests, outcomes):
        if isinstance(table, SkewTable):
            chosen_point = point == (smallest, smallest)
        elif isinstance(table, LoadTable):
            chosen_point = point[0] == smallest
        else:
            chosen_point = point == smallest
        if chosen_point:
            values = [outcome.width_ps] + ([outcome.failing_ps] if outcome.failing_ps is not None else [])
            chosen.append(((table, case, point, None, ()), values))
    return chosen


def window_verdict(short, long):
    """Whether the short window gave every end's long-window outcome, and whether the long window gave
    the outcomes the bracket was searched with, a pass then a fail."""
    return short == long, long == [True, False][:len(long)]


def check_windows(session, cell, corner, chosen, timing):
    """Runs both ends of each chosen bracket again in full at a 1 ps step, once with the short settle
    window and once with the long one, and returns each arc's checks. An arc agrees when every end
    gives the same outcome in both windows (R17)."""
    requests = [request for request, _ in chosen] * 2
    short = _searches(cell, corner, requests[:len(chosen)], {}, search.CHECK_STEP_PS)
    long = _searches(cell, corner, requests[len(chosen):], {t.arc.name: search.LONG_SETTLE_FACTOR
                                                            for (t, *_), _ in chosen}, search.CHECK_STEP_PS)
    for number, found in enumerate(long, start=len(chosen)):
        found.number = number
    searches = short + long
    values = {found.number: list(chosen[found.number % len(chosen)][1]) for found in searches}
    started = time.monotonic()
    output, searches = search.run(session, cell, corner, searches, widths=values)
    _, trials, _ = search.read_session(output, searches, corner)
    timing.append({"session": "window check", "seconds": round(time.monotonic() - started, 2),
                   "checks": len(searches), "transients": sum(len(t) for t in trials.values())})

    checks = {}
    for number, ((table, case, point, _, _), ends) in enumerate(chosen):
        outcomes = []
        for found in (number, number + len(chosen)):
            tried = [t for t in trials[found] if t.phase != 0]
            if len(tried) != len(ends):
                raise CharacteriseError(f"{cell.name} {corner.name} {table.arc.name}: the window check ran "
                                        f"{len(tried)} trials for {len(ends)} ends")
            outcomes.append([t.passed for t in tried])
        checks.setdefault(table.arc.name, []).append({
            "case": case.name, "point": list(point) if isinstance(point, tuple) else point,
            "ends_ps": [round(v, 4) for v in ends], "short_passes": outcomes[0], "long_passes": outcomes[1],
            **dict(zip(("agrees", "as_searched"), window_verdict(*outcomes)))})
    return checks


def _subset(requests, tables):
    """The requests of some tables, with the round's own references renumbered."""
    kept = [number for number, request in enumerate(requests) if request[0] in tables]
    renumber = {old: new for new, old in enumerate(kept)}
    return [(table, case, point, prediction, tuple((renumber[n], w) for n, w in follows))
            for table, case, point, prediction, follows in (requests[n] for n in kept)]


def _search_session(cell, corner, kit, run_folder, cache, subcircuit, ports, load, tables_by_arc, skew_tables,
                    timing, windows, load_tables=()):
    """Every pulse-width and skew search of the cell in one ngspice session; returns the nominal delay."""
    cell_name, corner_name = cell.name, corner.name
    requests = []
    for table in tables_by_arc:
        for case in table.arc.cases:
            follows = []
            for slew in corner.kit_slews_ps:
                requests.append((table, case, slew, 0.0, tuple(follows[-2:])))
                follows.append((len(requests) - 1, slew))
    for table in skew_tables:
        first, _ = table.first_requests()
        offset = len(requests)
        requests += [(t, case, point, prediction, tuple((n + offset, w) for n, w in weights))
                     for t, case, point, prediction, weights in first]
    for table in load_tables:
        offset = len(requests)
        requests += [(t, case, point, prediction, tuple((n + offset, w) for n, w in follows))
                     for t, case, point, prediction, follows in table.first_requests()]

    nominal = None
    table_probes = {}
    text = search.session_deck(cell, corner, kit, f"{cell_name}.spice", ports, load)
    folder = ngspice.prepare(run_folder / "session", kit)
    files.write_text(folder / f"{cell_name}.spice", subcircuit)
    nodes = search.ic_nodes(cell, ports, subcircuit)
    with Session(text, folder, kit, cache=cache, cell_text=subcircuit,
                 tail=(search.TAIL_DECK, search.tail_deck(text))) as session:
        last_round = max([ROUND_LIMIT + SKEW_FILL_ROUNDS] + [LOAD_ROUND_LIMIT + 1 for _ in load_tables])
        for round_number in range(1, last_round + 1):
            delay, outcomes, seconds, simulated, loaded = run_round(session, cell, corner, round_number, requests,
                                                                    nodes, {a: w["delays"] for a, w in windows.items()})
            nominal = nominal or delay
            for table in load_tables:
                table.take_nominals(load, delay, loaded)
            timing.append({"session": f"round{round_number}", "seconds": round(seconds, 2),
                           "searches": len(outcomes), "transients": sum(len(o.trials) for o in outcomes),
                           "simulated": simulated})
            if round_number == 1:
                checks = check_windows(session, cell, corner, window_checks(corner, requests, outcomes), timing)
                for table in tables_by_arc + skew_tables + list(load_tables):
                    arc_checks = checks.get(table.arc.name, [])
                    agrees = bool(arc_checks) and all(c["agrees"] for c in arc_checks)
                    delays = search.SETTLE_FACTOR if agrees else search.LONG_SETTLE_FACTOR
                    windows[table.arc.name] = {"delays": delays, "checks": arc_checks}
                again = [t for t in tables_by_arc + skew_tables + list(load_tables)
                         if windows[t.arc.name]["delays"] != search.SETTLE_FACTOR]
                if again:
                    subset = _subset(requests, again)
                    _, redone, seconds, _, _ = run_round(session, cell, corner, round_number, subset, nodes,
                                                      {a: w["delays"] for a, w in windows.items()})
                    timing.append({"session": "long window", "seconds": round(seconds, 2),
                                   "searches": len(redone), "transients": sum(len(o.trials) for o in redone)})
                    replaced = dict(zip(((id(r[0]), r[1].name, r[2]) for r in subset), redone))
                    outcomes = [replaced.get((id(r[0]), r[1].name, r[2]), o) for r, o in zip(requests, outcomes)]
            found = {}
            for (table, case, point, _, _), outcome in zip(requests, outcomes):
                found.setdefault(id(table), {}).setdefault(point, {})[case.name] = outcome
            for table in tables_by_arc:
                for slew in sorted(found.get(id(table), {})):
                    outcome_set = found[id(table)][slew]
                    if round_number == 1:
                        table.points[slew] = outcome_set
                    else:
                        kind = next(k for s, k in table_probes[id(table)] if s == slew)
                        table.settle(slew, kind, outcome_set)
            for table in skew_tables:
                if round_number == 1:
                    table.points.update(found.get(id(table), {}))
                else:
                    table.settle(found.get(id(table), {}))
            for table in load_tables:
                table.settle(found.get(id(table), {}))

            probing = round_number < ROUND_LIMIT
            table_probes = {id(t): t.probes() if probing else [] for t in tables_by_arc}
            requests = [(table, case, slew, table.prediction(case.name, slew), ())
                        for table in tables_by_arc
                        for slew, _ in table_probes[id(table)]
                        for case in table.arc.cases]
            for table in skew_tables:
                points = table.probes() if probing else table.fills()
                requests += [(table, case, point, table.prediction(case.name, *point), ())
                             for point in points for case in table.arc.cases]
            for table in load_tables:
                requests += [(table, case, point, table.prediction(case.name, *point), ())
                             for point in table.probes(round_number) for case in table.arc.cases]
            if not requests:
                break
        else:
            if requests:
                raise CharacteriseError(f"{cell_name} {corner_name}: the grid still has open points "
                                        f"after {round_number} rounds")

        # every point of a recovery or setup table again, from the settled state of the held pin
        held = [table for table in skew_tables if table.arc.kind in SETTLED_KINDS]
        # predicted from the written value as the results file rounds it, so a rerun from that file matches
        requests = [(table, case, point, round(table.value(case.name, *point), 4), ())
                    for table in held for point in table.grid_points() for case in table.arc.cases]
        if requests:
            _, outcomes, seconds, _, _ = run_round(session, cell, corner, "settled", requests, nodes,
                                                   {a: w["delays"] for a, w in windows.items()}, settled=True)
            timing.append({"session": "settled", "seconds": round(seconds, 2), "searches": len(outcomes),
                           "transients": sum(len(o.trials) for o in outcomes)})
            for (table, case, point, _, _), outcome in zip(requests, outcomes):
                table.held.setdefault(point, {})[case.name] = outcome
    peak = None if session.peak_kib is None else round(session.peak_kib / 1024, 1)
    timing.append({"session": "ngspice", "processes": int(session.process is not None),
                   "rounds": session.rounds, "peak_rss_mb": peak})

    return nominal


def checked_arcs(cell, names=None):
    """The setup and hold arcs of a cell, or the named ones, refusing a name the plan lacks."""
    planned = [arc for arc in cell.skews if arc.kind in cells.CHECK_KINDS]
    if names is None:
        return planned
    unknown = sorted(set(names) - {arc.name for arc in planned})
    if unknown:
        raise CharacteriseError(f"{cell.name} has no setup or hold arc {', '.join(unknown)}")
    return [arc for arc in planned if arc.name in names]


def characterise(cell_name, corner_name, results_dir, build_dir, kit=None, bound=None, part="constraints",
                 arcs=None):
    """The pulse-width, recovery and removal tables and pin capacitances of a cell in CELL.json, or
    with part checks its setup and hold tables in CELL.checks.json, each from a session of its own."""
    kit = kit or Kit()
    bound = bound or limits.arc_bound()
    cell = cells.cell(cell_name)
    corner = kit.corner(corner_name)
    checks = part == "checks"
    run_folder = Path(build_dir) / "runs" / corner_name / (f"{cell_name}.checks" if checks else cell_name)
    cache = Cache(Path(build_dir) / "cache")
    ports, subcircuit = kit.subcircuit(cell_name)
    if checks:
        skew_arcs = checked_arcs(cell, arcs)
        if not skew_arcs:
            raise CharacteriseError(f"{cell_name} has no setup or hold arc in its plan")
    else:
        skew_arcs = [arc for arc in cell.skews if arc.kind in cells.SKEW_KINDS]
    if run_folder.exists():
        shutil.rmtree(run_folder)
    run_folder.mkdir(parents=True)
    load = load_ff(corner)
    timing = []

    pins = None
    if not checks:
        started = time.monotonic()
        pins = capacitance.measure(cell_name, kit, corner, run_folder / "capacitance", cache=cache)
        timing.append({"session": "capacitance", "seconds": round(time.monotonic() - started, 2)})

    tables_by_arc = [] if checks else [Table(arc, corner, bound) for arc in cell.arcs if not arc.output]
    load_tables = [] if checks else [LoadTable(arc, corner, bound, delay.load_index_ff(corner, cell_name, arc.output))
                                     for arc in cell.arcs if arc.output]
    skew_tables = [SkewTable(arc, corner) for arc in skew_arcs]
    nominal = None
    windows = {}
    if tables_by_arc or skew_tables or load_tables:
        nominal = _search_session(cell, corner, kit, run_folder, cache, subcircuit, ports, load, tables_by_arc,
                                  skew_tables, timing, windows, load_tables)
    counts = {
        "searches": sum(t["searches"] for t in timing if "searches" in t),
        "transients": sum(t["transients"] for t in timing if "transients" in t),
        "rounds": len([t for t in timing if t["session"].startswith("round")]),
        "settle_window": windows,
    }
    header = {
        **delay.results_header(cell_name, kit, corner),
        "load_ff": load,
        "nominal_delay_ps": None if nominal is None else round(nominal, 3),
    }
    if checks:
        results = {**header, "setup_hold": [t.result() for t in skew_tables], **counts}
    else:
        pulses = {t.arc.name: t.result() for t in tables_by_arc + load_tables}
        results = {**header, "capacitance_ff": pins, "pulse_width": [pulses[arc.name] for arc in cell.arcs],
                   "recovery_removal": [t.result() for t in skew_tables], **counts}
    out = Path(results_dir) / corner_name / result_name(cell_name, part)
    out.parent.mkdir(parents=True, exist_ok=True)
    files.write_text(out, json.dumps(results, indent=1) + "\n")
    files.write_text(run_folder / "timing.json", json.dumps(timing, indent=1) + "\n")
    return results


PARTS = ("constraints", "delay", "checks")
SUFFIXES = {"constraints": ".json", "delay": ".delay.json", "checks": ".checks.json"}


def _job(arguments):
    cell_name, corner_name, part, results_dir, build_dir, arcs = arguments
    started = time.monotonic()
    if part == "delay":
        delay.characterise(cell_name, corner_name, results_dir, build_dir)
    else:
        characterise(cell_name, corner_name, results_dir, build_dir, part=part, arcs=arcs)
    return cell_name, corner_name, part, time.monotonic() - started


def result_name(cell_name, part):
    return f"{cell_name}{SUFFIXES[part]}"


def has_part(cell_name, part):
    """Whether a cell's plan gives a part anything to characterise; a cell without a plan keeps
    every part, so that its job fails on it by name."""
    plan = cells.CELLS.get(cell_name)
    if plan is None:
        return True
    if part == "delay":
        return bool(plan.delays)
    if part == "checks":
        return any(arc.kind in cells.CHECK_KINDS for arc in plan.skews)
    return True


def longest_first(cell_names, part="constraints"):
    """Cells with the most tables of a part first, a skew table counting as four, so the longest
    session starts at once; a cell without a plan keeps its place and fails in its job."""
    def weight(name):
        plan = cells.CELLS.get(name)
        if not plan:
            return 0
        kinds = cells.CHECK_KINDS if part == "checks" else cells.SKEW_KINDS
        pulses = len(plan.arcs) if part == "constraints" else 0
        return -(4 * len([arc for arc in plan.skews if arc.kind in kinds]) + pulses)
    return sorted(cell_names, key=weight)


def _work(cell_names, corner_names, parts):
    """Jobs in the order they should start: search sessions first, longest first, then delays
    by their number of cases."""
    work = []
    for part in ("checks", "constraints"):
        if part in parts:
            work += [(c, k, part) for c in longest_first(cell_names, part) if has_part(c, part)
                     for k in corner_names]
    if "delay" in parts:
        def cases(name):
            plan = cells.CELLS.get(name)
            return -sum(len(arc.cases) for arc in plan.delays) if plan else 0
        work += [(c, k, "delay") for c in sorted(cell_names, key=cases) for k in corner_names]
    return work


def _writable(folder):
    """Makes a results folder and writes a file into it, so that one that cannot take the
    results is found before any simulation."""
    folder.mkdir(parents=True, exist_ok=True)
    handle, probe = tempfile.mkstemp(dir=folder, prefix=".writable.")
    os.close(handle)
    os.unlink(probe)


def characterise_all(cell_names, corner_names, results_dir, build_dir, jobs=None, parts=PARTS, arcs=None):
    """Characterises every cell at every corner, and moves the results in only when all succeeded.
    Named arcs narrow the checks part to those setup and hold tables."""
    jobs = jobs or os.cpu_count()
    results_dir = Path(results_dir)
    for corner_name in corner_names:
        _writable(results_dir / corner_name)
    staging = Path(tempfile.mkdtemp(prefix=f".{results_dir.name}.", dir=results_dir.parent))
    try:
        if arcs is not None:
            if "checks" not in parts:
                raise CharacteriseError("named arcs narrow the checks part, which is not asked for")
            for name in cell_names:
                checked_arcs(cells.cell(name), arcs)
        work = [(c, k, part, str(staging), str(build_dir), arcs if part == "checks" else None)
                for c, k, part in _work(cell_names, corner_names, parts)]
        done = workers.run(_job, work, jobs)
        files.move_in([(staging / corner_name / result_name(cell_name, part),
                        results_dir / corner_name / result_name(cell_name, part))
                       for cell_name, corner_name, part, _ in done])
        return done
    finally:
        shutil.rmtree(staging, ignore_errors=True)


def join_checks(paths, out, kit=None):
    """One CELL.checks.json from the files of sessions that each searched some of the cell's setup
    and hold tables at one corner, so that the tables of a long cell can run side by side.

    The files must agree on the cell, the corner and the nominal delay their sessions measured, and
    no table may come twice. Counts add up, and the rounds are those of the longest session.
    """
    from . import liberty_writer
    kit = kit or Kit()
    if len(paths) < 2:
        raise CharacteriseError(f"joining setup and hold results takes two files or more, not {len(paths)}")
    found = []
    for path in paths:
        try:
            corner_name = json.loads(Path(path).read_text()).get("corner")
        except (OSError, ValueError, AttributeError):
            corner_name = None
        if corner_name not in ("typ", "slow", "fast"):
            raise CharacteriseError(f"{path}: no setup and hold results of a known corner")
        try:
            found.append((path, liberty_writer.read_checks_results(path, kit.corner(corner_name))))
        except liberty_writer.LibertyWriterError as error:
            raise CharacteriseError(str(error)) from None
    first_path, first = found[0]
    for path, held in found[1:]:
        for key in ("cell", "corner", "nominal_delay_ps", "ngspice"):
            if held[key] != first[key]:
                raise CharacteriseError(f"{path}: {key} {held[key]!r} differs from {first[key]!r} in {first_path}")
    tables = {}
    for path, held in found:
        for arc in held["setup_hold"]:
            name = liberty_writer.skew_name(arc)
            if name in tables:
                raise CharacteriseError(f"{path}: table {name} comes twice")
            tables[name] = arc
    plan = cells.cell(first["cell"])
    joined = {key: value for key, value in first.items() if key not in ("setup_hold", "searches", "transients",
                                                                           "rounds", "settle_window")}
    joined["setup_hold"] = [tables[arc.name] for arc in plan.skews if arc.name in tables]
    joined["searches"] = sum(held["searches"] for _, held in found)
    joined["transients"] = sum(held["transients"] for _, held in found)
    joined["rounds"] = max(held["rounds"] for _, held in found)
    joined["settle_window"] = {name: window for _, held in found for name, window in held["settle_window"].items()}
    joined["sessions"] = len(found)
    joined["note"] = (f"written by python -m degrade_correlator join-checks from {len(found)} sessions of "
                      "characterise --parts checks --arcs; rewrite it by running those again")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    files.write_text(out, json.dumps(joined, indent=1) + "\n")
    return joined

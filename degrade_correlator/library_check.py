"""Checks a written Liberty library against direct ngspice searches, and compares the high and
low widths of one pin in the results files.

The proof compares the results files with the kit's netlist, so a fault in the Liberty writer
never shows there. This check reads the table that was written.
"""

import csv
import io
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from . import cells, files, limits, liberty_writer, prove, search, stimulus, tables
from .characterise import widest
from .kit import CORNERS, UNIT_SCALE, Kit

LIBRARY_NAME = re.compile(rf"{liberty_writer.PREFIX}_(\w+)")
TIME_UNIT = re.compile(r"(\d+(?:\.\d+)?)\s*([a-zA-Z]+)")
PICOSECOND = 1e-12
TIMING_TYPE = "min_pulse_width"
LOAD_VARIABLE = "related_out_total_output_net_capacitance"
FEMTOFARAD = 1e-15
DIGITS = 6
LEVELS_COLUMNS = ("cell", "corner", "pin", "slew_ps", "high_ps", "low_ps", "difference_ps", "difference_pct",
                  "allowed_ps", "beyond")


class LibraryCheckError(Exception):
    pass


@dataclass
class LibraryTable:
    """A pulse-width table in picoseconds; a table over slew and load holds its loads in fF and one
    row of widths per slew."""

    path: Path
    corner: str
    cell: str
    arc: object
    slews_ps: list
    widths_ps: list
    loads_ff: list = None

    def width(self, slew_ps, load_ff=None):
        """The table at one slew, and at one load where it has a load axis, as OpenSTA reads it: a
        straight line between index points, bilinear over slew and load, with no floor."""
        if not self.slews_ps[0] <= slew_ps <= self.slews_ps[-1]:
            raise LibraryCheckError(f"{self.path}: slew {slew_ps:g} ps lies outside the {self.arc.name} table "
                                    f"of {self.cell}, {self.slews_ps[0]:g} to {self.slews_ps[-1]:g} ps")
        if self.loads_ff is None:
            if load_ff is not None:
                raise LibraryCheckError(f"{self.path}: the {self.arc.name} table of {self.cell} has no load axis, "
                                        f"so it takes no load of {load_ff:g} fF")
            return tables.interpolate(self.slews_ps, self.widths_ps, slew_ps)
        if load_ff is None:
            raise LibraryCheckError(f"{self.path}: the {self.arc.name} table of {self.cell} is over slew and the "
                                    f"load on {self.arc.output}, so each slew needs a load")
        if not self.loads_ff[0] <= load_ff <= self.loads_ff[-1]:
            raise LibraryCheckError(f"{self.path}: load {load_ff:g} fF lies outside the {self.arc.name} table "
                                    f"of {self.cell}, {self.loads_ff[0]:g} to {self.loads_ff[-1]:g} fF")
        return tables.interpolate_2d(self.slews_ps, self.loads_ff, self.widths_ps, slew_ps, load_ff)


def _plain(value):
    text = getattr(value, "value", value)
    return "".join(str(text).strip().strip('"').split())


def _only(groups, what, where):
    if not groups:
        raise LibraryCheckError(f"{where} has no {what}")
    if len(groups) > 1:
        raise LibraryCheckError(f"{where}: {what} appears {len(groups)} times")
    return groups[0]


def _time_unit_ps(library, path):
    text = _plain(library.get("time_unit"))
    match = TIME_UNIT.fullmatch(text)
    if not match or match.group(2).lower() not in UNIT_SCALE or match.group(2).lower() in ("ff", "pf"):
        raise LibraryCheckError(f"{path}: cannot read time_unit {text!r}")
    return float(match.group(1)) * UNIT_SCALE[match.group(2).lower()] / PICOSECOND


def _capacitance_unit_ff(library, path):
    values = library.get_attributes("capacitive_load_unit")
    if len(values) != 1 or len(values[0]) != 2 or str(values[0][1]).lower() not in ("ff", "pf"):
        raise LibraryCheckError(f"{path}: cannot read capacitive_load_unit {values}")
    scale, unit = values[0]
    try:
        return float(scale) * UNIT_SCALE[str(unit).lower()] / FEMTOFARAD
    except ValueError:
        raise LibraryCheckError(f"{path}: cannot read capacitive_load_unit {values}") from None


def _array(group, key, where):
    try:
        return group.get_array(key)
    except Exception as error:
        raise LibraryCheckError(f"{where}: cannot read {key}: {error}") from None


def _row(group, key, where):
    array = _array(group, key, where)
    if array.ndim != 2 or array.shape[0] != 1:
        raise LibraryCheckError(f"{where}: {key} is not one row")
    return [float(v) for v in array[0]]


def _ascending(values, key, where):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise LibraryCheckError(f"{where}: {key} is not ascending")


def _parse(path):
    path = Path(path)
    if not path.is_file():
        raise LibraryCheckError(f"library {path} is missing")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise LibraryCheckError(f"{path}: cannot parse the library: {' '.join(str(error).split())}") from None


def pulse_levels(path):
    """{(cell, pin): levels} of every pin with a min_pulse_width group related to itself, high for
    a rise_constraint and low for a fall_constraint. The clock trees' reports are read in ns, so
    another time unit is refused."""
    library = _parse(path)
    if abs(_time_unit_ps(library, path) - 1000) > 1e-6:
        raise LibraryCheckError(f"{path}: time_unit is {_plain(library.get('time_unit'))!r}; the clock trees' "
                                "reports are read in ns")
    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            name = _plain(pin.args[0])
            for timing in pin.get_groups("timing"):
                if _plain(timing.get("timing_type")) != TIMING_TYPE:
                    continue
                if _plain(timing.get("related_pin")) != name:
                    raise LibraryCheckError(f"{path}: cell {_plain(cell.args[0])} pin {name}: a {TIMING_TYPE} "
                                            "group relates to another pin")
                for level in liberty_writer.LEVELS:
                    if timing.get_groups(cells.PulseArc(name, level, {}, ()).table):
                        found.setdefault((_plain(cell.args[0]), name), set()).add(level)
    if not found:
        raise LibraryCheckError(f"{path}: no {TIMING_TYPE} group")
    return {key: tuple(level for level in liberty_writer.LEVELS if level in value) for key, value in found.items()}


def read_table(path, cell_name, arc_name):
    """The min_pulse_width table of one arc of one cell in a written library, in picoseconds."""
    path = Path(path)
    library = _parse(path)
    name = _plain(library.args[0]) if library.args else ""
    match = LIBRARY_NAME.fullmatch(name)
    if library.group_name != "library" or not match or match.group(1) not in CORNERS:
        raise LibraryCheckError(f"{path}: library name {name!r} is not {liberty_writer.PREFIX}_CORNER "
                                f"with CORNER one of {', '.join(CORNERS)}")
    corner = match.group(1)
    scale = _time_unit_ps(library, path)

    try:
        arc = cells.cell(cell_name).arc(arc_name)
    except KeyError as error:
        raise LibraryCheckError(error.args[0]) from None
    cell = _only(library.get_groups("cell", cell_name), f"cell {cell_name}", path)
    pin = _only(cell.get_groups("pin", arc.pin), f"pin {arc.pin}", f"{path}: cell {cell_name}")
    condition = _plain(cells.when_expression(arc.when)[0] or "")
    timings = [t for t in pin.get_groups("timing")
               if _plain(t.get("timing_type")) == TIMING_TYPE and _plain(t.get("when") or "") == condition]
    where = f"{path}: cell {cell_name} pin {arc.pin}"
    described = f"{TIMING_TYPE} timing group" + (f" when {condition}" if condition else " without when")
    timing = _only(timings, described, where)
    table = _only(timing.get_groups(arc.table), arc.table, f"{where} {described}")
    related = _plain(timing.get("related_output_pin") or "")
    if arc.output and not related:
        raise LibraryCheckError(f"{where} {described} names no related_output_pin, but {arc.name} depends on "
                                f"the load on {arc.output}")
    if related and related != arc.output:
        wanted = f"not {arc.output}" if arc.output else f"but {arc.name} has no load axis"
        raise LibraryCheckError(f"{where} {described} names related_output_pin {related}, {wanted}")

    where = f"{where} {arc.table}"
    # round off the unit's scale, so that a slew the index names reads as that slew
    slews = [round(v * scale, DIGITS) for v in _row(table, "index_1", where)]
    _ascending(slews, "index_1", where)
    if arc.output is None:
        if table.get("index_2") is not None:
            raise LibraryCheckError(f"{where}: index_2 on {arc.name}, which has no load axis")
        widths = [round(v * scale, DIGITS) for v in _row(table, "values", where)]
        if len(slews) != len(widths) or len(slews) < 2:
            raise LibraryCheckError(f"{where}: {len(widths)} values for {len(slews)} slews")
        return LibraryTable(path, corner, cell_name, arc, slews, widths)

    template = _plain(table.args[0]) if table.args else ""
    found = [t for t in library.get_groups("lu_table_template") if _plain(t.args[0]) == template]
    variable = _plain(_only(found, f"lu_table_template {template}", path).get("variable_2") or "")
    if variable != LOAD_VARIABLE:
        raise LibraryCheckError(f"{path}: lu_table_template {template} of {arc.name} has variable_2 "
                                f"{variable or 'none'}, not {LOAD_VARIABLE}")
    if table.get("index_2") is None:
        raise LibraryCheckError(f"{where}: no index_2, which holds the loads on {arc.output}")
    loads = [round(v * _capacitance_unit_ff(library, path), DIGITS) for v in _row(table, "index_2", where)]
    _ascending(loads, "index_2", where)
    values = _array(table, "values", where)
    if values.ndim != 2 or values.shape != (len(slews), len(loads)) or len(slews) < 2 or len(loads) < 2:
        raise LibraryCheckError(f"{where}: values of shape {values.shape} for {len(slews)} slews and "
                                f"{len(loads)} loads")
    widths = [[round(float(v) * scale, DIGITS) for v in row] for row in values]
    return LibraryTable(path, corner, cell_name, arc, slews, widths, loads)


def _points(table, slews_ps, loads_ff):
    """(slew, load) of each point to check; the load is None on a table without a load axis."""
    arc = table.arc
    if not slews_ps:
        raise LibraryCheckError("no slew to check")
    if arc.output is None and loads_ff:
        raise LibraryCheckError(f"loads {list(loads_ff)} given for {arc.name} of {table.cell}, which has no load axis")
    if arc.output is not None and len(loads_ff or ()) != len(slews_ps):
        raise LibraryCheckError(f"{len(loads_ff or ())} loads for {len(slews_ps)} slews; {arc.name} of {table.cell} "
                                f"is over slew and the load on {arc.output}, so each slew takes one load")
    points = list(zip(slews_ps, loads_ff if arc.output else [None] * len(slews_ps)))
    if len(set(points)) != len(points):
        if arc.output is None:
            raise LibraryCheckError(f"slews {list(slews_ps)} repeat a slew")
        raise LibraryCheckError(f"slews {list(slews_ps)} and loads {list(loads_ff)} repeat a point")
    return points


def check(path, cell_name, arc_name, slews_ps, build_dir, kit=None, bound=None, loads_ff=None):
    """Direct searches at each slew, and at its load where the table has a load axis, against the
    written table, run as the proof runs them.

    Returns one row per point in the proof report's columns.
    """
    table = read_table(path, cell_name, arc_name)
    kit = kit or Kit()
    bound = bound or limits.arc_bound()
    corner = kit.corner(table.corner)
    cell = cells.cell(cell_name)
    arc = table.arc
    points = _points(table, slews_ps, loads_ff)
    predicted = {point: table.width(*point) for point in points}

    searches = []
    for slew, load in points:
        for case in arc.cases:
            line = stimulus.timeline(cell, arc, case, slew, corner)
            searches.append(search.Search(len(searches), arc, case, slew, line, predicted[slew, load], load_ff=load))
    outcomes = prove.direct_searches(cell, corner, kit, searches, build_dir, "library_check")

    by_point = {}
    for found, outcome in zip(searches, outcomes):
        by_point.setdefault((found.slew_ps, found.load_ff), {})[found.case.name] = outcome
    rows = []
    for point in points:
        direct, criterion, case_name = widest(by_point[point], arc.cases)
        error, allowed, passed = prove.compare(predicted[point], direct, bound)
        rows.append({
            "cell": cell.name, "corner": corner.name, "arc": arc.name, "slew_ps": point[0], "load_ff": point[1],
            "table_ps": round(predicted[point], 4), "direct_ps": round(direct, 4), "error_ps": round(error, 4),
            "error_pct": round(100 * error / direct, 3), "allowed_ps": round(allowed, 4),
            "criterion": criterion, "binding_case": case_name, "passed": passed,
        })
    return rows


def _pulse_tables(path, cell_name, corner):
    """Slews and widths of every pulse-width arc in one results file, by arc name, read through the
    same reader as the Liberty writer's."""
    try:
        results = liberty_writer.read_results(path, corner)
    except liberty_writer.LibertyWriterError as error:
        raise LibraryCheckError(str(error)) from None
    if results["cell"] != cell_name:
        raise LibraryCheckError(f"{path} holds results of {results['cell']}, not {cell_name}")
    return {f"{arc['pin']}_{arc['level']}": (arc["slews_ps"], arc["widths_ps"]) for arc in results["pulse_width"]}


def levels(results_paths, cell_name, bound=None, kit=None):
    """High and low widths of every pin of a cell that has both, on the union of their slews.

    results_paths maps each corner to its results file. A difference is beyond the bound when it
    exceeds the proof's allowance on the larger of the two widths.
    """
    kit = kit or Kit()
    bound = bound or limits.arc_bound()
    try:
        plan = cells.cell(cell_name)
    except KeyError as error:
        raise LibraryCheckError(error.args[0]) from None
    pins = [a.pin for a in plan.arcs if a.level == "high" and any(b.pin == a.pin and b.level == "low"
                                                                 for b in plan.arcs)]
    if not pins:
        raise LibraryCheckError(f"{cell_name} has no pin with both a high and a low pulse-width arc")
    loaded = [arc for arc in plan.arcs if arc.pin in pins and arc.output]
    if loaded:
        arc = loaded[0]
        raise LibraryCheckError(f"{cell_name} {arc.name} is over slew and the load on {arc.output}, and levels "
                                "compares tables over slew only")

    rows = []
    for corner_name, path in results_paths.items():
        corner = kit.corner(corner_name)
        arcs = _pulse_tables(path, cell_name, corner)
        for pin in pins:
            found = [arcs.get(f"{pin}_{level}") for level in liberty_writer.LEVELS]
            if None in found:
                raise LibraryCheckError(f"{path} lacks the {pin}_high or {pin}_low arc")
            (high_slews, high_widths), (low_slews, low_widths) = found
            if high_slews[0] != low_slews[0] or high_slews[-1] != low_slews[-1]:
                raise LibraryCheckError(f"{path}: the {pin} high and low tables span different slews")
            for slew in sorted(set(high_slews) | set(low_slews)):
                floor = stimulus.floor_ps(slew, corner)
                high_ps = max(floor, tables.interpolate(high_slews, high_widths, slew))
                low_ps = max(floor, tables.interpolate(low_slews, low_widths, slew))
                rows.append({"cell": cell_name, "corner": corner_name, "pin": pin, "slew_ps": round(slew, 6),
                             **difference(high_ps, low_ps, bound)})
    return rows


def difference(high_ps, low_ps, bound):
    """High less low, in picoseconds and in percent of the larger, against the allowance on the larger."""
    larger = max(high_ps, low_ps)
    allowed = limits.allowed_ps(larger, bound)
    return {
        "high_ps": round(high_ps, 4), "low_ps": round(low_ps, 4),
        "difference_ps": round(high_ps - low_ps, 4), "difference_pct": round(100 * (high_ps - low_ps) / larger, 3),
        "allowed_ps": round(allowed, 4), "beyond": abs(high_ps - low_ps) > allowed,
    }


def largest(rows):
    """The row whose high and low widths differ most in percent of the larger; the first on a tie."""
    best = None
    for row in rows:
        if best is None or abs(row["difference_pct"]) > abs(best["difference_pct"]):
            best = row
    return best


def write_levels(rows, path, command):
    buffer = io.StringIO()
    buffer.write(f"# made by: {command}\n")
    writer = csv.DictWriter(buffer, fieldnames=LEVELS_COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow(row)
    files.write_text(path, buffer.getvalue())

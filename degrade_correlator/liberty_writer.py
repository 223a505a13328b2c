"""Writes the measured delays, transitions and pulse-width, recovery and removal constraints
of one corner as a Liberty library.

The header comes from the shipped library of the same corner, so units, thresholds and
operating conditions are the kit's own. Each cell carries what synthesis and timing need
around its tables: area, supply pins, signal pins and the storage group.
"""

import copy
import json
import math
from pathlib import Path

from liberty.types import Attribute, EscapedString, Group

from . import cells, delay, files, limits, search, stimulus, tables
from .kit import KIT_NAME, THRESHOLD_KEYS

PREFIX = "sg13g2_dc"
TEMPLATE = "pulse_width_template"
LOAD_TEMPLATE = "pulse_width_load_template"
SKEW_TEMPLATE = "recovery_removal_template"
DELAY_TEMPLATE = "delay_template"
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
DELAY_SUFFIX = ".delay.json"
CHECKS_SUFFIX = ".checks.json"
UNIT_KEYS = (
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
)
NOMINAL_KEYS = ("nom_process", "nom_temperature", "nom_voltage")
STATES = ("IQ", "IQN")
LEVELS = ("high", "low")
SKEW_KINDS = ("recovery", "removal")
CHECK_KINDS = ("setup", "hold")
SETTLED_KINDS = ("recovery", "setup")
SKEW_CRITERIA = ("no_switch", "peak", "pushout", "glitch")
LOADED_KEYS = ("output", "loads_ff", "nominal_delays_ps")
PULSE_PROBE_KINDS = ("knee", "midpoint", "fill", "slew", "load", "centre")
READ_BACK_KINDS = ("slew", "load", "centre")
BARE_STORAGE = ("clear_preset_var1", "clear_preset_var2")
GATE_PINS = {"clock": "clock_gate_clock_pin", "enable": "clock_gate_enable_pin", "test": "clock_gate_test_pin"}

# rows over (clock, enable, test): the latch follows enable or test while the clock is low
STATETABLES = {
    "latch_posedge_precontrol": ("L L L : - : L", "L L H : - : H", "L H L : - : H", "L H H : - : H",
                                 "H - - : - : N"),
}
PICOSECOND = 1e-12
FEMTOFARAD = 1e-15
DIGITS = 6

# ngspice prints six significant digits and results files round widths to four decimals,
# so a width on the full-swing width may lie a few hundred femtoseconds below it
PRINTED_SHARE = 1e-5
ROUNDING_PS = 0.0001
NOMINAL_ROUNDING_PS = 0.0005
SLEW_MATCH_PS = 1e-6
LOAD_MATCH_FF = 1e-6
CONDITION_MATCH = 1e-9

# a table read back at its own probe gives the probe's figure to the rounding of both, 0.0001 ps each
CHECK_MATCH_PS = 0.001


class LibertyWriterError(Exception):
    pass


def library_name(corner_name):
    return f"{PREFIX}_{corner_name}"


def file_name(corner_name):
    return f"{library_name(corner_name)}.lib"


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _require(mapping, key, where):
    if not isinstance(mapping, dict):
        raise LibertyWriterError(f"{where} is not a JSON object")
    if key not in mapping:
        raise LibertyWriterError(f"{where} has no key {key!r}")
    return mapping[key]


def _numbers(mapping, key, where):
    values = _require(mapping, key, where)
    if not isinstance(values, list) or not values or not all(_is_number(v) for v in values):
        raise LibertyWriterError(f"{where}.{key} is not a non-empty list of numbers")
    return values


def _list(mapping, key, where, length):
    values = _require(mapping, key, where)
    if not isinstance(values, list):
        raise LibertyWriterError(f"{where}.{key} is not a list")
    if len(values) != length:
        raise LibertyWriterError(f"{where}.{key} holds {len(values)} entries for {length} slews; table lengths differ")
    return values


def _check_index(values, where, key, kit_points, scale, unit, what, match):
    """An index must rise in the library's unit too, and hold every point of the kit's index."""
    if len(values) < 2:
        raise LibertyWriterError(f"{where}.{key} {values} holds {len(values)} point; a table needs two or more")
    if values[0] <= 0:
        raise LibertyWriterError(f"{where}.{key}[0] {values[0]} {unit} is not positive")
    for number in range(1, len(values)):
        earlier, later = values[number - 1], values[number]
        if later <= earlier or _number(later * scale) == _number(earlier * scale):
            raise LibertyWriterError(
                f"{where}.{key}[{number}] {later} {unit} does not rise above {key}[{number - 1}] {earlier} {unit}; "
                f"the {what}s are not ascending")
    for point in kit_points:
        if not any(abs(point - v) <= match for v in values):
            raise LibertyWriterError(f"{where}.{key} {values} lacks the kit's {what} {point} {unit}, "
                                     "where every table starts")
    low, high = min(kit_points), max(kit_points)
    for number, value in enumerate(values):
        if not low - match <= value <= high + match:
            raise LibertyWriterError(f"{where}.{key}[{number}] {value} {unit} lies outside the kit's {what}s, "
                                     f"{low} to {high} {unit}, and characterisation adds points inside them only")


def _check_slews(slews, where, corner, key="slews_ps", kit_slews=None):
    kit_slews = corner.kit_slews_ps if kit_slews is None else kit_slews
    _check_index(slews, where, key, kit_slews, PICOSECOND / corner.time_unit_s, "ps", "slew", SLEW_MATCH_PS)


def _check_cases(arc, where, length):
    cases = _require(arc, "cases", where)
    if not isinstance(cases, dict) or not cases:
        raise LibertyWriterError(f"{where}.cases holds no case")
    for name, case in cases.items():
        place = f"{where}.cases.{name}"
        widths = _numbers(case, "widths_ps", place)
        if len(widths) != length:
            raise LibertyWriterError(f"{place}.widths_ps holds {len(widths)} entries for {length} slews; "
                                     "table lengths differ")
        criteria = _list(case, "criteria", place, length)
        if not all(isinstance(c, str) and c for c in criteria):
            raise LibertyWriterError(f"{place}.criteria {criteria} holds an entry that is no criterion name")
        _list(case, "trials", place, length)
    return cases


def _check_width(width, slew, where, corner, nominal_ps, factor, at=None):
    """Refuses a width that no search could have written at this slew, or at this slew and load."""
    at = at or f"slew {slew} ps"
    if _number(width * PICOSECOND / corner.time_unit_s) == "0":
        raise LibertyWriterError(f"{where} {width} ps prints as 0 in the library's time unit")
    floor = stimulus.floor_ps(slew, corner)
    if width < floor * (1 - PRINTED_SHARE) - ROUNDING_PS:
        raise LibertyWriterError(f"{where} {width} ps lies below the full-swing width {floor:.4f} ps "
                                 f"of slew {slew} ps")
    reference = floor + factor * nominal_ps
    slack = factor * NOMINAL_ROUNDING_PS + ROUNDING_PS
    if width > reference * (1 + PRINTED_SHARE) + slack:
        raise LibertyWriterError(f"{where} {width} ps lies above {reference:.4f} ps, the wide reference trial "
                                 f"at {at} that passed")


def _check_when(when, where):
    if not isinstance(when, dict) or not all(type(v) is int and v in (0, 1) for v in when.values()):
        raise LibertyWriterError(f"{where}.when {when!r} does not map pins to 0 or 1")


def _check_arc(arc, where, corner, plan, nominal_ps):
    pin = _require(arc, "pin", where)
    level = _require(arc, "level", where)
    when = _require(arc, "when", where)
    if not isinstance(pin, str) or not pin:
        raise LibertyWriterError(f"{where}.pin {pin!r} is not a pin name")
    if level not in LEVELS:
        raise LibertyWriterError(f"{where}.level {level!r} is neither high nor low")
    _check_when(when, where)

    # an arc outside the plan is refused where the library is written, and read alone takes the search's factor
    planned = next((a for a in plan.arcs if a.name == f"{pin}_{level}"), None)
    output = planned.output if planned else None
    factor = planned.reference_factor if planned else search.REFERENCE_FACTOR
    held = [key for key in LOADED_KEYS if key in arc]
    if planned is not None and output is None and held:
        raise LibertyWriterError(f"{where} holds {', '.join(held)}, but {planned.name} of {plan.name} passes its "
                                 "pulse to no output, so its table has a slew axis only")
    if output is not None and not held:
        raise LibertyWriterError(f"{where} holds a table over slew only, but {planned.name} of {plan.name} passes "
                                 f"its pulse to {output}, so its table needs output and loads_ff")
    if output is not None:
        _check_loaded_arc(arc, where, corner, plan, planned)
        return

    slews = _numbers(arc, "slews_ps", where)
    _check_slews(slews, where, corner)
    widths = _numbers(arc, "widths_ps", where)
    if len(widths) != len(slews):
        raise LibertyWriterError(f"{where}.widths_ps holds {len(widths)} entries for {len(slews)} slews; "
                                 "table lengths differ")
    criteria = _list(arc, "criteria", where, len(slews))
    binding = _list(arc, "binding_case", where, len(slews))
    cases = _check_cases(arc, where, len(slews))

    for number, (slew, width) in enumerate(zip(slews, widths)):
        _check_width(width, slew, f"{where}.widths_ps[{number}]", corner, nominal_ps, factor)
        for name, case in cases.items():
            _check_width(case["widths_ps"][number], slew, f"{where}.cases.{name}.widths_ps[{number}]",
                         corner, nominal_ps, factor)
        _check_widest(where, f"[{number}]", width, binding[number], criteria[number], cases,
                      lambda case: case[number])


def _check_widest(where, place, width, name, criterion, cases, at):
    """The written width is the widest case's, and its binding case and criterion are that case's."""
    widest = max(cases, key=lambda case: at(cases[case]["widths_ps"]))
    widest_ps = at(cases[widest]["widths_ps"])
    if width != widest_ps:
        raise LibertyWriterError(f"{where}.widths_ps{place} {width} ps is not the widest case's width, "
                                 f"{widest_ps} ps of case {widest}")
    if name not in cases:
        raise LibertyWriterError(f"{where}.binding_case{place} {name!r} names no case of the arc")
    if at(cases[name]["widths_ps"]) != widest_ps:
        raise LibertyWriterError(f"{where}.binding_case{place} {name} is "
                                 f"{at(cases[name]['widths_ps'])} ps wide, not the widest case "
                                 f"{widest} at {widest_ps} ps")
    if criterion != at(cases[name]["criteria"]):
        raise LibertyWriterError(f"{where}.criteria{place} {criterion!r} is not the criterion "
                                 f"{at(cases[name]['criteria'])!r} of its binding case {name}")


def _check_loaded_cases(arc, where, rows, columns):
    cases = _require(arc, "cases", where)
    if not isinstance(cases, dict) or not cases:
        raise LibertyWriterError(f"{where}.cases holds no case")
    for name, case in cases.items():
        place = f"{where}.cases.{name}"
        _number_grid(case, "widths_ps", place, rows, columns, "slews", "loads")
        _name_grid(case, "criteria", place, rows, columns)
        _grid(case, "trials", place, rows, columns, "slews", "loads")
    return cases


def _name_grid(mapping, key, where, rows, columns):
    values = _grid(mapping, key, where, rows, columns, "slews", "loads")
    for row, column, value in _points(values):
        if not isinstance(value, str) or not value:
            raise LibertyWriterError(f"{where}.{key}[{row}][{column}] {value!r} is no criterion name")
    return values


def _check_loaded_arc(arc, where, corner, plan, planned):
    """A pulse-width table over the pin's slew and the load on the output the pulse passes to,
    each load with the nominal delay measured there, which sets its wide reference trial."""
    output = _require(arc, "output", where)
    if output != planned.output:
        raise LibertyWriterError(f"{where}.output {output!r} is not {planned.output}, the output "
                                 f"{planned.name} of {plan.name} passes its pulse to in the plan")
    slews = _numbers(arc, "slews_ps", where)
    _check_slews(slews, where, corner)
    loads = _numbers(arc, "loads_ff", where)
    _check_index(loads, where, "loads_ff", _kit_index(delay.load_index_ff, corner, plan.name, output),
                 FEMTOFARAD / corner.capacitance_unit_f, "fF", "load", LOAD_MATCH_FF)
    nominals = _numbers(arc, "nominal_delays_ps", where)
    if len(nominals) != len(loads):
        raise LibertyWriterError(f"{where}.nominal_delays_ps holds {len(nominals)} entries for {len(loads)} "
                                 "loads; table lengths differ")
    for column, nominal in enumerate(nominals):
        if nominal <= 0:
            raise LibertyWriterError(f"{where}.nominal_delays_ps[{column}] {nominal} ps is not positive")

    rows, columns = len(slews), len(loads)
    widths = _number_grid(arc, "widths_ps", where, rows, columns, "slews", "loads")
    criteria = _name_grid(arc, "criteria", where, rows, columns)
    binding = _grid(arc, "binding_case", where, rows, columns, "slews", "loads")
    cases = _check_loaded_cases(arc, where, rows, columns)

    factor = planned.reference_factor
    for row, column, width in _points(widths):
        place = f"[{row}][{column}]"
        slew, load = slews[row], loads[column]
        at = f"slew {slew} ps and load {load} fF"
        _check_width(width, slew, f"{where}.widths_ps{place}", corner, nominals[column], factor, at)
        for name, case in cases.items():
            _check_width(case["widths_ps"][row][column], slew, f"{where}.cases.{name}.widths_ps{place}",
                         corner, nominals[column], factor, at)
        _check_widest(where, place, width, binding[row][column], criteria[row][column], cases,
                      lambda grid: grid[row][column])

    _check_pulse_probes(arc, where, slews, loads, widths)
    unsettled = _require(arc, "unsettled", where)
    if not isinstance(unsettled, dict) or sorted(unsettled) != ["load", "slew"] or not all(
            isinstance(v, list) for v in unsettled.values()):
        raise LibertyWriterError(f"{where}.unsettled is not a list of slew and of load intervals")


def _check_pulse_probes(arc, where, slews, loads, widths):
    """Each probe across the table gives back what the table holds at its place.

    A slew probe lies on a load of the index and a load probe on a slew of it, each inside the
    interval it names. A probe that became a table point holds the table's value as its direct
    figure. One that did not holds the table's bilinear value as its interpolated figure, as long as
    the intervals it names are still neighbours on their index, since a line added later inside them
    changes the table there. Knee, midpoint and fill probes build the single load lines, which later
    lines change, so they are not read back; nor is a centre that added a line through its own cell.
    """
    checks = _require(arc, "checks", where)
    if not isinstance(checks, list) or not checks:
        raise LibertyWriterError(f"{where}.checks holds no probe, so the table's axes cannot be checked")
    for number, check in enumerate(checks):
        place = f"{where}.checks[{number}]"
        kind = _require(check, "kind", place)
        if kind not in PULSE_PROBE_KINDS:
            raise LibertyWriterError(f"{place}.kind {kind!r} is none of {', '.join(PULSE_PROBE_KINDS)}")
        if kind not in READ_BACK_KINDS:
            continue
        slew = _probe_figure(check, "slew_ps", place)
        load = _probe_figure(check, "load_ff", place)
        direct = _probe_figure(check, "direct_ps", place)
        interpolated = _probe_figure(check, "interpolated_ps", place)
        added = _require(check, "added", place)
        if not isinstance(added, bool):
            raise LibertyWriterError(f"{place}.added {added!r} is neither true nor false")

        at = f"slew {slew} ps and load {load} fF"
        if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
            raise LibertyWriterError(f"{place} at {at} lies outside the table")
        row = _on_index(slews, slew)
        column = next((n for n, point in enumerate(loads) if abs(point - load) <= LOAD_MATCH_FF), None)
        if kind == "slew" and column is None:
            raise LibertyWriterError(f"{place} at load {load} fF lies on no load of the table, where a slew "
                                     "probe runs; the axes may be swapped")
        if kind == "load" and row is None:
            raise LibertyWriterError(f"{place} at slew {slew} ps lies on no slew of the table, where a load "
                                     "probe runs; the axes may be swapped")
        if kind == "centre" and not (slews[0] < slew < slews[-1] and loads[0] < load < loads[-1]):
            raise LibertyWriterError(f"{place} at {at} lies on the table's edge, where no centre probe runs")

        intervals = []
        if kind in ("slew", "centre"):
            intervals.append(("slew_interval_ps", slew, slews))
        if kind in ("load", "centre"):
            intervals.append(("load_interval_ff", load, loads))
        unchanged = True
        for key, at_value, index in intervals:
            ends = _require(check, key, place)
            if (not isinstance(ends, list) or len(ends) != 2 or not all(_is_number(v) for v in ends)
                    or not ends[0] < at_value < ends[1]):
                raise LibertyWriterError(f"{place}.{key} {ends!r} is no interval around the probe at {at}")
            low = next((n for n, v in enumerate(index) if abs(v - ends[0]) <= CHECK_MATCH_PS), None)
            high = next((n for n, v in enumerate(index) if abs(v - ends[1]) <= CHECK_MATCH_PS), None)
            if low is None or high is None:
                raise LibertyWriterError(f"{place}.{key} {ends} ends off the table's index")
            unchanged = unchanged and high == low + 1

        point = row is not None and column is not None
        if added and not point and kind != "centre":
            raise LibertyWriterError(f"{place} at {at} was added, but the table holds no point there")
        if (added and not point) or (not point and not unchanged):
            continue
        if point:
            found, stored, figure = widths[row][column], direct, "direct_ps"
        else:
            found = tables.interpolate_2d(slews, loads, widths, slew, load)
            stored, figure = interpolated, "interpolated_ps"
        if abs(found - stored) > CHECK_MATCH_PS:
            raise LibertyWriterError(f"{place}: the table reads {found:.4f} ps at {at}, where the probe holds "
                                     f"{figure} {stored} ps; the table was changed after it was measured, or "
                                     "its axes swapped")


def _grid(mapping, key, where, rows, columns, row_index="constrained slews", column_index="related slews"):
    """A table with one row per point of its first index and one entry per point of its second."""
    values = _require(mapping, key, where)
    if not isinstance(values, list) or len(values) != rows:
        found = f"{len(values)} rows" if isinstance(values, list) else "no list"
        raise LibertyWriterError(f"{where}.{key} holds {found} for {rows} {row_index}; table shapes differ")
    for number, row in enumerate(values):
        if not isinstance(row, list) or len(row) != columns:
            found = f"{len(row)} entries" if isinstance(row, list) else "no list"
            raise LibertyWriterError(f"{where}.{key}[{number}] holds {found} for {columns} {column_index}; "
                                     "table shapes differ")
    return values


def _points(grid):
    for row, values in enumerate(grid):
        for column, value in enumerate(values):
            yield row, column, value


def _number_grid(mapping, key, where, rows, columns, row_index="constrained slews", column_index="related slews"):
    values = _grid(mapping, key, where, rows, columns, row_index, column_index)
    for row, column, value in _points(values):
        if not _is_number(value):
            raise LibertyWriterError(f"{where}.{key}[{row}][{column}] {value!r} is not a finite number")
    return values


def _criterion_grid(mapping, key, where, rows, columns):
    values = _grid(mapping, key, where, rows, columns)
    for row, column, value in _points(values):
        if value not in SKEW_CRITERIA:
            raise LibertyWriterError(f"{where}.{key}[{row}][{column}] {value!r} is no criterion of a recovery "
                                     f"or removal search; those are {', '.join(SKEW_CRITERIA)}")
    return values


def _check_skew_cases(arc, where, planned, rows, columns):
    cases = _require(arc, "cases", where)
    if not isinstance(cases, dict) or not cases:
        raise LibertyWriterError(f"{where}.cases holds no case")
    names = [case.name for case in planned.cases]
    if sorted(cases) != sorted(names):
        raise LibertyWriterError(f"{where}.cases holds {sorted(cases)}, the plan of {planned.name} holds {names}")
    for name in names:
        place = f"{where}.cases.{name}"
        _number_grid(cases[name], "values_ps", place, rows, columns)
        _criterion_grid(cases[name], "criteria", place, rows, columns)
        trials = _grid(cases[name], "trials", place, rows, columns)
        for row, column, value in _points(trials):
            if type(value) is not int or value < 1:
                raise LibertyWriterError(f"{place}.trials[{row}][{column}] {value!r} is not a count of trials")
    return cases


def _check_skew(arc, where, corner, plan):
    pin = _require(arc, "pin", where)
    related = _require(arc, "related_pin", where)
    kind = _require(arc, "kind", where)
    when = _require(arc, "when", where)
    if kind not in SKEW_KINDS + CHECK_KINDS:
        raise LibertyWriterError(f"{where}.kind {kind!r} is none of {', '.join(SKEW_KINDS + CHECK_KINDS)}")
    _check_when(when, where)
    table = _require(arc, "table", where) if kind in CHECK_KINDS else "rise_constraint"
    planned = next((s for s in plan.skews if (s.pin, s.kind, s.table) == (pin, kind, table)), None)
    if planned is None:
        raise LibertyWriterError(f"{where}.pin {pin!r} has no {kind} arc with a {table} in the plan of {plan.name}")
    if related != planned.related:
        raise LibertyWriterError(f"{where}.related_pin {related!r} is not {planned.related}, "
                                 f"the related pin of {planned.name} in the plan")
    if when != planned.when:
        raise LibertyWriterError(f"{where}.when {when} is not {planned.when}, the side inputs of {planned.name} "
                                 "in the plan")

    constrained = _numbers(arc, "constrained_slews_ps", where)
    _check_slews(constrained, where, corner, "constrained_slews_ps")
    related_slews = _numbers(arc, "related_slews_ps", where)
    _check_slews(related_slews, where, corner, "related_slews_ps")
    rows, columns = len(constrained), len(related_slews)
    values = _number_grid(arc, "values_ps", where, rows, columns)
    spans = _number_grid(arc, "span_ps", where, rows, columns)
    criteria = _criterion_grid(arc, "criteria", where, rows, columns)
    binding = _grid(arc, "binding_case", where, rows, columns)
    cases = _check_skew_cases(arc, where, planned, rows, columns)
    unsettled = _require(arc, "unsettled", where)
    if not isinstance(unsettled, dict) or sorted(unsettled) != ["constrained", "related"] or not all(
            isinstance(v, list) for v in unsettled.values()):
        raise LibertyWriterError(f"{where}.unsettled is not a list of constrained and of related intervals")

    for row, column, span in _points(spans):
        place = f"[{row}][{column}]"
        if span <= 0:
            raise LibertyWriterError(f"{where}.span_ps{place} {span} ps is not positive")
        written = [("values_ps", values[row][column])] + [
            (f"cases.{case.name}.values_ps", cases[case.name]["values_ps"][row][column]) for case in planned.cases]
        for key, value in written:
            # the passing end may be +span itself, but -span is a failing end and no search ends there
            if value > span or value <= -span:
                raise LibertyWriterError(f"{where}.{key}{place} {value} ps lies beyond the cold bracket's "
                                         f"{'lower' if value < 0 else 'upper'} end at "
                                         f"{'-' if value < 0 else '+'}{span} ps, where no search can end")

        # a larger skew always passes, so the largest case value binds; a tie keeps the plan's first case
        worst = max(planned.cases, key=lambda case: cases[case.name]["values_ps"][row][column]).name
        worst_ps = cases[worst]["values_ps"][row][column]
        if values[row][column] != worst_ps:
            raise LibertyWriterError(f"{where}.values_ps{place} {values[row][column]} ps is not the largest case "
                                     f"value, {worst_ps} ps of case {worst}")
        name = binding[row][column]
        if name not in cases:
            raise LibertyWriterError(f"{where}.binding_case{place} {name!r} names no case of the arc")
        if cases[name]["values_ps"][row][column] != worst_ps:
            raise LibertyWriterError(f"{where}.binding_case{place} {name} holds "
                                     f"{cases[name]['values_ps'][row][column]} ps, not the largest case "
                                     f"{worst} at {worst_ps} ps")
        if criteria[row][column] != cases[name]["criteria"][row][column]:
            raise LibertyWriterError(f"{where}.criteria{place} {criteria[row][column]!r} is not the criterion "
                                     f"{cases[name]['criteria'][row][column]!r} of its binding case {name}")

    searched = _check_settled(cases, where, kind, planned, rows, columns)
    _check_skew_probes(arc, where, constrained, related_slews, values if searched is None else searched)
    if searched is not None:
        for row, column, start in _points(_grid(arc, "start", where, rows, columns)):
            name = binding[row][column]
            if start != cases[name]["start"][row][column]:
                raise LibertyWriterError(f"{where}.start[{row}][{column}] {start!r} is not the start "
                                         f"{cases[name]['start'][row][column]!r} of its binding case {name}")


def _check_settled(cases, where, kind, planned, rows, columns):
    """A recovery or setup table holds each case searched after the writes and from the settled
    state, and the larger of the two; returns the grid of the writes' values, which the probes hold."""
    settled_keys = ("start", "written_ps", "settled_ps", "settled_trials")
    if kind not in SETTLED_KINDS:
        for name, case in cases.items():
            extra = [key for key in settled_keys if key in case]
            if extra:
                raise LibertyWriterError(f"{where}.cases.{name} holds {', '.join(extra)}, which a {kind} "
                                         "table never has")
        return None
    written = None
    for case in planned.cases:
        place = f"{where}.cases.{case.name}"
        found = cases[case.name]
        after = _number_grid(found, "written_ps", place, rows, columns)
        held = _number_grid(found, "settled_ps", place, rows, columns)
        starts = _grid(found, "start", place, rows, columns)
        for row, column, count in _points(_grid(found, "settled_trials", place, rows, columns)):
            if type(count) is not int or count < 1:
                raise LibertyWriterError(f"{place}.settled_trials[{row}][{column}] {count!r} is not a count of trials")
        for row, column, start in _points(starts):
            larger = "settled" if held[row][column] > after[row][column] else "written"
            value = found["values_ps"][row][column]
            if start != larger or value != max(after[row][column], held[row][column]):
                raise LibertyWriterError(f"{place}[{row}][{column}] holds {value} ps from start {start!r}, where "
                                         f"the writes give {after[row][column]} ps and the settled state "
                                         f"{held[row][column]} ps")
        written = after if written is None else [[max(a, b) for a, b in zip(one, other)]
                                                 for one, other in zip(written, after)]
    return written


def _probe_figure(check, key, where):
    value = _require(check, key, where)
    if not _is_number(value):
        raise LibertyWriterError(f"{where}.{key} {value!r} is not a finite number")
    return value


def _on_index(index, value):
    return next((number for number, point in enumerate(index) if abs(point - value) <= SLEW_MATCH_PS), None)


def _check_skew_probes(arc, where, constrained, related, values):
    """Each probe sits on the axis it names and the table gives back what the probe found there.

    A probe lies at the middle of an interval of its own axis, on the first or last line of the
    other. A probe that was added is a table point and holds its direct value; one that was not
    lies between two neighbours, whose line gives its interpolated value. A centre probe only
    has to lie inside the table, since a line added later through its cell changes the table there.
    """
    checks = _require(arc, "checks", where)
    if not isinstance(checks, list) or not checks:
        raise LibertyWriterError(f"{where}.checks holds no probe, so the table's axes cannot be checked")
    for number, check in enumerate(checks):
        place = f"{where}.checks[{number}]"
        axis = _require(check, "axis", place)
        if axis not in ("x", "y", "centre"):
            raise LibertyWriterError(f"{place}.axis {axis!r} is neither x (constrained), y (related) nor centre")
        x = _probe_figure(check, "constrained_ps", place)
        y = _probe_figure(check, "related_ps", place)
        direct = _probe_figure(check, "direct_ps", place)
        interpolated = _probe_figure(check, "interpolated_ps", place)
        if axis == "centre":
            if not (constrained[0] < x < constrained[-1] and related[0] < y < related[-1]):
                raise LibertyWriterError(f"{place} at constrained slew {x} ps and related slew {y} ps lies "
                                         "outside the table, where no centre probe runs")
            continue
        own, other = (constrained, related) if axis == "x" else (related, constrained)
        along, across = (x, y) if axis == "x" else (y, x)
        names = ("constrained", "related") if axis == "x" else ("related", "constrained")

        line = _on_index(other, across)
        if line not in (0, len(other) - 1):
            raise LibertyWriterError(f"{place} at {names[1]} slew {across} ps lies on neither the first nor the "
                                     f"last {names[1]} slew, where an axis-{axis} probe runs; the axes may be "
                                     "swapped")

        def value(point):
            return values[point][line] if axis == "x" else values[line][point]

        at = f"constrained slew {x} ps and related slew {y} ps"
        point = _on_index(own, along)
        if point is not None:
            _reads_back(place, at, value(point), direct, limits.SKEW_BOUND_PS, direct, "direct_ps")
            continue
        upper = next((n for n, v in enumerate(own) if v > along), None)
        if upper in (None, 0) or abs(round((own[upper - 1] + own[upper]) / 2, 3) - along) > SLEW_MATCH_PS:
            raise LibertyWriterError(f"{place} at {names[0]} slew {along} ps is neither a point nor the middle "
                                     f"of an interval of the {names[0]} slews; the axes may be swapped")
        low, high = own[upper - 1], own[upper]
        found = value(upper - 1) + (value(upper) - value(upper - 1)) * (along - low) / (high - low)
        _reads_back(place, at, found, direct, limits.SKEW_BOUND_PS, interpolated, "interpolated_ps")


def _reads_back(place, at, found, direct, allowed, stored, figure):
    """A table read at one of its own probes lies within the bound of the probe's direct figure and
    gives the figure the probe stored, to the rounding of both."""
    if abs(found - direct) > allowed:
        raise LibertyWriterError(f"{place}: the table reads {found:.4f} ps at {at}, where its own run measured "
                                 f"{direct} ps; {found - direct:+.4f} ps is beyond the {allowed:.4f} ps bound")
    if abs(found - stored) > CHECK_MATCH_PS:
        raise LibertyWriterError(f"{place}: the table reads {found:.4f} ps at {at}, where the probe holds {figure} "
                                 f"{stored} ps; the table was changed after it was measured, or its axes swapped")


def _recovery_removal(plan):
    return tuple(arc for arc in plan.skews if arc.kind in SKEW_KINDS)


def _setup_hold(plan):
    return tuple(arc for arc in plan.skews if arc.kind in CHECK_KINDS)


def skew_name(arc):
    """The plan's name of a recovery, removal, setup or hold table in a results file."""
    if arc["kind"] in CHECK_KINDS:
        return f"{arc['pin']}_{arc['kind']}_{'rise' if arc['table'] == 'rise_constraint' else 'fall'}"
    return f"{arc['pin']}_{arc['kind']}"


def _check_skews(results, source, corner, plan, keys=("recovery_removal",)):
    """The skew tables of a results file: recovery and removal in CELL.json, setup and hold in
    CELL.checks.json, which may hold some of the plan's setup and hold arcs only."""
    for key, planned in (("recovery_removal", _recovery_removal(plan)), ("setup_hold", _setup_hold(plan))):
        # setup and hold come from their own files, so a constraint entry may hold none of them yet
        if key not in keys or (key not in results and (not planned or key == "setup_hold")):
            continue
        arcs = _require(results, key, source)
        if not isinstance(arcs, list):
            raise LibertyWriterError(f"{source}: {key} is not a list")
        seen = set()
        for number, arc in enumerate(arcs):
            where = f"{source}: {key}[{number}]"
            _check_skew(arc, where, corner, plan)
            if (arc["kind"] in CHECK_KINDS) != (key == "setup_hold"):
                raise LibertyWriterError(f"{where}.kind {arc['kind']!r} does not belong in {key}")
            name = skew_name(arc)
            if name in seen:
                raise LibertyWriterError(f"{where} repeats arc {name}")
            seen.add(name)


def _check_conditions(results, source, corner):
    expected = {"corner": corner.name, "kit": KIT_NAME, "section": corner.section}
    for key, value in expected.items():
        found = _require(results, key, source)
        if found != value:
            raise LibertyWriterError(f"{source}: {key} {found!r} is not {value!r}, the corner being written")
    for key in ("vdd", "temperature"):
        found = _require(results, key, source)
        value = getattr(corner, key)
        if not _is_number(found) or abs(found - value) > CONDITION_MATCH:
            raise LibertyWriterError(f"{source}: {key} {found!r} is not {value}, the {corner.name} corner's")


def _check_cell(results, source, corner):
    """The planned cell a results file names, once its conditions are the corner's."""
    if not isinstance(results, dict):
        raise LibertyWriterError(f"{source} is not a JSON object")
    name = _require(results, "cell", source)
    if not isinstance(name, str):
        raise LibertyWriterError(f"{source}: cell is not a string")
    if name not in cells.CELLS:
        raise LibertyWriterError(f"{source}: cell {name} has no characterisation plan")
    _check_conditions(results, source, corner)
    return name, cells.cell(name)


def _longest_nominal_ps(plan, corner, source, results):
    """The window a session measures the nominal delay in, and for a cell with skew tables the cap
    beyond which the session refuses to search."""
    try:
        launch, end = search.nominal_window(plan, corner)
    except search.SearchError as error:
        raise LibertyWriterError(f"{source}: {error}") from None
    longest = end - launch
    if results.get("recovery_removal") or results.get("setup_hold"):
        return min(longest, stimulus.NOMINAL_CAP_PS)
    return longest


def _check_checks_results(results, source, corner):
    """A setup and hold results file: its conditions, the nominal delay its session measured and
    each table it holds."""
    name, plan = _check_cell(results, source, corner)
    nominal = _require(results, "nominal_delay_ps", source)
    if not _is_number(nominal) or nominal <= 0:
        raise LibertyWriterError(f"{source}: nominal_delay_ps {nominal!r} is not a positive number")
    longest = _longest_nominal_ps(plan, corner, source, results)
    if nominal > longest:
        raise LibertyWriterError(f"{source}: nominal_delay_ps {nominal} ps lies beyond {longest:g} ps, "
                                 f"the longest nominal delay a session writes for {name}")
    if not _require(results, "setup_hold", source):
        raise LibertyWriterError(f"{source}: setup_hold holds no table")
    _check_skews(results, source, corner, plan, keys=("setup_hold",))


def read_checks_results(path, corner):
    """Reads one setup and hold results file of a corner and refuses a table that no characterisation could have written."""
    results = _load(path, "setup and hold results")
    _check_checks_results(results, Path(path), corner)
    return results


def merge_checks(entry, checks, source):
    """The constraint results of a cell with the setup and hold tables of its checks files, each
    table from the first file that holds it."""
    found = {}
    for held in checks:
        if held["cell"] != entry["cell"]:
            raise LibertyWriterError(f"{source}: setup and hold results of {held['cell']} given for {entry['cell']}")
        for arc in held["setup_hold"]:
            found.setdefault(skew_name(arc), arc)
    merged = dict(entry)
    merged["setup_hold"] = list(found.values())
    return merged


def _check_results(results, source, corner, keys=("recovery_removal",)):
    name, plan = _check_cell(results, source, corner)

    # a cell without constraint arcs runs no search session, which is what measures the nominal delay
    nominal = _require(results, "nominal_delay_ps", source)
    if nominal is None and (plan.arcs or plan.skews):
        raise LibertyWriterError(f"{source}: nominal_delay_ps is null, but {name} has constraint arcs to search")
    if nominal is not None and (not _is_number(nominal) or nominal <= 0):
        raise LibertyWriterError(f"{source}: nominal_delay_ps {nominal!r} is not a positive number")
    if nominal is not None and plan.arcs:
        longest = _longest_nominal_ps(plan, corner, source, results)
        if nominal > longest:
            raise LibertyWriterError(f"{source}: nominal_delay_ps {nominal} ps lies beyond {longest:g} ps, "
                                     f"the longest nominal delay a session writes for {name}")

    capacitance = _require(results, "capacitance_ff", source)
    if not isinstance(capacitance, dict) or not capacitance:
        raise LibertyWriterError(f"{source}: capacitance_ff holds no pins")
    for pin, entry in capacitance.items():
        for edge in ("rise", "fall"):
            value = _require(entry, edge, f"{source}: capacitance_ff.{pin}")
            if not _is_number(value) or value <= 0:
                raise LibertyWriterError(f"{source}: capacitance_ff.{pin}.{edge} {value!r} is not a positive number")

    arcs = _require(results, "pulse_width", source)
    if not isinstance(arcs, list):
        raise LibertyWriterError(f"{source}: pulse_width is not a list")
    if arcs and nominal is None:
        raise LibertyWriterError(f"{source}: pulse_width holds {len(arcs)} arcs, but nominal_delay_ps is null")
    for number, arc in enumerate(arcs):
        _check_arc(arc, f"{source}: pulse_width[{number}]", corner, plan, nominal)
    _check_skews(results, source, corner, plan, keys)


def _kit_index(function, *arguments):
    try:
        return function(*arguments)
    except delay.DelayError as error:
        raise LibertyWriterError(str(error)) from None


def _direction(planned, case):
    return "rise" if case.outputs[planned.output] else "fall"


def _table_direction(name):
    return "rise" if "rise" in name else "fall"


def _check_delay_table(table, name, where, planned, rows, columns, corner):
    direction = _table_direction(name)
    values = _grid(table, "values_ps", where, rows, columns, "slews", "loads")
    time_scale = PICOSECOND / corner.time_unit_s
    for row, column, value in _points(values):
        place = f"{where}.values_ps[{row}][{column}]"
        if not _is_number(value) or value <= 0:
            raise LibertyWriterError(f"{place} {value!r} is not a finite positive number")
        if _number(value * time_scale) == "0":
            raise LibertyWriterError(f"{place} {value} ps prints as 0 in the library's time unit")
        if name.endswith("_transition") and value < delay.SMALLEST_TRANSITION_PS:
            raise LibertyWriterError(f"{place} {value} ps is shorter than {delay.SMALLEST_TRANSITION_PS} ps, "
                                     f"{delay.SAMPLES_PER_TRANSITION} of the finest step a run takes, so no "
                                     "run could have measured it")
    names = [case.name for case in planned.cases if _direction(planned, case) == direction]
    binding = _grid(table, "binding_case", where, rows, columns, "slews", "loads")
    for row, column, name in _points(binding):
        if name not in names:
            raise LibertyWriterError(f"{where}.binding_case[{row}][{column}] {name!r} names no {direction} case "
                                     f"of {planned.name}; those are {', '.join(names)}")


def _check_delay_probe(check, where, values, slews, loads, bound):
    """The table read back at the worst of its own points off the grid gives what was measured there."""
    count = _require(check, "count", where)
    if type(count) is not int or count < 1:
        raise LibertyWriterError(f"{where}.count {count!r} is no count of measured points off the grid, "
                                 "so the table cannot be checked against its own runs")
    worst = _require(check, "worst", where)
    place = f"{where}.worst"
    slew = _probe_figure(worst, "slew_ps", place)
    load = _probe_figure(worst, "load_ff", place)
    direct = _probe_figure(worst, "direct_ps", place)
    interpolated = _probe_figure(worst, "interpolated_ps", place)
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise LibertyWriterError(f"{place} at {slew} ps and {load} fF lies outside the table")
    if _on_index(slews, slew) is not None and any(abs(load - y) <= LOAD_MATCH_FF for y in loads):
        raise LibertyWriterError(f"{place} at {slew} ps and {load} fF is a grid point, not a point off the grid")
    found = tables.interpolate_2d(slews, loads, values, slew, load)
    _reads_back(place, f"{slew} ps and {load} fF", found, direct, limits.allowed_ps(direct, bound),
                interpolated, "interpolated_ps")


def delay_arcs(plan, related, pin):
    return [p for p in plan.delays if (p.related, p.output) == (related, pin)]


def delay_name(plan, arc):
    """The plan's name of a delay table in a results file, told apart by its timing type where a
    related pin and output carry two arcs."""
    for planned in delay_arcs(plan, arc["related_pin"], arc["pin"]):
        if planned.timing_type == arc.get("timing_type"):
            return planned.name
    return f"{arc['related_pin']}_{arc['pin']}"


def _check_delay_arc(arc, where, corner, plan, bound):
    """Refuses an arc other than the plan's, and tables that no characterisation could have written."""
    related = _require(arc, "related_pin", where)
    pin = _require(arc, "pin", where)
    if not any(p.related == related for p in plan.delays):
        raise LibertyWriterError(f"{where}.related_pin {related!r} starts no delay arc in the plan of {plan.name}")
    timing_type = _require(arc, "timing_type", where)
    planned = next((p for p in plan.delays if (p.related, p.output) == (related, pin)
                    and (p.timing_type == timing_type or len(delay_arcs(plan, related, pin)) == 1)), None)
    if planned is None:
        raise LibertyWriterError(f"{where}.pin {pin!r} ends no delay arc from {related} in the plan of {plan.name}")
    for key, value in (("timing_type", planned.timing_type), ("timing_sense", planned.sense)):
        found = _require(arc, key, where)
        if found != value:
            raise LibertyWriterError(f"{where}.{key} {found!r} is not {value}, the plan's for {planned.name}")
    when = _require(arc, "when", where)
    _check_when(when, where)
    if when != planned.when:
        raise LibertyWriterError(f"{where}.when {when} is not {planned.when}, the side inputs of {planned.name} "
                                 "in the plan")

    slews = _numbers(arc, "slews_ps", where)
    _check_slews(slews, where, corner, kit_slews=_kit_index(delay.slew_index_ps, corner))
    loads = _numbers(arc, "loads_ff", where)
    _check_index(loads, where, "loads_ff", _kit_index(delay.load_index_ff, corner, plan.name, pin),
                 FEMTOFARAD / corner.capacitance_unit_f, "fF", "load", LOAD_MATCH_FF)

    tables = _require(arc, "tables", where)
    directions = planned.directions()
    expected = [name for name in DELAY_TABLES if _table_direction(name) in directions]
    if not isinstance(tables, dict) or sorted(tables) != sorted(expected):
        found = sorted(tables) if isinstance(tables, dict) else repr(tables)
        raise LibertyWriterError(f"{where}.tables holds {found}, but the {' and '.join(directions)} output of "
                                 f"{planned.name} in the plan gives {', '.join(expected)}")
    for name in expected:
        _check_delay_table(tables[name], name, f"{where}.tables.{name}", planned, len(slews), len(loads), corner)

    checks = _require(arc, "checks", where)
    if not isinstance(checks, dict) or sorted(checks) != sorted(expected):
        raise LibertyWriterError(f"{where}.checks does not hold one entry for each of {', '.join(expected)}")
    for name in expected:
        _check_delay_probe(checks[name], f"{where}.checks.{name}", tables[name]["values_ps"], slews, loads, bound)
    unsettled = _require(arc, "unsettled", where)
    if not isinstance(unsettled, dict) or sorted(unsettled) != ["load", "slew"] or not all(
            isinstance(v, list) for v in unsettled.values()):
        raise LibertyWriterError(f"{where}.unsettled is not a list of slew and of load intervals")
    return planned


def _check_delay_results(results, source, corner):
    name, plan = _check_cell(results, source, corner)
    bound = limits.arc_bound()

    arcs = _require(results, "delay", source)
    if not isinstance(arcs, list):
        raise LibertyWriterError(f"{source}: delay is not a list")
    seen = set()
    for number, arc in enumerate(arcs):
        where = f"{source}: delay[{number}]"
        planned = _check_delay_arc(arc, where, corner, plan, bound)
        if planned.name in seen:
            raise LibertyWriterError(f"{where} repeats arc {planned.name}")
        seen.add(planned.name)
    missing = [arc.name for arc in plan.delays if arc.name not in seen]
    if missing:
        raise LibertyWriterError(f"{source}: delay holds no arc {', '.join(missing)} of the plan of {name}")


def _load(path, what):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyWriterError(f"{what} file {path} is missing") from None
    except OSError as error:
        raise LibertyWriterError(f"cannot read {what} file {path}: {error}") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise LibertyWriterError(f"{path}: invalid JSON: {error}") from None


def read_results(path, corner):
    """Reads one results file of a corner and refuses a table that no characterisation could have written."""
    results = _load(path, "results")
    _check_results(results, Path(path), corner)
    return results


def read_delay_results(path, corner):
    """Reads one delay results file of a corner and refuses a table that no characterisation could have written."""
    results = _load(path, "delay results")
    _check_delay_results(results, Path(path), corner)
    return results


def results_files(folder, cell):
    """The constraint and the delay results file of a cell in the folder of one corner."""
    folder = Path(folder)
    return [folder / f"{cell}.json", folder / f"{cell}{DELAY_SUFFIX}"]


def checks_file(folder, cell):
    return Path(folder) / f"{cell}{CHECKS_SUFFIX}"


def kind_of(path):
    """The cell of a results file and its part (constraints, delay or checks), from the file's name."""
    name = Path(path).name
    for suffix, part in ((DELAY_SUFFIX, "delay"), (CHECKS_SUFFIX, "checks"), (".json", "constraints")):
        if name.endswith(suffix):
            return name[:-len(suffix)], part
    raise LibertyWriterError(f"{path} is neither a results file CELL.json, a delay results file "
                             f"CELL{DELAY_SUFFIX} nor a setup and hold results file CELL{CHECKS_SUFFIX}")


def cell_of(path):
    """The cell of a results file and whether it holds delays, from the file's name."""
    name, part = kind_of(path)
    return name, part == "delay"


def _number(value):
    text = f"{value:.{DIGITS}f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def _row(values, scale):
    return EscapedString(", ".join(_number(v * scale) for v in values))


def _header_value(corner, key):
    values = corner.header.get_attributes(key)
    if len(values) != 1:
        raise LibertyWriterError(f"{corner.liberty}: expected one {key} in the header, found {len(values)}")
    return copy.deepcopy(values[0])


def _header(corner, name, loads, pulse_loads=None):
    library = Group("library", [name])
    for key in UNIT_KEYS + THRESHOLD_KEYS + NOMINAL_KEYS:
        library.attributes.append(Attribute(key, _header_value(corner, key)))
    library.attributes.append(Attribute("voltage_map", ["VDD", _number(corner.vdd)]))
    library.attributes.append(Attribute("voltage_map", ["VSS", "0"]))

    conditions = corner.header.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise LibertyWriterError(f"{corner.liberty}: expected one operating_conditions group, found {len(conditions)}")
    default = _header_value(corner, "default_operating_conditions")
    if str(default).strip('"') != str(conditions[0].args[0]).strip('"'):
        raise LibertyWriterError(f"{corner.liberty}: default_operating_conditions {default} names no operating_conditions group")
    library.attributes.append(Attribute("default_operating_conditions", default))
    library.groups.append(copy.deepcopy(conditions[0]))

    time_scale = PICOSECOND / corner.time_unit_s
    library.groups.append(Group("lu_table_template", [TEMPLATE], attributes=[
        Attribute("variable_1", "constrained_pin_transition"),
        Attribute("index_1", [_row(corner.kit_slews_ps, time_scale)]),
    ]))
    if pulse_loads is not None:
        # every loaded pulse-width table carries its own indexes, which override these
        library.groups.append(Group("lu_table_template", [LOAD_TEMPLATE], attributes=[
            Attribute("variable_1", "constrained_pin_transition"),
            Attribute("variable_2", "related_out_total_output_net_capacitance"),
            Attribute("index_1", [_row(corner.kit_slews_ps, time_scale)]),
            Attribute("index_2", [_row(pulse_loads, FEMTOFARAD / corner.capacitance_unit_f)]),
        ]))
    library.groups.append(Group("lu_table_template", [SKEW_TEMPLATE], attributes=[
        Attribute("variable_1", "constrained_pin_transition"),
        Attribute("variable_2", "related_pin_transition"),
        Attribute("index_1", [_row(corner.kit_slews_ps, time_scale)]),
        Attribute("index_2", [_row(corner.kit_slews_ps, time_scale)]),
    ]))

    # every delay table carries its own indexes, which override these
    library.groups.append(Group("lu_table_template", [DELAY_TEMPLATE], attributes=[
        Attribute("variable_1", "input_net_transition"),
        Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1", [_row(_kit_index(delay.slew_index_ps, corner), time_scale)]),
        Attribute("index_2", [_row(loads, FEMTOFARAD / corner.capacitance_unit_f)]),
    ]))
    return library


def _pg_pin(name, kind):
    return Group("pg_pin", [name], attributes=[
        Attribute("voltage_name", name),
        Attribute("pg_type", kind),
    ])


def _supplies():
    return [
        Attribute("related_power_pin", "VDD"),
        Attribute("related_ground_pin", "VSS"),
    ]


def _planned_arcs(plan, entry, left_out, source):
    """Pairs each results arc with the planned arc of the same name, dropping the left-out ones."""
    found = {}
    for arc in entry["pulse_width"]:
        name = f"{arc['pin']}_{arc['level']}"
        try:
            planned = plan.arc(name)
        except KeyError as error:
            raise LibertyWriterError(f"{source}: {error.args[0]}") from None
        if name in found:
            raise LibertyWriterError(f"{source}: arc {name} appears twice")
        if arc["when"] != planned.when:
            raise LibertyWriterError(f"{source}: arc {name} holds when {arc['when']}, the plan holds {planned.when}")
        planned_cases = [case.name for case in planned.cases]
        if sorted(arc["cases"]) != sorted(planned_cases):
            raise LibertyWriterError(f"{source}: arc {name} holds cases {sorted(arc['cases'])}, "
                                     f"the plan holds {planned_cases}")
        found[name] = arc

    missing = [a.name for a in plan.arcs if a.name not in found and (plan.name, a.name) not in left_out]
    if missing:
        raise LibertyWriterError(f"{source}: no results for arc {', '.join(missing)}")
    return [(planned, found[planned.name]) for planned in plan.arcs
            if planned.name in found and (plan.name, planned.name) not in left_out]


def _planned_skews(plan, entry, left_out, source):
    """Pairs each planned recovery or removal arc with its results, dropping the left-out ones."""
    found = {skew_name(arc): arc for arc in entry.get("recovery_removal", []) + entry.get("setup_hold", [])}
    planned_skews = plan.skews
    missing = [a.name for a in planned_skews if a.name not in found and (plan.name, a.name) not in left_out]
    if missing:
        raise LibertyWriterError(f"{source}: no results for arc {', '.join(missing)}")
    return [(planned, found[planned.name]) for planned in planned_skews
            if planned.name in found and (plan.name, planned.name) not in left_out]


def _planned_delays(plan, entry, left_out):
    """Pairs each planned delay arc with its results, in the plan's order, dropping the left-out ones."""
    found = {delay_name(plan, arc): arc for arc in entry["delay"]}
    return [(planned, found[planned.name]) for planned in plan.delays
            if (plan.name, planned.name) not in left_out]


def _condition(timing, when):
    condition, sdf = cells.when_expression(dict(when))
    if condition:
        timing.attributes.append(Attribute("when", EscapedString(condition)))
        timing.attributes.append(Attribute("sdf_cond", EscapedString(sdf)))


def _skew_groups(pin, skews, time_scale):
    """One timing group per related pin, kind and condition; setup and hold hold a rise_constraint
    and a fall_constraint side by side."""
    groups = {}
    for planned, arc in skews:
        if planned.pin != pin:
            continue
        key = (planned.related, planned.timing_type, tuple(sorted(planned.when.items())))
        if key not in groups:
            timing = Group("timing", [], attributes=[
                Attribute("related_pin", EscapedString(planned.related)),
                Attribute("timing_type", planned.timing_type),
            ])
            _condition(timing, planned.when)
            groups[key] = timing
        groups[key].groups.append(Group(planned.table, [SKEW_TEMPLATE], attributes=[
            Attribute("index_1", [_row(arc["constrained_slews_ps"], time_scale)]),
            Attribute("index_2", [_row(arc["related_slews_ps"], time_scale)]),
            Attribute("values", [_row(row, time_scale) for row in arc["values_ps"]]),
        ]))
    return list(groups.values())


def _delay_groups(pin, delays, time_scale, capacitance_scale):
    groups = []
    for planned, arc in delays:
        if planned.output != pin:
            continue
        timing = Group("timing", [], attributes=[
            Attribute("related_pin", EscapedString(planned.related)),
            Attribute("timing_sense", planned.sense),
            Attribute("timing_type", planned.timing_type),
        ])
        _condition(timing, planned.when)
        for name in DELAY_TABLES:
            if name in arc["tables"]:
                timing.groups.append(Group(name, [DELAY_TEMPLATE], attributes=[
                    Attribute("index_1", [_row(arc["slews_ps"], time_scale)]),
                    Attribute("index_2", [_row(arc["loads_ff"], capacitance_scale)]),
                    Attribute("values", [_row(row, time_scale) for row in arc["tables"][name]["values_ps"]]),
                ]))
        groups.append(timing)
    return groups


def _timing_groups(pin, arcs, time_scale, capacitance_scale):
    """One min_pulse_width group per condition for the arcs over slew, and one of its own for each
    arc over slew and load, which names the output whose load it reads."""
    by_when = {}
    for planned, arc in arcs:
        if planned.pin == pin:
            by_when.setdefault(tuple(sorted(planned.when.items())), []).append((planned, arc))

    groups = []
    for when in sorted(by_when):
        plain = [(planned, arc) for planned, arc in by_when[when] if planned.output is None]
        if plain:
            timing = Group("timing", [], attributes=[
                Attribute("related_pin", EscapedString(pin)),
                Attribute("timing_type", "min_pulse_width"),
            ])
            _condition(timing, when)
            for level in LEVELS:
                for planned, arc in plain:
                    if planned.level == level:
                        timing.groups.append(Group(planned.table, [TEMPLATE], attributes=[
                            Attribute("index_1", [_row(arc["slews_ps"], time_scale)]),
                            Attribute("values", [_row(arc["widths_ps"], time_scale)]),
                        ]))
            groups.append(timing)
        for level in LEVELS:
            for planned, arc in by_when[when]:
                if planned.output is not None and planned.level == level:
                    groups.append(_loaded_group(pin, planned, arc, time_scale, capacitance_scale))
    return groups


def _loaded_group(pin, planned, arc, time_scale, capacitance_scale):
    timing = Group("timing", [], attributes=[
        Attribute("related_pin", EscapedString(pin)),
        Attribute("related_output_pin", EscapedString(planned.output)),
        Attribute("timing_type", "min_pulse_width"),
    ])
    _condition(timing, planned.when)
    timing.groups.append(Group(planned.table, [LOAD_TEMPLATE], attributes=[
        Attribute("index_1", [_row(arc["slews_ps"], time_scale)]),
        Attribute("index_2", [_row(arc["loads_ff"], capacitance_scale)]),
        Attribute("values", [_row(row, time_scale) for row in arc["widths_ps"]]),
    ]))
    return timing


def _cell(entry, delays, kit, corner, left_out):
    name = entry["cell"]
    source = f"results of {name} at {corner.name}"
    try:
        plan = cells.cell(name)
    except KeyError as error:
        raise LibertyWriterError(error.args[0]) from None
    time_scale = PICOSECOND / corner.time_unit_s
    capacitance_scale = FEMTOFARAD / corner.capacitance_unit_f

    capacitance = entry["capacitance_ff"]
    if set(capacitance) != set(plan.inputs):
        raise LibertyWriterError(
            f"{source}: capacitance_ff holds pins {sorted(capacitance)}, the cell's inputs are {list(plan.inputs)}")
    arcs = _planned_arcs(plan, entry, left_out, source)
    skews = _planned_skews(plan, entry, left_out, source)
    timed = _planned_delays(plan, delays, left_out)

    storage = dict(plan.storage)
    kind = storage.pop("group")
    gating = kind == "clock_gating"
    group = Group("cell", [name], attributes=[Attribute("area", _number(kit.area(name)))])
    if gating:
        if storage["kind"] not in STATETABLES:
            raise LibertyWriterError(f"{name}: no state table for clock gate kind {storage['kind']}")
        group.attributes.append(Attribute("clock_gating_integrated_cell", EscapedString(storage["kind"])))
    group.groups.append(_pg_pin("VDD", "primary_power"))
    group.groups.append(_pg_pin("VSS", "primary_ground"))

    for pin, state in plan.outputs.items():
        attributes = [Attribute("direction", "output")]
        if gating:
            attributes += [Attribute("clock_gate_out_pin", "true"), Attribute("state_function", EscapedString(state))]
        else:
            attributes.append(Attribute("function", EscapedString(state)))
        attributes += _supplies()
        loads = [max(arc["loads_ff"]) for planned, arc in timed if planned.output == pin]
        if loads:
            attributes.append(Attribute("max_capacitance", _number(max(loads) * capacitance_scale)))
        group.groups.append(Group("pin", [pin], attributes=attributes,
                                  groups=_delay_groups(pin, timed, time_scale, capacitance_scale)))

    roles = {storage[role]: attribute for role, attribute in GATE_PINS.items()} if gating else {}
    for pin in plan.inputs:
        rise = capacitance[pin]["rise"]
        fall = capacitance[pin]["fall"]
        attributes = [Attribute("direction", "input")]
        if pin in plan.clock_pins:
            attributes.append(Attribute("clock", "true"))
        if pin in roles:
            attributes.append(Attribute(roles[pin], "true"))
        attributes += _supplies()
        attributes += [
            Attribute("capacitance", _number((rise + fall) / 2 * capacitance_scale)),
            Attribute("rise_capacitance", _number(rise * capacitance_scale)),
            Attribute("fall_capacitance", _number(fall * capacitance_scale)),
        ]
        timings = _timing_groups(pin, arcs, time_scale, capacitance_scale) + _skew_groups(pin, skews, time_scale)
        group.groups.append(Group("pin", [pin], attributes=attributes, groups=timings))

    if gating:
        group.groups.extend(_clock_gate_state(storage))
    elif kind != "none":
        group.groups.append(Group(kind, list(STATES), attributes=[
            Attribute(key, value if key in BARE_STORAGE else EscapedString(value)) for key, value in storage.items()
        ]))
    return group


def _clock_gate_state(storage):
    """The internal enable latch of a clock gate, as an internal pin and the statetable that drives it."""
    state = storage["state"]
    inputs = " ".join(storage[role] for role in GATE_PINS)
    return [
        Group("pin", [state], attributes=[
            Attribute("direction", "internal"),
            Attribute("internal_node", EscapedString(state)),
        ]),
        Group("statetable", [EscapedString(inputs), EscapedString(state)], attributes=[
            Attribute("table", EscapedString(", ".join(STATETABLES[storage["kind"]]))),
        ]),
    ]


def build_library(corner_name, results, delays, kit, left_out=()):
    """Returns the library Group of one corner from the constraint and the delay results of its cells;
    left_out holds (cell, arc name) pairs to leave out.

    An arc name is a pulse-width arc's (CLK_high), a recovery or removal arc's (RESET_B_recovery)
    or a delay arc's (CLK_Q).
    """
    corner = kit.corner(corner_name)
    left_out = set(left_out)

    by_cell = {}
    for number, entry in enumerate(results):
        _check_results(entry, f"results entry {number}", corner, ("recovery_removal", "setup_hold"))
        if entry["cell"] in by_cell:
            raise LibertyWriterError(f"two results for {entry['cell']} at {corner_name}")
        by_cell[entry["cell"]] = entry
    if not by_cell:
        raise LibertyWriterError(f"no results for corner {corner_name}")
    timed = {}
    for number, entry in enumerate(delays):
        _check_delay_results(entry, f"delay results entry {number}", corner)
        if entry["cell"] in timed:
            raise LibertyWriterError(f"two delay results for {entry['cell']} at {corner_name}")
        timed[entry["cell"]] = entry
    unpaired = sorted(set(by_cell) ^ set(timed))
    if unpaired:
        kind = "delay results" if unpaired[0] in by_cell else "constraint results"
        raise LibertyWriterError(f"{unpaired[0]} has no {kind} at {corner_name}; a cell needs both")

    for cell_name, arc_name in sorted(left_out):
        if cell_name not in by_cell:
            raise LibertyWriterError(f"left-out arc {arc_name} names {cell_name}, which has no results at {corner_name}")
        plan = cells.cell(cell_name)
        if arc_name not in [a.name for a in plan.arcs + plan.skews + plan.delays]:
            raise LibertyWriterError(f"left-out arc: {cell_name} has no pulse-width, recovery, removal or delay arc "
                                     f"{arc_name}")

    names = sorted(by_cell)
    first = cells.cell(names[0])
    loads = _kit_index(delay.load_index_ff, corner, first.name, next(iter(first.outputs)))
    loaded = [(name, arc.output) for name in names for arc in cells.cell(name).arcs
              if arc.output is not None and (name, arc.name) not in left_out]
    pulse_loads = _kit_index(delay.load_index_ff, corner, *loaded[0]) if loaded else None
    library = _header(corner, library_name(corner_name), loads, pulse_loads)
    for name in names:
        library.groups.append(_cell(by_cell[name], timed[name], kit, corner, left_out))
    return library


def _text(library, source):
    banner = (f"/* Generated by degrade_correlator write-lib from the results of corner {source}. "
              "Edit the results or the writer, not this file. */")
    return f"{banner}\n{library}\n"


def write_library(corner_name, paths, out_path, kit, left_out=()):
    """Writes the library of one corner from the given results files and returns its path.

    paths holds both files of every cell, CELL.json and CELL.delay.json, and its setup and hold
    files CELL.checks.json, the first one given taking precedence for each table. out_path is the
    file itself when it ends in .lib, otherwise the folder that receives sg13g2_dc_CORNER.lib.
    """
    if isinstance(paths, (str, Path)):
        raise LibertyWriterError(f"write_library takes a list of results files, not {paths}")
    corner = kit.corner(corner_name)
    paths = [Path(p) for p in paths]
    if not paths:
        raise LibertyWriterError(f"no results files for corner {corner_name}")

    read = {False: [], True: []}
    sources = {False: {}, True: {}}
    checks = {}
    for path in paths:
        name, part = kind_of(path)
        if part == "checks":
            held = read_checks_results(path, corner)
            if held["cell"] != name:
                raise LibertyWriterError(f"{path} holds setup and hold results of {held['cell']}")
            checks.setdefault(name, []).append(held)
            continue
        timed = part == "delay"
        entry = (read_delay_results if timed else read_results)(path, corner)
        cell = entry["cell"]
        kind = "delay results" if timed else "results"
        if cell != name:
            raise LibertyWriterError(f"{path} holds {kind} of {cell}")
        if cell in sources[timed]:
            raise LibertyWriterError(f"{sources[timed][cell]} and {path} both hold {kind} of {cell} at {corner_name}")
        sources[timed][cell] = path
        read[timed].append(entry)
    for timed in (True, False):
        for cell, path in sorted(sources[not timed].items()):
            if cell not in sources[timed]:
                expected = results_files(path.parent, cell)[int(timed)]
                raise LibertyWriterError(f"{path} comes without {expected}, which is not given; a cell needs both")

    unpaired = sorted(set(checks) - set(sources[False]))
    if unpaired:
        raise LibertyWriterError(f"setup and hold results of {unpaired[0]} come without its results CELL.json")
    constraints = [merge_checks(entry, checks.get(entry["cell"], []), f"results of {entry['cell']} at {corner_name}")
                   for entry in read[False]]
    library = build_library(corner_name, constraints, read[True], kit, left_out)

    out_path = Path(out_path)
    if out_path.suffix != ".lib":
        out_path = out_path / file_name(corner_name)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    files.write_text(out_path, _text(library, corner_name))
    return out_path

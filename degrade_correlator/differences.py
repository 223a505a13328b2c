"""Every table point of one set of results against another, at the points both hold.

A pulse width may differ by the search's resolution, 0.25 ps, or 0.25 % of the cold bracket of
two nominal delays at the first slew of a table, where the search has no prediction. A skew may
differ by 0.5 ps. Points that only one set holds are counted, not compared.
"""

import csv
import json
import math
from pathlib import Path

from . import files, search

FIELDS = ("cell", "corner", "kind", "compared", "largest_ps", "at", "allowed_ps", "beyond", "only_old", "only_new")


class DifferencesError(Exception):
    pass


def _load(folder, corner, cell):
    path = Path(folder) / corner / f"{cell}.json"
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise DifferencesError(f"{path}: no results") from None
    except json.JSONDecodeError as error:
        raise DifferencesError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DifferencesError(f"{where}: {value!r} is not a number")
    return float(value)


def _key(value):
    return round(value, 6)


def _field(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise DifferencesError(f"{where}: a table has no {key}")
    return table[key]


def _width_points(results, where):
    points = {}
    for table in results.get("pulse_width", []):
        name = f"{_field(table, 'pin', where)}_{_field(table, 'level', where)}"
        slews, widths = table.get("slews_ps"), table.get("widths_ps")
        if not isinstance(slews, list) or not isinstance(widths, list) or len(slews) != len(widths):
            raise DifferencesError(f"{where} {name}: slews and widths differ in length or are missing")
        first = min(_number(s, f"{where} {name} slew") for s in slews) if slews else None
        for slew, width in zip(slews, widths):
            slew = _number(slew, f"{where} {name} slew")
            points[(name, _key(slew))] = (_number(width, f"{where} {name} at {slew:g} ps"), slew == first)
    return points


def _skew_points(results, where):
    points = {}
    for group in ("recovery_removal", "setup_hold"):
        for table in results.get(group, []):
            name = f"{_field(table, 'pin', where)}_{_field(table, 'kind', where)}"
            xs, ys, rows = table.get("constrained_slews_ps"), table.get("related_slews_ps"), table.get("values_ps")
            if (not all(isinstance(v, list) for v in (xs, ys, rows)) or len(rows) != len(xs)
                    or any(not isinstance(row, list) or len(row) != len(ys) for row in rows)):
                raise DifferencesError(f"{where} {name}: values do not fill the grid of their slews")
            for x, row in zip(xs, rows):
                for y, value in zip(ys, row):
                    points[(name, _key(_number(x, f"{where} {name}")), _key(_number(y, f"{where} {name}")))] = (
                        _number(value, f"{where} {name} at {x:g}, {y:g} ps"))
    return points


def _width_allowed(cold, nominal):
    if cold:
        return max(search.RESOLUTION_ABSOLUTE_PS, search.RESOLUTION_RELATIVE * search.REFERENCE_FACTOR * nominal)
    return search.RESOLUTION_ABSOLUTE_PS


def _row(cell, corner, kind, pairs, only_old, only_new):
    """pairs: (label, old, new, allowed) for each point both hold."""
    largest, at, allowed = 0.0, "", None
    beyond = 0
    for label, old, new, limit in pairs:
        difference = new - old
        if abs(difference) > limit + 1e-9:
            beyond += 1
        if allowed is None or abs(difference) > abs(largest):
            largest, at, allowed = difference, label, limit
    return {"cell": cell, "corner": corner, "kind": kind, "compared": len(pairs), "largest_ps": round(largest, 4),
            "at": at, "allowed_ps": None if allowed is None else round(allowed, 4), "beyond": beyond,
            "only_old": only_old, "only_new": only_new}


def compare(old_folder, new_folder, cells, corners):
    """One row per cell, corner and kind of table (width or skew)."""
    rows = []
    for corner in corners:
        for cell in cells:
            old, new = _load(old_folder, corner, cell), _load(new_folder, corner, cell)
            nominal = old.get("nominal_delay_ps")
            old_widths = _width_points(old, f"{old_folder} {corner} {cell}")
            new_widths = _width_points(new, f"{new_folder} {corner} {cell}")
            shared = sorted(set(old_widths) & set(new_widths))
            if shared and nominal is None:
                raise DifferencesError(f"{old_folder} {corner} {cell}: no nominal delay to size the cold bracket")
            pairs = [(f"{name} {slew:g} ps", old_widths[key][0], new_widths[key][0],
                      _width_allowed(old_widths[key][1], nominal))
                     for key in shared for name, slew in [key]]
            if old_widths or new_widths:
                rows.append(_row(cell, corner, "width", pairs, len(set(old_widths) - set(new_widths)),
                                 len(set(new_widths) - set(old_widths))))
            old_skews = _skew_points(old, f"{old_folder} {corner} {cell}")
            new_skews = _skew_points(new, f"{new_folder} {corner} {cell}")
            shared = sorted(set(old_skews) & set(new_skews))
            pairs = [(f"{name} {x:g}/{y:g} ps", old_skews[key], new_skews[key], search.SKEW_RESOLUTION_PS)
                     for key in shared for name, x, y in [key]]
            if old_skews or new_skews:
                rows.append(_row(cell, corner, "skew", pairs, len(set(old_skews) - set(new_skews)),
                                 len(set(new_skews) - set(old_skews))))
    return rows


def write(rows, path):
    def fill(temporary):
        with open(temporary, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=FIELDS, lineterminator="\n")
            writer.writeheader()
            writer.writerows(rows)
    files.write_whole(path, fill)

"""Every table point of one set of results against another, at the points both hold.

A pulse width may differ by the search's resolution, 0.25 ps, or 0.25 % of the cold bracket of
the arc's reference factor in nominal delays at the first slew of a table, where the search has no
prediction. A table over slew and load takes at each load the nominal delay at that load. A skew
may differ by 0.5 ps. A point beyond its allowance fails the comparison, and so does a table that
one side lacks. Points of a shared table that only one side holds are counted, not compared.
"""

import csv
from pathlib import Path

from . import cells, files, liberty_writer, search
from .kit import Kit

FIELDS = ("cell", "corner", "kind", "compared", "largest_ps", "at", "allowed_ps", "beyond", "only_old", "only_new")
KINDS = ("width", "skew")


class DifferencesError(Exception):
    pass


def _key(value):
    return round(value, 6)


def _tables(results, path):
    """Each table of a results file by name, as its kind, its points, the allowance of each point
    that the search reached without a prediction, and whether it has a load axis."""
    tables = {}

    def add(name, kind, points, cold=None, loaded=False):
        if name in tables:
            raise DifferencesError(f"{path}: table {name} appears twice")
        tables[name] = (kind, points, cold or {}, loaded)

    plan = cells.cell(results["cell"])
    factors = {arc.name: arc.reference_factor for arc in plan.arcs}
    for table in results["pulse_width"]:
        name = f"{table['pin']}_{table['level']}"
        factor = factors.get(name, search.REFERENCE_FACTOR)
        slews = [_key(slew) for slew in table["slews_ps"]]
        if "loads_ff" not in table:
            add(name, "width", dict(zip(slews, table["widths_ps"])),
                {slews[0]: _cold_ps(results["nominal_delay_ps"], factor)})
            continue
        loads = [_key(load) for load in table["loads_ff"]]
        points = {(slew, load): value for slew, row in zip(slews, table["widths_ps"])
                  for load, value in zip(loads, row)}
        add(name, "width", points, {(slews[0], load): _cold_ps(nominal, factor)
                                    for load, nominal in zip(loads, table["nominal_delays_ps"])}, loaded=True)
    for group in ("recovery_removal", "setup_hold"):
        for table in results.get(group, []):
            points = {(_key(x), _key(y)): value
                      for x, row in zip(table["constrained_slews_ps"], table["values_ps"])
                      for y, value in zip(table["related_slews_ps"], row)}
            add(liberty_writer.skew_name(table), "skew", points)
    if not tables:
        raise DifferencesError(f"{path}: no table to compare")
    kinds = cells.SKEW_KINDS + (cells.CHECK_KINDS if "setup_hold" in results else ())
    planned = [arc.name for arc in plan.arcs] + [arc.name for arc in plan.skews if arc.kind in kinds]
    lacking = [name for name in planned if name not in tables]
    if lacking:
        raise DifferencesError(f"{path}: no table {', '.join(lacking)} of the plan of {plan.name}")
    return tables


def _read(folder, corner, cell, kit):
    """The path and tables of one results file, read as write-lib reads it, with the setup and hold
    tables of its checks file where the folder holds one."""
    path = Path(folder) / corner / f"{cell}.json"
    checks = liberty_writer.checks_file(Path(folder) / corner, cell)
    try:
        results = liberty_writer.read_results(path, kit.corner(corner))
        if checks.is_file():
            held = liberty_writer.read_checks_results(checks, kit.corner(corner))
            results = liberty_writer.merge_checks(results, [held], str(checks))
    except liberty_writer.LibertyWriterError as error:
        raise DifferencesError(str(error)) from None
    if results["cell"] != cell:
        raise DifferencesError(f"{path}: cell {results['cell']} is not {cell}, the cell its name gives")
    return path, _tables(results, path)


def _cold_ps(nominal, factor):
    return max(search.RESOLUTION_ABSOLUTE_PS, search.RESOLUTION_RELATIVE * factor * nominal)


def _allowed_ps(kind, key, sides):
    """The larger of the allowances that the two sides give a point, each from its own cold points
    and nominal delays, so that the verdict does not depend on which side is old."""
    if kind == "skew":
        return search.SKEW_RESOLUTION_PS
    return max(cold.get(key, search.RESOLUTION_ABSOLUTE_PS) for cold in sides)


def _label(name, key, loaded=False):
    if loaded:
        return f"{name} {key[0]:g} ps/{key[1]:g} fF"
    if isinstance(key, tuple):
        return f"{name} {key[0]:g}/{key[1]:g} ps"
    return f"{name} {key:g} ps"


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


def _compare_cell(old_folder, new_folder, cell, corner, kit):
    (old_path, old), (new_path, new) = (_read(folder, corner, cell, kit) for folder in (old_folder, new_folder))
    for name in list(old) + list(new):
        if name not in old or name not in new:
            lacking, holding = (new_path, old_path) if name in old else (old_path, new_path)
            raise DifferencesError(f"{lacking}: no table {name}, which {holding} holds")

    pairs = {kind: [] for kind in KINDS}
    only = {kind: [0, 0] for kind in KINDS}
    for name, (kind, old_points, old_cold, loaded) in old.items():
        _, new_points, new_cold, _ = new[name]
        shared = [key for key in old_points if key in new_points]
        if not shared:
            raise DifferencesError(f"{old_path} and {new_path}: table {name} shares no point")
        pairs[kind] += [(_label(name, key, loaded), old_points[key], new_points[key],
                         _allowed_ps(kind, key, (old_cold, new_cold))) for key in shared]
        only[kind][0] += len(old_points) - len(shared)
        only[kind][1] += len(new_points) - len(shared)
    return [_row(cell, corner, kind, pairs[kind], *only[kind]) for kind in KINDS if pairs[kind]]


def compare(old_folder, new_folder, cells, corners, kit=None):
    """One row per cell, corner and kind of table (width or skew)."""
    kit = Kit() if kit is None else kit
    return [row for corner in corners for cell in cells
            for row in _compare_cell(old_folder, new_folder, cell, corner, kit)]


def refuse_beyond(rows):
    """Refuses rows holding a point beyond its allowance, once they are printed and written."""
    beyond = [row for row in rows if row["beyond"]]
    if not beyond:
        return
    count = sum(row["beyond"] for row in beyond)
    places = ", ".join(f"{row['beyond']} in the {row['kind']} tables of {row['cell']} at {row['corner']}"
                       for row in beyond)
    counted = "1 point lies beyond its" if count == 1 else f"{count} points lie beyond their"
    raise DifferencesError(f"{counted} allowance, {places}")


def write(rows, path):
    def fill(temporary):
        with open(temporary, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=FIELDS, lineterminator="\n")
            writer.writeheader()
            writer.writerows(rows)
    files.write_whole(path, fill)

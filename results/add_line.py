"""Adds index lines to one recovery table of a results file and searches their points after the writes
and from the settled state, with the characteriser's own table, fold and search.

We ran it once, for SET_B_recovery of sg13g2_sdfbbp_1 at typ, whose grid was refined before the settled
values raised two of its corners (doc/method.md, "The settled state"):

    python results/add_line.py sg13g2_sdfbbp_1 typ SET_B_recovery results --constrained 1076.34
"""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from degrade_correlator import cells, files, prove, search, stimulus, tables  # noqa: E402
from degrade_correlator.cache import CacheError  # noqa: E402
from degrade_correlator.characterise import SETTLED_KINDS, SkewTable  # noqa: E402
from degrade_correlator.kit import Kit, KitError  # noqa: E402
from degrade_correlator.ngspice import NgspiceError  # noqa: E402
from degrade_correlator.search import Outcome  # noqa: E402


class LineError(Exception):
    pass


def entry_of(results, arc_name, where):
    entries = results.get("recovery_removal") if isinstance(results, dict) else None
    if not isinstance(entries, list) or not all(isinstance(e, dict) and "pin" in e and "kind" in e for e in entries):
        raise LineError(f"{where}: recovery_removal is not a list of tables with a pin and a kind")
    found = [n for n, e in enumerate(entries) if f"{e['pin']}_{e['kind']}" == arc_name]
    if len(found) != 1:
        raise LineError(f"{where}: {len(found)} recovery tables named {arc_name}")
    entry = results["recovery_removal"][found[0]]
    if entry["kind"] not in SETTLED_KINDS:
        raise LineError(f"{where}: {arc_name} is a {entry['kind']} table, which has no settled search")
    return found[0], entry


SETTLED_KEYS = ("written_ps", "settled_ps", "criteria", "trials", "settled_trials")


def table_of(arc, corner, entry, where):
    """The arc's table as the characteriser held it: each point after the writes and from the settled state."""
    shape = len(entry.get("constrained_slews_ps", [])), len(entry.get("related_slews_ps", []))
    for name, case in entry.get("cases", {}).items():
        for key in SETTLED_KEYS:
            grid = case.get(key)
            if (not isinstance(grid, list) or len(grid) != shape[0]
                    or any(not isinstance(row, list) or len(row) != shape[1] for row in grid)):
                raise LineError(f"{where}: {arc.name} case {name} has no {key} of {shape[0]} by {shape[1]}")
    if not entry.get("cases") or "span_ps" not in entry or "unsettled" not in entry:
        raise LineError(f"{where}: {arc.name} lacks its cases, span_ps or unsettled intervals")
    table = SkewTable(arc, corner)
    table.xs, table.ys = list(entry["constrained_slews_ps"]), list(entry["related_slews_ps"])
    for i, x in enumerate(table.xs):
        for j, y in enumerate(table.ys):
            for name, case in entry["cases"].items():
                criterion, span = case["criteria"][i][j], entry["span_ps"][i][j]
                table.points.setdefault((x, y), {})[name] = Outcome(
                    None, case["written_ps"][i][j], None, criterion, [None] * case["trials"][i][j], span)
                table.held.setdefault((x, y), {})[name] = Outcome(
                    None, case["settled_ps"][i][j], None, criterion, [None] * case["settled_trials"][i][j], span)
    table.checks = list(entry["checks"])
    for axis, key, index in (("x", "constrained", table.xs), ("y", "related", table.ys)):
        table.settled[axis] = {(a, b) for a, b in zip(index, index[1:]) if [a, b] not in entry["unsettled"][key]}
    return table


def add_lines(table, constrained, related):
    """Puts the lines into the index and returns the points that no search has yet."""
    for value, index in [(v, table.xs) for v in constrained] + [(v, table.ys) for v in related]:
        if not index[0] < value < index[-1] or value in index:
            raise LineError(f"{table.arc.name}: a line at {value:g} ps is not inside an interval of its index")
    before = [[table.written(x, y)[0] for y in table.ys] for x in table.xs]
    xs, ys = list(table.xs), list(table.ys)
    table.xs = sorted(table.xs + list(constrained))
    table.ys = sorted(table.ys + list(related))
    points = [(x, y) for x in table.xs for y in table.ys if (x, y) not in table.points]
    starts = {point: round(tables.interpolate_2d(xs, ys, before, *point), 4) for point in points}
    return points, starts


def searches_for(cell, corner, table, points, starts):
    found = []
    for settled in (False, True):
        for x, y in points:
            for case in table.arc.cases:
                line = stimulus.skew_timeline(cell, table.arc, case, x, y, corner)
                found.append(search.Search(len(found), table.arc, case, x, line, starts[(x, y)], (), y,
                                           settled=settled))
    return found


def take(table, points, searches, outcomes):
    """Each outcome into its point; a probe of an earlier round on an added line stays that point's
    value after the writes, as a round of the characteriser keeps it."""
    for found, outcome in zip(searches, outcomes):
        point = (found.slew_ps, found.related_slew_ps)
        (table.held if found.settled else table.points).setdefault(point, {})[found.case.name] = outcome
    for check in table.checks:
        point = (check["constrained_ps"], check["related_ps"])
        if check["axis"] in ("x", "y") and point in points:
            # a probe keeps only the widest case, so a table of several cases cannot take it back
            if len(table.arc.cases) != 1:
                raise LineError(f"{table.arc.name}: a probe on an added line holds one value for "
                                f"{len(table.arc.cases)} cases")
            for name, outcome in table.points[point].items():
                table.points[point][name] = Outcome(outcome.search, check["direct_ps"], outcome.failing_ps,
                                                    outcome.criterion, outcome.trials, outcome.span_ps)
    for axis, index in (("x", table.xs), ("y", table.ys)):
        table.settled[axis] |= {(a, b) for a, b in zip(index, index[1:])}


def main(argv=None, kit=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("arc")
    parser.add_argument("results")
    parser.add_argument("--constrained", nargs="*", type=float, default=[])
    parser.add_argument("--related", nargs="*", type=float, default=[])
    parser.add_argument("--build", default="build/add_line")
    arguments = parser.parse_args(argv)

    if not arguments.constrained and not arguments.related:
        raise LineError("no line to add: give --constrained or --related slews")
    kit = kit or Kit()
    try:
        cell = cells.cell(arguments.cell)
        arc = cell.skew(arguments.arc)
    except KeyError as error:
        raise LineError(error.args[0]) from None
    corner = kit.corner(arguments.corner)
    path = Path(arguments.results) / arguments.corner / f"{arguments.cell}.json"
    if not path.is_file():
        raise LineError(f"results file {path} is missing")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LineError(f"{path}: not JSON: {error}") from None
    number, entry = entry_of(results, arguments.arc, path)

    table = table_of(arc, corner, entry, path)
    points, starts = add_lines(table, arguments.constrained, arguments.related)
    searches = searches_for(cell, corner, table, points, starts)
    outcomes = prove.direct_searches(cell, corner, kit, searches, arguments.build, "add_line")
    take(table, points, searches, outcomes)

    results["recovery_removal"][number] = table.result()
    results["searches"] += len(searches)
    results["transients"] += sum(len(outcome.trials) for outcome in outcomes)
    lines = ", ".join([f"{v:g} ps of constrained slew" for v in arguments.constrained]
                      + [f"{v:g} ps of related slew" for v in arguments.related])
    command = " ".join(["python results/add_line.py", arguments.cell, arguments.corner, arguments.arc, "RESULTS"]
                       + [f"--constrained {v:g}" for v in arguments.constrained]
                       + [f"--related {v:g}" for v in arguments.related])
    results["note"] += (f"; after that run, {arguments.arc} took lines at {lines}, searched after the writes and "
                        f"from the settled state by {command}")
    files.write_text(path, json.dumps(results, indent=1) + "\n")
    print(f"{path}: {arguments.arc} took {len(points)} points in {len(searches)} searches")


if __name__ == "__main__":
    try:
        main()
    except (LineError, KitError, NgspiceError, search.SearchError, CacheError, OSError) as error:
        sys.exit(f"add_line: {error}")

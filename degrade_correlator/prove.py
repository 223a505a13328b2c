"""Direct ngspice runs at slews and loads the tables never used, against the tables' interpolation.

The direct runs include the kit's netlist itself, not the characteriser's prepared copy, so
a fault in that copy shows here as a table that disagrees with the kit.
"""

import csv
import dataclasses
import io
import zlib
from pathlib import Path

import numpy

from . import cells, delay, files, limits, ngspice, search, stimulus, tables
from .cache import Cache
from .characterise import SETTLED_KINDS, load_ff, widest
from .kit import CORNERS, Kit
from .liberty_writer import delay_name, skew_name
from .session import Session

# A recovery or removal row gives the constrained pin's slew as slew_ps and the related pin's as
# related_slew_ps, which a pulse-width row leaves empty. A skew row leaves error_pct empty, since
# its bound is absolute and a skew near zero would give any percentage at all.
# A delay row names its table and gives the input slew as slew_ps and the output load as load_ff.
# It leaves related_slew_ps empty, and criterion too, since a delay or transition is read at fixed
# crossings and no search criterion binds it. A pulse-width row of an arc whose width depends on
# the load on an output gives that load as load_ff too, and every other row leaves it empty.
COLUMNS = ("cell", "corner", "arc", "table", "slew_ps", "related_slew_ps", "load_ff", "table_ps", "direct_ps",
           "error_ps", "error_pct", "allowed_ps", "criterion", "binding_case", "passed")

# reports written before delay arcs were proved, and before recovery and removal were
SKEW_COLUMNS = tuple(c for c in COLUMNS if c not in ("table", "load_ff"))
PULSE_COLUMNS = tuple(c for c in SKEW_COLUMNS if c != "related_slew_ps")

# empty on one kind of row
KIND_COLUMNS = ("table", "related_slew_ps", "load_ff", "error_pct", "criterion")

# with cell, corner, arc and table, these name a row's point, which a report holds once
POINT_COLUMNS = ("slew_ps", "related_slew_ps", "load_ff")

DELAY_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}

# probes of a pulse-width table over slew and load whose slews and loads the proof keeps off
PROBE_KINDS = ("slew", "load", "centre", "knee", "midpoint")


class ProofError(Exception):
    pass


def sample(index, count, seed, *names, preferred=(), avoid=()):
    """Fixed draw of off-grid points of one index: the last interval always, then the preferred
    intervals and then the others, each group in a random order, without repeats.

    A count of 0 draws one point in every interval.
    """
    intervals = list(zip(index, index[1:]))
    count = count or len(intervals)
    if count < 1 or not intervals:
        raise ProofError(f"cannot draw {count} points on index {index}")
    generator = numpy.random.default_rng([seed] + [zlib.crc32(n.encode()) for n in names])
    last = len(intervals) - 1
    rest = [int(i) for i in generator.permutation(last)]
    order = [last] + [i for i in rest if i in preferred] + [i for i in rest if i not in preferred]
    chosen = [order[i % len(order)] for i in range(count)]
    points = []
    for interval in chosen:
        low, high = intervals[interval]
        points.append(round(low + generator.uniform(0.1, 0.9) * (high - low), 3))
    used = set(index) | {round(a, 3) for a in avoid}
    if set(points) & used or len(set(points)) != len(points):
        raise ProofError(f"draw {points} repeats a point or lands on one the table used")
    return sorted(points)


def skew_points(arc_result, count, seed, *names):
    """Fixed (constrained, related) points of a recovery or removal table, off the grid in both axes.

    Each axis is drawn on its own. The points of both last intervals go together, and the
    others are paired in a fixed random order, the shorter draw taken round again.
    """
    probed = {"x": [], "y": []}
    for check in arc_result.get("checks", []):
        if check.get("axis") == "x":
            probed["x"].append(check["constrained_ps"])
        elif check.get("axis") == "y":
            probed["y"].append(check["related_ps"])
    constrained = sample(arc_result["constrained_slews_ps"], count, seed, *names, "constrained", avoid=probed["x"])
    related = sample(arc_result["related_slews_ps"], count, seed, *names, "related", avoid=probed["y"])
    return _pairs(constrained, related, seed, names)


def delay_points(arc_result, count, seed, *names):
    """Fixed (slew, load) points of a delay arc's tables, off the grid in both axes.

    The characteriser measured the middle of every interval of both indexes, so a draw that
    lands on one is refused. Points pair as skew_points pairs them.
    """
    slews = arc_result["slews_ps"]
    loads = arc_result["loads_ff"]
    slew_points = sample(slews, count, seed, *names, "slew", avoid=_middles(slews))
    load_points = sample(loads, count, seed, *names, "load", avoid=_middles(loads))
    return _pairs(slew_points, load_points, seed, names)


def pulse_points(arc_result, count, seed, *names):
    """Fixed (slew, load) points of a pulse-width table over slew and load, off the grid in both axes.

    Each index is drawn away from the slews and loads at which the characteriser probed the table.
    Points pair as skew_points pairs them.
    """
    probes = [check for check in arc_result.get("checks", []) if check.get("kind") in PROBE_KINDS]
    slews = sample(arc_result["slews_ps"], count, seed, *names, "slew",
                   avoid=[check["slew_ps"] for check in probes if check.get("slew_ps") is not None])
    loads = sample(arc_result["loads_ff"], count, seed, *names, "load",
                   avoid=[check["load_ff"] for check in probes if check.get("load_ff") is not None])
    return _pairs(slews, loads, seed, names)


def _middles(index):
    return [round((a + b) / 2, 4) for a, b in zip(index, index[1:])]


def _pairs(first, second, seed, names):
    """Both last points together, then the others in a fixed random order, the shorter draw taken round again."""
    generator = numpy.random.default_rng([seed] + [zlib.crc32(n.encode()) for n in names + ("pairs",)])
    others = [second[int(i)] for i in generator.permutation(len(second) - 1)]
    xs = [first[-1]] + first[:-1]
    ys = [second[-1]] + others
    return [(xs[i % len(xs)], ys[i % len(ys)]) for i in range(max(len(xs), len(ys)))]


def width_table_ps(arc_result, slew, load=None, case_name=None):
    """Value of a pulse-width table, or of one case's widths, at a slew, and at a load where the
    table has a load axis."""
    values = arc_result["widths_ps"] if case_name is None else arc_result["cases"][case_name]["widths_ps"]
    if load is None:
        return tables.interpolate(arc_result["slews_ps"], values, slew)
    return tables.interpolate_2d(arc_result["slews_ps"], arc_result["loads_ff"], values, slew, load)


def table_prediction(arc_result, case_name, slew, corner, load=None):
    return max(stimulus.floor_ps(slew, corner), width_table_ps(arc_result, slew, load, case_name))


def loaded(arc, arc_result, where):
    """Whether a pulse-width arc's results hold a load axis, refusing results that differ from the plan."""
    if arc.output is None:
        if "loads_ff" in arc_result or "output" in arc_result:
            raise ProofError(f"{where}: results hold {arc.name} over slew and load, but its plan has no load axis")
        return False
    if "loads_ff" not in arc_result or arc_result.get("output") != arc.output:
        raise ProofError(f"{where}: results hold {arc.name} without a load axis on {arc.output}, "
                         "which its plan gives it")
    return True


def skew_table_ps(arc_result, constrained, related, case_name=None):
    """Bilinear value of a recovery or removal table, or of one case's values."""
    values = arc_result["values_ps"] if case_name is None else arc_result["cases"][case_name]["values_ps"]
    return tables.interpolate_2d(arc_result["constrained_slews_ps"], arc_result["related_slews_ps"], values,
                                 constrained, related)


def skew_tables(results, cell, skip=()):
    """The recovery and removal tables of a results file, or the setup and hold tables of a checks
    file, refusing a planned arc that the results lack."""
    found = {skew_name(r): r for r in results.get("recovery_removal", []) + results.get("setup_hold", [])}
    kinds = cells.CHECK_KINDS if "setup_hold" in results else cells.SKEW_KINDS
    planned = [arc.name for arc in cell.skews]
    unplanned = [name for name in found if name not in planned]
    if unplanned:
        raise ProofError(f"{cell.name} {results['corner']}: results hold {', '.join(unplanned)}, "
                         "which the cell's plan lacks")
    missing = [arc.name for arc in cell.skews if arc.kind in kinds and arc.name not in found and arc.name not in skip]
    if missing:
        raise ProofError(f"{cell.name} {results['corner']}: results hold no recovery, removal, setup or hold table "
                         f"for {', '.join(missing)}")
    return [(cell.skew(name), found[name]) for name in found if name not in skip]


def delay_tables(results, cell, skip=()):
    """The delay arcs to prove, refusing a planned arc that the results lack."""
    found = {delay_name(cell, r): r for r in results.get("delay", [])}
    unplanned = [name for name in found if name not in [arc.name for arc in cell.delays]]
    if unplanned:
        raise ProofError(f"{cell.name} {results['corner']}: delay results hold {', '.join(unplanned)}, "
                         "which the cell's plan lacks")
    missing = [arc.name for arc in cell.delays if arc.name not in found and arc.name not in skip]
    if missing:
        raise ProofError(f"{cell.name} {results['corner']}: delay results hold no table for {', '.join(missing)}")
    return [(arc, found[arc.name]) for arc in cell.delays if arc.name in found and arc.name not in skip]


def direct_delays(cell, corner, kit, requests, build_dir):
    """Every case's delay and transition at each point of each arc, from one session on the kit's
    own netlist, never the characteriser's copy."""
    folder = Path(build_dir) / "proof" / corner.name / cell.name / "delay"
    found = {}
    try:
        with delay.open_session(cell, corner, kit, folder, cache=Cache(Path(build_dir) / "cache"),
                                netlist=kit.netlist) as session:
            for arc, arc_result, points in requests:
                sizing = delay.Sizing.from_table(arc, arc_result)
                found[arc.name] = delay.measure(session, cell, corner, arc, points, sizing)
    except delay.DelayError as error:
        raise ProofError(f"{cell.name} {corner.name}: {error}") from None
    return found


def prove_delays(results, count, seed, build_dir, kit=None, bound=None, skip=()):
    """Rows of every point of every delay and transition table of one cell at one corner."""
    kit = kit or Kit()
    bound = bound or limits.arc_bound()
    cell = cells.cell(results["cell"])
    corner = kit.corner(results["corner"])
    requests = [(arc, arc_result, delay_points(arc_result, count, seed, cell.name, corner.name, arc.name))
                for arc, arc_result in delay_tables(results, cell, skip)]
    if not requests:
        return []
    found = direct_delays(cell, corner, kit, requests, build_dir)

    rows = []
    for arc, arc_result, points in requests:
        # the characteriser's own rule: each table takes the slowest case of its direction
        figures = delay.DelayTable(arc, arc_result["slews_ps"], arc_result["loads_ff"], bound)
        figures.measured = found[arc.name]
        for slew, load in points:
            for name, (value, case_name) in figures.written((slew, load)).items():
                table = tables.interpolate_2d(arc_result["slews_ps"], arc_result["loads_ff"],
                                              arc_result["tables"][name]["values_ps"], slew, load)
                error, allowed, passed = compare(table, value, bound)
                rows.append({
                    "cell": cell.name, "corner": corner.name, "arc": arc.name, "table": name, "slew_ps": slew,
                    "related_slew_ps": None, "load_ff": load, "table_ps": round(table, 4),
                    "direct_ps": round(value, 4), "error_ps": round(error, 4),
                    "error_pct": round(100 * error / value, 3), "allowed_ps": round(allowed, 4),
                    "criterion": None, "binding_case": case_name, "passed": passed,
                })
    return rows


def direct_searches(cell, corner, kit, searches, build_dir, name):
    """Outcomes of searches run in one session on the kit's own netlist, never the characteriser's copy."""
    ports, subcircuit = kit.subcircuit(cell.name)
    folder = Path(build_dir) / name / corner.name / cell.name
    text = search.session_deck(cell, corner, kit, kit.netlist, ports, load_ff(corner))
    with Session(text, folder, kit, cache=Cache(Path(build_dir) / "cache"), name=name,
                 tail=(search.TAIL_DECK, search.tail_deck(text))) as session:
        output, searches = search.run(session, cell, corner, searches, nodes=search.ic_nodes(cell, ports, subcircuit))
    return search.parse(output, searches, corner)[1]


def prove_cell(results, count, seed, build_dir, kit=None, bound=None, skip=(), delays=None):
    """Rows of every proved point of one cell at one corner: its constraint results, and its
    delay results when given."""
    kit = kit or Kit()
    bound = bound or limits.arc_bound()
    cell = cells.cell(results["cell"])
    corner = kit.corner(results["corner"])
    requests = []
    for arc_result in results.get("pulse_width", []):
        arc = cell.arc(f"{arc_result['pin']}_{arc_result['level']}")
        if arc.name in skip:
            continue
        if loaded(arc, arc_result, f"{cell.name} {corner.name}"):
            for point in pulse_points(arc_result, count, seed, cell.name, corner.name, arc.name):
                for case in arc.cases:
                    requests.append((arc, arc_result, case, point))
            continue
        own = [c != "input_swing" for c in arc_result["criteria"]]
        preferred = {i for i in range(len(own) - 1) if own[i] or own[i + 1]}
        probed = [check["slew_ps"] for check in arc_result.get("checks", [])]
        for slew in sample(arc_result["slews_ps"], count, seed, cell.name, corner.name, arc.name,
                           preferred=preferred, avoid=probed):
            for case in arc.cases:
                requests.append((arc, arc_result, case, slew))
    for arc, arc_result in skew_tables(results, cell, skip):
        for point in skew_points(arc_result, count, seed, cell.name, corner.name, arc.name):
            for case in arc.cases:
                requests.append((arc, arc_result, case, point))
    if delays is not None and (delays["cell"], delays["corner"]) != (cell.name, corner.name):
        raise ProofError(f"{cell.name} {corner.name}: delay results are of {delays['cell']} {delays['corner']}")
    delay_rows = [] if delays is None else prove_delays(delays, count, seed, build_dir, kit, bound, skip)
    if not requests and not delay_rows:
        raise ProofError(f"{cell.name} {corner.name}: no arc to prove")
    if not requests:
        return delay_rows

    searches = []
    for number, (arc, arc_result, case, point) in enumerate(requests):
        if isinstance(arc, cells.SkewArc):
            constrained, related = point
            line = stimulus.skew_timeline(cell, arc, case, constrained, related, corner)
            searches.append(search.Search(number, arc, case, constrained, line,
                                          skew_table_ps(arc_result, constrained, related, case.name), (), related))
        elif arc.output:
            slew, load = point
            line = stimulus.timeline(cell, arc, case, slew, corner)
            searches.append(search.Search(number, arc, case, slew, line,
                                          table_prediction(arc_result, case.name, slew, corner, load), load_ff=load))
        else:
            line = stimulus.timeline(cell, arc, case, point, corner)
            searches.append(search.Search(number, arc, case, point, line,
                                          table_prediction(arc_result, case.name, point, corner)))
    # recovery and setup again from the settled state of the held pin, the larger value binding
    twins = [dataclasses.replace(found, number=len(searches) + index, settled=True)
             for index, found in enumerate(s for s in searches if _held(s))]
    outcomes = _larger(searches, direct_searches(cell, corner, kit, searches + twins, build_dir, "proof"))

    points = {}
    for (arc, arc_result, case, point), outcome in zip(requests, outcomes):
        points.setdefault((arc.name, point), (arc, arc_result, {}))[2][case.name] = outcome
    rows = []
    for (arc_name, point), (arc, arc_result, outcome_set) in points.items():
        direct, criterion, case_name = widest(outcome_set, arc.cases)
        slew, related, load = point, None, None
        if isinstance(arc, cells.SkewArc):
            slew, related = point
            table = skew_table_ps(arc_result, slew, related)
            error, allowed, passed = compare_skew(table, direct)
            share = None
        else:
            if arc.output:
                slew, load = point
            table = width_table_ps(arc_result, slew, load)
            error, allowed, passed = compare(table, direct, bound)
            share = round(100 * error / direct, 3)
        rows.append({
            "cell": cell.name, "corner": corner.name, "arc": arc_name, "slew_ps": slew, "related_slew_ps": related,
            "load_ff": load, "table_ps": round(table, 4), "direct_ps": round(direct, 4), "error_ps": round(error, 4),
            "error_pct": share, "allowed_ps": round(allowed, 4),
            "criterion": criterion, "binding_case": case_name, "passed": passed,
        })
    return rows + delay_rows


def _held(found):
    return found.kind == "skew" and found.arc.kind in SETTLED_KINDS


def _larger(searches, outcomes):
    """Each search's outcome, or its settled twin's where that is larger."""
    found = list(outcomes[:len(searches)])
    originals = [number for number, s in enumerate(searches) if _held(s)]
    for number, settled in zip(originals, outcomes[len(searches):]):
        if settled.width_ps > found[number].width_ps:
            found[number] = settled
    return found


def compare(table_ps, direct_ps, bound):
    """The table's error against a direct search, its allowance and whether it holds."""
    error = table_ps - direct_ps
    allowed = limits.allowed_ps(direct_ps, bound)
    return error, allowed, abs(error) <= allowed


def compare_skew(table_ps, direct_ps):
    """As compare, for recovery and removal, whose bound is one absolute figure for all such arcs."""
    error = table_ps - direct_ps
    return error, limits.SKEW_BOUND_PS, abs(error) <= limits.SKEW_BOUND_PS


def worst(rows):
    """Worst row of each cell, corner and arc, by error over its allowance."""
    found = {}
    for row in rows:
        key = (row["cell"], row["corner"], row["arc"])
        share = abs(float(row["error_ps"])) / float(row["allowed_ps"])
        if key not in found or share > found[key][0]:
            found[key] = (share, row)
    return {key: row for key, (share, row) in found.items()}


def _empty(value):
    return value is None or value == ""


def summary(row):
    """One line on an arc's worst row, as the prove command prints it."""
    verdict = "pass" if row["passed"] else "MISS"
    share = "" if _empty(row["error_pct"]) else f" ({float(row['error_pct']):+.2f} %)"
    where = f"{row['slew_ps']} ps"
    if not _empty(row.get("related_slew_ps")):
        where += f" and related slew {row['related_slew_ps']} ps"
    if not _empty(row.get("load_ff")):
        where += f" and {row['load_ff']} fF"
    table = "" if _empty(row.get("table")) else f" in {row['table']}"
    return (f"{verdict} {row['cell']} {row['corner']} {row['arc']}: worst {float(row['error_ps']):+.2f} ps{share}"
            f"{table} at {where}, allowed {row['allowed_ps']} ps")


def write_report(rows, path, command):
    buffer = io.StringIO()
    buffer.write(f"# made by: {command} ({ngspice.version()})\n")
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    order = lambda r: (r["cell"], r["corner"], r["arc"], r.get("table") or "", float(r["slew_ps"]),
                       -1.0 if _empty(r.get("related_slew_ps")) else float(r["related_slew_ps"]),
                       -1.0 if _empty(r.get("load_ff")) else float(r["load_ff"]))
    for row in sorted(rows, key=order):
        writer.writerow(row)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    files.write_text(path, buffer.getvalue())


def _figure(row, key, where):
    try:
        value = float(row[key])
    except ValueError:
        raise ProofError(f"{where}: {key} {row[key]!r} is not a number") from None
    if not numpy.isfinite(value):
        raise ProofError(f"{where}: {key} {row[key]} is not a finite number")
    return value


def read_report(path):
    """Reads a proof report and refuses a row whose figures or verdict no proof run could have written."""
    # the report rounds every figure to four decimals, so a figure may be off by half a unit
    # per rounding; inside that band a verdict at the allowance may go either way
    half_unit = 0.00005 + 1e-9
    path = Path(path)
    if not path.is_file():
        raise ProofError(f"proof report {path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# made by: "):
        raise ProofError(f"{path}: first line does not name the run that made it")
    reader = csv.DictReader(lines[1:])
    if tuple(reader.fieldnames or ()) not in (COLUMNS, SKEW_COLUMNS, PULSE_COLUMNS):
        raise ProofError(f"{path}: columns {reader.fieldnames} are not {list(COLUMNS)}")
    bound = limits.arc_bound()

    rows = []
    seen = {}
    for row in reader:
        where = f"{path}:{reader.line_num + 1}"
        if (None in row or any(v is None for v in row.values())
                or any(v == "" for k, v in row.items() if k not in KIND_COLUMNS)
                or row["passed"] not in ("True", "False")):
            raise ProofError(f"{where}: garbled row")
        figures = {key: _figure(row, key, where)
                   for key in ("slew_ps", "table_ps", "direct_ps", "error_ps", "allowed_ps")}

        plan = cells.CELLS.get(row["cell"])
        if plan is None:
            raise ProofError(f"{where}: cell {row['cell']} has no characterisation plan")
        if row["corner"] not in CORNERS:
            raise ProofError(f"{where}: corner {row['corner']} is not one of {', '.join(CORNERS)}")
        skew = row["arc"] in [arc.name for arc in plan.skews]
        timed = row["arc"] in [arc.name for arc in plan.delays]
        if not skew and not timed and row["arc"] not in [arc.name for arc in plan.arcs]:
            raise ProofError(f"{where}: {row['cell']} has no pulse-width, recovery, removal or delay arc {row['arc']}")
        row.update({key: "" for key in COLUMNS if key not in row})
        if timed:
            arc = plan.delay(row["arc"])
            wanted = [t for direction in arc.directions() for t in DELAY_TABLES[direction]]
            if row["table"] not in wanted:
                raise ProofError(f"{where}: table {row['table']!r} is not one of {row['arc']}'s "
                                 f"{', '.join(wanted)}")
            if _empty(row["load_ff"]):
                raise ProofError(f"{where}: load_ff is missing on delay arc {row['arc']}")
            figures["load_ff"] = _figure(row, "load_ff", where)
            if not _empty(row["criterion"]):
                raise ProofError(f"{where}: criterion {row['criterion']} on delay arc {row['arc']}, "
                                 "which no search criterion binds")
        else:
            if not _empty(row["table"]):
                raise ProofError(f"{where}: table {row['table']} on {row['arc']}, which is no delay arc")
            output = None if skew else plan.arc(row["arc"]).output
            if output is None and not _empty(row["load_ff"]):
                raise ProofError(f"{where}: load_ff {row['load_ff']} on {row['arc']}, which has no load axis")
            if output is not None:
                if _empty(row["load_ff"]):
                    raise ProofError(f"{where}: load_ff is missing on pulse-width arc {row['arc']}, whose width "
                                     f"depends on the load on {output}")
                figures["load_ff"] = _figure(row, "load_ff", where)
            if _empty(row["criterion"]):
                raise ProofError(f"{where}: criterion is missing on {row['arc']}")

        related = row.get("related_slew_ps")
        if skew:
            if _empty(related):
                raise ProofError(f"{where}: related_slew_ps is missing; {row['arc']} is timed against "
                                 "a related pin's slew")
            figures["related_slew_ps"] = _figure(row, "related_slew_ps", where)
            if not _empty(row["error_pct"]):
                raise ProofError(f"{where}: error_pct {row['error_pct']} on {row['arc']}, whose bound is absolute; "
                                 "a recovery or removal row leaves it empty")
            specified = limits.SKEW_BOUND_PS
            basis = "for every recovery and removal arc"
        else:
            kind = "delay" if timed else "pulse-width"
            if not _empty(related):
                raise ProofError(f"{where}: related_slew_ps {related} on {kind} arc {row['arc']}, "
                                 "which has no related pin")
            if _empty(row["error_pct"]):
                raise ProofError(f"{where}: error_pct is missing on {kind} arc {row['arc']}")
            figures["error_pct"] = _figure(row, "error_pct", where)
            specified = limits.allowed_ps(figures["direct_ps"], bound)
            basis = f"for direct_ps {row['direct_ps']}"
        for key in ("slew_ps", "related_slew_ps", "load_ff"):
            if key in figures and figures[key] <= 0:
                raise ProofError(f"{where}: {key} {row[key]} is not positive")

        allowed = figures["allowed_ps"]
        if allowed <= 0:
            raise ProofError(f"{where}: allowed_ps {row['allowed_ps']} is not positive")
        if abs(allowed - specified) > 2 * half_unit:
            raise ProofError(f"{where}: allowed_ps {row['allowed_ps']} is not the specification's "
                             f"{specified:.4f} ps {basis}")
        error = figures["error_ps"]
        difference = figures["table_ps"] - figures["direct_ps"]
        if abs(error - difference) > 3 * half_unit:
            raise ProofError(f"{where}: error_ps {row['error_ps']} is not table_ps - direct_ps, {difference:.4f} ps")
        if not skew:
            _check_share(figures, row, where, half_unit)

        passed = row["passed"] == "True"
        if abs(abs(error) - allowed) > 2 * half_unit and passed != (abs(error) <= allowed):
            verdict = "within" if abs(error) <= allowed else "outside"
            raise ProofError(f"{where}: passed is {row['passed']} but error_ps {row['error_ps']} lies {verdict} "
                             f"allowed_ps {row['allowed_ps']}")
        row["passed"] = passed

        point = tuple(figures[key] if row[key] else None for key in POINT_COLUMNS)
        key = (row["cell"], row["corner"], row["arc"], row["table"]) + point
        if key in seen:
            raise ProofError(f"{where}: the point of this row stands already on line {seen[key]}; a proof report "
                             "holds each cell, corner, arc, table and point once")
        seen[key] = reader.line_num + 1
        rows.append(row)
    return rows


def read_reports(paths):
    """The rows of several proof reports, each run naming its own; a point that two reports hold fails."""
    if not paths:
        raise ProofError("no proof report given")
    rows, seen = [], {}
    for path in paths:
        for row in read_report(path):
            key = tuple(row[column] for column in ("cell", "corner", "arc", "table") + POINT_COLUMNS)
            if key in seen:
                raise ProofError(f"{path}: {row['cell']} {row['corner']} {row['arc']} at {row['slew_ps']} ps "
                                 f"stands already in {seen[key]}; two reports prove no point twice")
            seen[key] = path
            rows.append(row)
    return rows


def _check_share(figures, row, where, half_unit):
    """error_pct must be error_ps over direct_ps, to the rounding of all three."""
    direct = figures["direct_ps"]
    if direct == 0:
        raise ProofError(f"{where}: direct_ps is 0, so the row's error has no percentage")
    share = 100 * figures["error_ps"] / direct
    rounding = 100 * half_unit * (1 + abs(figures["error_ps"] / direct)) / abs(direct) + 0.0005 + 1e-9
    if abs(figures["error_pct"] - share) > rounding:
        raise ProofError(f"{where}: error_pct {row['error_pct']} is not 100 error_ps / direct_ps, {share:.3f} %")


def missed_arcs(rows):
    """(corner, cell, arc) of every arc with a point outside its bound, with its worst error."""
    return {(row["corner"], row["cell"], row["arc"]): row
            for row in worst(rows).values() if not row["passed"]}

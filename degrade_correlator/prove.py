"""Direct ngspice searches at slews the tables never used, against the tables' interpolation.

The direct runs include the kit's netlist itself, not the characteriser's prepared copy, so
a fault in that copy shows here as a table that disagrees with the kit.
"""

import csv
import io
import zlib
from pathlib import Path

import numpy

from . import cells, limits, ngspice, search, stimulus, tables
from .cache import Cache
from .characterise import load_ff, widest
from .kit import CORNERS, Kit
from .session import Session

COLUMNS = ("cell", "corner", "arc", "slew_ps", "table_ps", "direct_ps", "error_ps", "error_pct",
           "allowed_ps", "criterion", "binding_case", "passed")


class ProofError(Exception):
    pass


def sample(index, count, seed, *names, preferred=(), avoid=()):
    """Fixed draw of off-grid slews: the last interval always, then the preferred intervals
    and then the others, each group in a random order, without repeats.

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
        raise ProofError(f"draw {points} repeats a point or lands on a slew the table used")
    return sorted(points)


def table_prediction(arc_result, case_name, slew, corner):
    values = arc_result["cases"][case_name]["widths_ps"]
    return max(stimulus.floor_ps(slew, corner), tables.interpolate(arc_result["slews_ps"], values, slew))


def prove_cell(results, count, seed, build_dir, kit=None, bound=None, skip=()):
    kit = kit or Kit()
    bound = bound or limits.arc_bound()
    cell = cells.cell(results["cell"])
    corner = kit.corner(results["corner"])
    ports, _ = kit.subcircuit(cell.name)
    requests = []
    for arc_result in results["pulse_width"]:
        arc = cell.arc(f"{arc_result['pin']}_{arc_result['level']}")
        if arc.name in skip:
            continue
        own = [c != "input_swing" for c in arc_result["criteria"]]
        preferred = {i for i in range(len(own) - 1) if own[i] or own[i + 1]}
        probed = [check["slew_ps"] for check in arc_result.get("checks", [])]
        for slew in sample(arc_result["slews_ps"], count, seed, cell.name, corner.name, arc.name,
                           preferred=preferred, avoid=probed):
            for case in arc.cases:
                requests.append((arc, arc_result, case, slew))
    if not requests:
        raise ProofError(f"{cell.name} {corner.name}: no arc to prove")
    searches = []
    for number, (arc, arc_result, case, slew) in enumerate(requests):
        line = stimulus.timeline(cell, arc, case, slew, corner)
        searches.append(search.Search(number, arc, case, slew, line,
                                      table_prediction(arc_result, case.name, slew, corner)))
    folder = Path(build_dir) / "proof" / corner.name / cell.name
    text = search.session_deck(cell, corner, kit, kit.netlist, ports, load_ff(corner))
    with Session(text, folder, kit, cache=Cache(Path(build_dir) / "cache"), name="proof") as session:
        output = session.run(search.round_commands(cell, corner, searches))
    _, outcomes = search.parse(output, searches, corner)

    points = {}
    for (arc, arc_result, case, slew), outcome in zip(requests, outcomes):
        points.setdefault((arc.name, slew), (arc, arc_result, {}))[2][case.name] = outcome
    rows = []
    for (arc_name, slew), (arc, arc_result, outcome_set) in points.items():
        direct, criterion, case_name = widest(outcome_set, arc.cases)
        table = tables.interpolate(arc_result["slews_ps"], arc_result["widths_ps"], slew)
        error, allowed, passed = compare(table, direct, bound)
        rows.append({
            "cell": cell.name, "corner": corner.name, "arc": arc_name, "slew_ps": slew,
            "table_ps": round(table, 4), "direct_ps": round(direct, 4), "error_ps": round(error, 4),
            "error_pct": round(100 * error / direct, 3), "allowed_ps": round(allowed, 4),
            "criterion": criterion, "binding_case": case_name, "passed": passed,
        })
    return rows


def compare(table_ps, direct_ps, bound):
    """The table's error against a direct search, its allowance and whether it holds."""
    error = table_ps - direct_ps
    allowed = limits.allowed_ps(direct_ps, bound)
    return error, allowed, abs(error) <= allowed


def worst(rows):
    """Worst row of each cell, corner and arc, by error over its allowance."""
    found = {}
    for row in rows:
        key = (row["cell"], row["corner"], row["arc"])
        share = abs(float(row["error_ps"])) / float(row["allowed_ps"])
        if key not in found or share > found[key][0]:
            found[key] = (share, row)
    return {key: row for key, (share, row) in found.items()}


def write_report(rows, path, command):
    buffer = io.StringIO()
    buffer.write(f"# made by: {command} ({ngspice.version()})\n")
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in sorted(rows, key=lambda r: (r["cell"], r["corner"], r["arc"], float(r["slew_ps"]))):
        writer.writerow(row)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(buffer.getvalue())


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
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise ProofError(f"{path}: columns {reader.fieldnames} are not {list(COLUMNS)}")
    bound = limits.arc_bound()

    rows = []
    for row in reader:
        where = f"{path}:{reader.line_num + 1}"
        if None in row or any(v is None or v == "" for v in row.values()) or row["passed"] not in ("True", "False"):
            raise ProofError(f"{where}: garbled row")
        figures = {}
        for key in ("slew_ps", "table_ps", "direct_ps", "error_ps", "error_pct", "allowed_ps"):
            try:
                figures[key] = float(row[key])
            except ValueError:
                raise ProofError(f"{where}: {key} {row[key]!r} is not a number") from None
            if not numpy.isfinite(figures[key]):
                raise ProofError(f"{where}: {key} {row[key]} is not a finite number")

        plan = cells.CELLS.get(row["cell"])
        if plan is None:
            raise ProofError(f"{where}: cell {row['cell']} has no characterisation plan")
        if row["corner"] not in CORNERS:
            raise ProofError(f"{where}: corner {row['corner']} is not one of {', '.join(CORNERS)}")
        if row["arc"] not in [arc.name for arc in plan.arcs]:
            raise ProofError(f"{where}: {row['cell']} has no pulse-width arc {row['arc']}")

        allowed = figures["allowed_ps"]
        if allowed <= 0:
            raise ProofError(f"{where}: allowed_ps {row['allowed_ps']} is not positive")
        specified = limits.allowed_ps(figures["direct_ps"], bound)
        if abs(allowed - specified) > 2 * half_unit:
            raise ProofError(f"{where}: allowed_ps {row['allowed_ps']} is not the specification's "
                             f"{specified:.4f} ps for direct_ps {row['direct_ps']}")
        error = figures["error_ps"]
        difference = figures["table_ps"] - figures["direct_ps"]
        if abs(error - difference) > 3 * half_unit:
            raise ProofError(f"{where}: error_ps {row['error_ps']} is not table_ps - direct_ps, {difference:.4f} ps")

        passed = row["passed"] == "True"
        if abs(abs(error) - allowed) > 2 * half_unit and passed != (abs(error) <= allowed):
            verdict = "within" if abs(error) <= allowed else "outside"
            raise ProofError(f"{where}: passed is {row['passed']} but error_ps {row['error_ps']} lies {verdict} "
                             f"allowed_ps {row['allowed_ps']}")
        row["passed"] = passed
        rows.append(row)
    return rows


def missed_arcs(rows):
    """(corner, cell, arc) of every arc with a point outside its bound, with its worst error."""
    return {(row["corner"], row["cell"], row["arc"]): row
            for row in worst(rows).values() if not row["passed"]}

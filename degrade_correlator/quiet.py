"""The quiet time before the tested edges of recovery and removal searches.

Each recovery and removal arc of a cell is searched once per quiet time at the kit's smallest
slews on both pins, on a bracket of 0.01 ps, all in one session. We choose the least quiet
time from which no arc moves by a tenth of the committed resolution any more.
"""

import csv
import io
import shutil
import time
from pathlib import Path

from . import cells, characterise, files, liberty_writer, ngspice, search, stimulus
from .cache import Cache
from .kit import Kit
from .session import Session

QUIET_TIMES_PS = (2193.0, 3000.0, 4300.0, 6000.0, 8000.0, 10000.0)
RESOLUTION_PS = 0.01

# a tenth of the committed resolution
LIMIT_PS = search.SKEW_RESOLUTION_PS / 10
SLEW_MATCH_PS = 1e-6
KINDS = ("recovery", "removal")
COLUMNS = ("cell", "corner", "pin", "kind", "quiet_ps", "passing_ps", "failing_ps", "criterion", "trials",
           "change_ps")


class QuietError(Exception):
    pass


def arcs(cell):
    found = [arc for arc in cell.skews if arc.kind in KINDS]
    if not found:
        raise QuietError(f"{cell.name} has no recovery or removal arc to study")
    for arc in found:
        if len(arc.cases) != 1:
            raise QuietError(f"{cell.name} {arc.name} has {len(arc.cases)} cases, where the study takes one")
    return found


def committed(path, cell, corner):
    """The committed value of each recovery and removal arc at the kit's smallest slews."""
    try:
        results = liberty_writer.read_results(path, corner)
    except liberty_writer.LibertyWriterError as error:
        raise QuietError(str(error)) from None
    if results["cell"] != cell.name:
        raise QuietError(f"{path} holds {results['cell']}, not {cell.name}")

    smallest = corner.kit_slews_ps[0]
    found = {}
    for number, table in enumerate(results.get("recovery_removal", [])):
        first = (table["constrained_slews_ps"][0], table["related_slews_ps"][0])
        if any(abs(slew - smallest) > SLEW_MATCH_PS for slew in first):
            raise QuietError(f"{path}: recovery_removal[{number}] starts at slews {first[0]:g} and {first[1]:g} ps, "
                             f"not at the kit's smallest {smallest:g} ps")
        found[f"{table['pin']}_{table['kind']}"] = table["values_ps"][0][0]
    missing = [arc.name for arc in arcs(cell) if arc.name not in found]
    if missing:
        raise QuietError(f"{path} holds no recovery_removal table for {', '.join(missing)}")
    return found


def _quiet_times(quiet_times):
    times = sorted(float(q) for q in quiet_times)
    repeated = sorted({q for q in times if times.count(q) > 1})
    if repeated:
        raise QuietError(f"--quiet names {', '.join(f'{q:g}' for q in repeated)} ps more than once")
    if len(times) < 2:
        raise QuietError("the study needs at least two quiet times to compare")
    return times


def searches(cell, corner, quiet_times, predictions):
    """One search per arc and quiet time, in the arc order of the plan."""
    slew = corner.kit_slews_ps[0]
    found = []
    for arc in arcs(cell):
        case = arc.cases[0]
        for quiet in quiet_times:
            line = stimulus.skew_timeline(cell, arc, case, slew, slew, corner, quiet_ps=quiet)

            # the timeline never leaves less than its own least room, so a shorter time would run as that
            room = line.related_ps - stimulus.GAP_PS * (len(case.writes) + 1)
            if abs(room - quiet) > SLEW_MATCH_PS:
                raise QuietError(f"quiet time {quiet:g} ps is shorter than the {room:g} ps that the timeline of "
                                 f"{cell.name} {arc.name} leaves at {slew:g} ps slews")
            found.append((quiet, search.Search(len(found), arc, case, slew, line, predictions[arc.name], (), slew,
                                               resolution_ps=RESOLUTION_PS)))
    return found


def study(cell_name, corner_name, quiet_times, results_dir, build_dir, kit=None):
    """Rows of the study, one per arc and quiet time, and a note on how its session ended."""
    if cell_name not in cells.CELLS:
        raise QuietError(f"no characterisation plan for {cell_name}")
    cell = cells.cell(cell_name)
    kit = kit or Kit()
    corner = kit.corner(corner_name)
    times = _quiet_times(quiet_times)
    predictions = committed(Path(results_dir) / corner_name / f"{cell_name}.json", cell, corner)
    planned = searches(cell, corner, times, predictions)

    run_folder = Path(build_dir) / "runs" / "quiet" / corner_name / cell_name
    if run_folder.exists():
        shutil.rmtree(run_folder)
    ports, subcircuit = kit.subcircuit(cell_name)
    text = search.session_deck(cell, corner, kit, f"{cell_name}.spice", ports, characterise.load_ff(corner))
    folder = ngspice.prepare(run_folder / "session", kit)
    files.write_text(folder / f"{cell_name}.spice", subcircuit)
    commands = search.round_commands(cell, corner, [found for _, found in planned])
    progress = characterise.Progress(cell_name, corner_name, 1, len(planned))
    started = time.monotonic()
    with Session(text, folder, kit, cache=Cache(Path(build_dir) / "cache"), cell_text=subcircuit) as session:
        output = session.run(commands, on_line=progress.line)
    seconds = time.monotonic() - started
    nominal, outcomes = search.parse(output, [found for _, found in planned], corner)

    rows = []
    for (quiet, found), outcome in zip(planned, outcomes):
        if not 0 < outcome.width_ps - outcome.failing_ps <= RESOLUTION_PS * 1.00001:
            raise QuietError(f"{found.label} quiet {quiet:g} ps: final bracket {outcome.failing_ps:.4f} to "
                             f"{outcome.width_ps:.4f} ps is not within {RESOLUTION_PS:g} ps")
        rows.append({"cell": cell_name, "corner": corner_name, "pin": found.arc.pin, "kind": found.arc.kind,
                     "quiet_ps": quiet, "passing_ps": round(outcome.width_ps, 4),
                     "failing_ps": round(outcome.failing_ps, 4), "criterion": outcome.criterion,
                     "trials": len(outcome.trials)})
    longest = {(row["pin"], row["kind"]): row["passing_ps"] for row in rows if row["quiet_ps"] == times[-1]}
    for row in rows:
        row["change_ps"] = round(row["passing_ps"] - longest[row["pin"], row["kind"]], 4)

    if session.process is None:
        ended = "read from the cache, no ngspice process started"
    else:
        ended = f"ngspice exited with {session.process.returncode}"
        if session.peak_kib is not None:
            ended += f" at a peak of {session.peak_kib / 1024:.0f} MB"
    note = (f"nominal delay {nominal:.3f} ps, {sum(row['trials'] for row in rows)} transients in {seconds:.0f} s, "
            f"{ended}")
    return rows, note


def values(rows):
    """The passing end of every row, by arc and quiet time."""
    found = {}
    for row in rows:
        found.setdefault(f"{row['pin']} {row['kind']}", {})[float(row["quiet_ps"])] = float(row["passing_ps"])
    return found


def spread(found, quiet):
    """Largest minus least of one arc's values at quiet and every longer time."""
    later = [value for at, value in found.items() if at >= quiet]
    return round(max(later) - min(later), 9)


def choose(found, limit_ps=LIMIT_PS):
    """The least quiet time from which every arc's values, up to the longest time studied, lie
    within limit_ps of each other, with the arc of the largest spread there and that spread."""
    if not found:
        raise QuietError("the study holds no arc to choose from")
    times = sorted(next(iter(found.values())))
    for arc, by_time in found.items():
        if sorted(by_time) != times:
            raise QuietError(f"{arc} was studied at other quiet times than the first arc")
    if len(times) < 2:
        raise QuietError("the study needs at least two quiet times to compare")

    # a time that holds makes every longer one hold, so we walk down from the longest until one fails
    chosen = None
    for quiet in reversed(times[:-1]):
        spreads = {arc: spread(by_time, quiet) for arc, by_time in found.items()}
        worst = max(spreads, key=spreads.get)
        if spreads[worst] >= limit_ps:
            break
        chosen = (quiet, worst, spreads[worst])
    if chosen is None:
        raise QuietError(f"the study did not decide: from {times[-2]:g} ps to {times[-1]:g} ps {worst} moves by "
                         f"{spreads[worst]:.4f} ps, not below {limit_ps:g} ps")
    return chosen


def write_report(rows, path, command):
    buffer = io.StringIO()
    buffer.write(f"# made by: {command} ({ngspice.version()})\n")
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({**row, "quiet_ps": f"{row['quiet_ps']:g}"})
    files.write_text(path, buffer.getvalue())

"""Times clock trees with OpenSTA at each corner and writes one row per sink pin and pulse level."""

import csv
import dataclasses
import io
import os
import shutil
import tempfile
from pathlib import Path

from .. import files, library_check, workers
from . import checks, constraints, parasitics, sta, trees

COLUMNS = tuple(field.name for field in dataclasses.fields(checks.Row))


def liberty_path(folder, corner):
    return Path(folder) / f"sg13g2_dc_{corner}.lib"


def time_tree(plan, corner, liberty, levels, build, listed=()):
    """The rows of one tree at one corner, from its six runs in build/runs/paths/CORNER/TREE.

    `levels` are those of library_check.pulse_levels on the library and `listed` the rows of
    signoff/pending. The checks expected come from the cells' own arcs; one whose arc the library
    lacks fails unless a pending row names its cell, corner and arc."""
    folder = Path(build) / "runs" / "paths" / corner / plan.name
    folder.mkdir(parents=True, exist_ok=True)
    netlist, _ = trees.write(plan, folder)
    module, instances = trees.read(netlist)
    sdc = constraints.write(module, corner, folder)
    spef = parasitics.write(module, instances, folder)
    figures = constraints.read(sdc)

    kept, disabled, wanted = checks.expected_sets(instances, checks.planned_levels())
    missing = checks.unwritten({**kept, **disabled}, levels)
    reasons = checks.excuse(missing, corner, listed, plan.name)
    gates = [i.name for i in instances if i.cell == trees.GATE]
    count = 2 * len(set(kept) | set(disabled))

    reports, arrivals = {}, {}
    for run in sta.RUNS:
        expected = disabled if run.disabled else kept
        sinks = sorted({pin for pin, _ in expected})
        arrival_file = sta.arrivals_path(folder, run)
        arrival_file.unlink(missing_ok=True)
        text = sta.script(run, module, liberty, netlist, sdc, spef, figures.latency_ps, gates, count, sinks,
                          arrival_file)
        where = folder / f"{run.name}.txt"
        found = checks.read(sta.run(run, folder, text), run.name, where)
        checks.compare(found, {key: sink for key, sink in expected.items() if key not in missing}, where)
        reports[run.name] = {check.key: check for check in found}
        arrivals[run.name] = checks.read_arrivals(arrival_file, sinks)
    return checks.choose(plan.name, reports, wanted, figures.latency_ps, arrivals, figures.period_ps, reasons)


def rows_text(rows, command, version):
    text = io.StringIO()
    text.write(f"# made by: {command} ({version})\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in rows:
        writer.writerow([f"{value:g}" if isinstance(value, float) else value
                         for value in dataclasses.astuple(row)])
    return text.getvalue()


def _job(job):
    return time_tree(*job)


def correlate(plans, corners, liberty_dir, out, build, count, command, on_done=None, listed=()):
    """Times every tree at every corner and writes OUT/CORNER.csv for all corners or none."""
    names = [plan.name for plan in plans]
    for what, given in (("tree", names), ("corner", list(corners))):
        repeated = sorted({item for item in given if given.count(item) > 1})
        if repeated:
            raise checks.CheckError(f"{what} {', '.join(repeated)} is asked more than once")
    version = sta.version()

    # each library is read once, and a bad one stops the call before any run
    libraries = {corner: liberty_path(liberty_dir, corner) for corner in corners}
    levels = {corner: library_check.pulse_levels(path) for corner, path in libraries.items()}
    jobs = [(plan, corner, str(libraries[corner]), levels[corner], str(build), tuple(listed))
            for corner in corners for plan in plans]
    results = workers.run(_job, jobs, count or os.cpu_count() or 1, on_done)

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(dir=out, prefix=".paths.", suffix=".part"))
    try:
        written = []
        for corner in corners:
            rows = [row for (plan, c, *_), found in zip(jobs, results) if c == corner for row in found]
            files.write_text(staging / f"{corner}.csv", rows_text(rows, command, version))
            written.append((staging / f"{corner}.csv", out / f"{corner}.csv"))
        files.move_in(written)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return {corner: sum(len(found) for (_, c, *_), found in zip(jobs, results) if c == corner) for corner in corners}

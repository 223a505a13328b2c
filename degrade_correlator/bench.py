"""Uncached characterisation timed per session, to plan CI and library runs.

Besides the time of each job, the bench counts where the transients went, by the kind of search
and the phase of the search that ran them, read from the session logs, and how far each
prediction landed from the result. It compares its figures with the bench of commit cd788c3.
"""

import json
import re
import shutil
import statistics
import time
from pathlib import Path

from .characterise import characterise_all


class BenchError(Exception):
    pass


PHASES = {0: "reference", 1: "ends", 2: "ends", 3: "halving", 4: "widening", 5: "secant", 6: "confirm"}
ORIGINS = ("cold", "followed", "table")
FIELD = re.compile(r"(\w+)=(\S*)")

# the bench of cd788c3 as doc/method.md gives it: searches, transients, seconds a transient, job minutes
BASELINE_COMMIT = "cd788c3"
BASELINE = {
    ("sg13g2_dfrbp_2", "typ"): (278, 2175, 0.766, 27.9),
    ("sg13g2_dfrbp_2", "slow"): (321, 2666, 0.850, 37.9),
    ("sg13g2_dfrbp_2", "fast"): (268, 2034, 0.757, 25.8),
    ("sg13g2_dfrbpq_1", "typ"): (278, 2164, 0.711, 25.8),
    ("sg13g2_dfrbpq_1", "slow"): (329, 2719, 0.754, 34.3),
    ("sg13g2_dfrbpq_1", "fast"): (258, 1919, 0.729, 23.4),
    ("sg13g2_dlhq_1", "typ"): (22, 98, 0.307, 0.5),
    ("sg13g2_dlhq_1", "slow"): (26, 136, 0.266, 0.6),
    ("sg13g2_dlhq_1", "fast"): (22, 91, 0.250, 0.4),
    ("sg13g2_dllrq_1", "typ"): (234, 1879, 0.454, 14.3),
    ("sg13g2_dllrq_1", "slow"): (280, 2358, 0.514, 20.3),
    ("sg13g2_dllrq_1", "fast"): (235, 1798, 0.489, 14.7),
    ("sg13g2_sdfbbp_1", "typ"): (636, 5253, 1.271, 114.2),
    ("sg13g2_sdfbbp_1", "slow"): (786, 6836, 1.410, 163.7),
    ("sg13g2_sdfbbp_1", "fast"): (679, 5548, 1.222, 116.0),
    ("sg13g2_slgcp_1", "typ"): (37, 196, 0.353, 1.2),
    ("sg13g2_slgcp_1", "slow"): (37, 201, 0.235, 0.9),
    ("sg13g2_slgcp_1", "fast"): (33, 144, 0.254, 0.7),
}


def _fields(line, where):
    fields = dict(FIELD.findall(line))
    if "search" not in fields:
        raise BenchError(f"{where}: line without a search number: {line.strip()}")
    return fields


def _number(text, what, where):
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{where}: cannot read {what} {text!r}") from None


def tally(text, where):
    """Searches, transients by phase and prediction errors of one round's log.

    Returns a list with one entry per search: its quantity (width or skew), origin, transients per
    phase name, resumed transients and, where it had a prediction, the distance from prediction to
    result in ps. The fixed trials of a window check count as the origin "check".
    """
    phases = {}
    resumed = {}
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("trial", "result"):
            continue
        fields = _fields(line, where)
        number = fields["search"]
        if words[0] == "trial":
            phase = int(_number(fields.get("phase", ""), "phase", where))
            if phase not in PHASES:
                raise BenchError(f"{where}: search {number} has a trial of unknown phase {phase}")
            counts = phases.setdefault(number, {})
            counts[PHASES[phase]] = counts.get(PHASES[phase], 0) + 1
            if fields.get("full") not in ("0", "1"):
                raise BenchError(f"{where}: a trial of search {number} says neither full nor resumed")
            resumed[number] = resumed.get(number, 0) + (fields["full"] == "0")
            continue
        counts = phases.pop(number, {})
        if "value" not in fields and "origin" not in fields:
            found.append({"quantity": "fixed", "origin": "check", "phases": counts,
                          "resumed": resumed.pop(number, 0), "error_ps": None})
            continue
        if "origin" not in fields or fields["origin"] not in ORIGINS:
            raise BenchError(f"{where}: result of search {number} names no origin")
        if int(_number(fields["trials"], "trials", where)) != sum(counts.values()):
            raise BenchError(f"{where}: search {number} announces {fields['trials']} trials, "
                             f"{sum(counts.values())} were printed")
        quantity = "skew" if "span" in fields else "width"
        error = None
        if fields["origin"] != "cold" and fields.get("status") == "1":
            error = abs(_number(fields["value"], "value", where) - _number(fields["pred"], "pred", where)) * 1e12
        found.append({"quantity": quantity, "origin": fields["origin"], "phases": counts,
                      "resumed": resumed.pop(number, 0), "error_ps": error})
    if phases:
        raise BenchError(f"{where}: trials of search {', '.join(sorted(phases))} without a result")
    return found


def session_tally(folder, where):
    logs = sorted(Path(folder).glob("session.round*.log"), key=lambda p: int(re.search(r"round(\d+)", p.name)[1]))
    if not logs:
        raise BenchError(f"{where}: no session log in {folder}")
    return [entry for log in logs for entry in tally(log.read_text(), f"{where} {log.name}")]


def _share(values, limit):
    return 100.0 * sum(v <= limit for v in values) / len(values)


def summary(entries):
    """Rows of searches, transients and phase counts per kind, and prediction errors per kind."""
    rows = {}
    for entry in entries:
        key = (entry["quantity"], entry["origin"])
        row = rows.setdefault(key, {"searches": 0, "transients": 0, "resumed": 0, "phases": {}, "errors": []})
        row["searches"] += 1
        row["transients"] += sum(entry["phases"].values())
        row["resumed"] += entry["resumed"]
        for phase, count in entry["phases"].items():
            row["phases"][phase] = row["phases"].get(phase, 0) + count
        if entry["error_ps"] is not None:
            row["errors"].append(entry["error_ps"])
    return rows


def print_summary(rows):
    names = sorted(set(PHASES.values()), key=list(PHASES.values()).index)
    print(f"{'kind':16s} {'searches':>8s} {'per search':>10s} {'resumed':>7s} " + " ".join(f"{n:>9s}" for n in names)
          + f" {'errors':>6s} {'median ps':>9s} {'<=1 ps':>6s} {'90 % ps':>7s}")
    for (quantity, origin), row in sorted(rows.items()):
        searches = row["searches"]
        phases = " ".join(f"{row['phases'].get(n, 0) / searches:9.2f}" for n in names)
        errors = sorted(row["errors"])
        if errors:
            tail = (f" {len(errors):6d} {statistics.median(errors):9.2f} {_share(errors, 1.0):5.0f}%"
                    f" {errors[min(len(errors) - 1, int(0.9 * len(errors)))]:7.2f}")
        else:
            tail = f" {0:6d} {'':>9s} {'':>6s} {'':>7s}"
        print(f"{quantity + ' ' + origin:16s} {searches:8d} {row['transients'] / searches:10.2f} "
              f"{row['resumed'] / searches:7.2f} {phases}{tail}")


def compare(jobs):
    """Lines that set this bench beside cd788c3 on the same cells and corners."""
    shared = [job for job in jobs if (job["cell"], job["corner"]) in BASELINE]
    if not shared:
        return [f"no cell and corner in common with {BASELINE_COMMIT}"]
    lines = []
    searches = sum(j["searches"] for j in shared)
    transients = sum(j["transients"] for j in shared)
    old_searches = sum(BASELINE[j["cell"], j["corner"]][0] for j in shared)
    old_transients = sum(BASELINE[j["cell"], j["corner"]][1] for j in shared)
    lines.append(f"transients per search: {transients / searches:.2f} here, {old_transients / old_searches:.2f} "
                 f"at {BASELINE_COMMIT} on the same {len(shared)} jobs")
    for job in shared:
        _, _, old_rate, old_minutes = BASELINE[job["cell"], job["corner"]]
        lines.append(f"{job['cell']} {job['corner']}: {job['rate']:.3f} s a transient against {old_rate:.3f}, "
                     f"{job['seconds'] / 60:.1f} min against {old_minutes:.1f}")
    for corner in sorted({j["corner"] for j in shared}):
        here = max((j for j in shared if j["corner"] == corner), key=lambda j: j["seconds"])
        before = max(((c, BASELINE[c, k][3]) for c, k in BASELINE if k == corner), key=lambda item: item[1])
        lines.append(f"longest session at {corner}: {here['cell']} {here['seconds'] / 60:.1f} min here, "
                     f"{before[0]} {before[1]:.1f} min at {BASELINE_COMMIT}")
    return lines


def bench(cell_names, corner_names, build_dir, jobs=None):
    folder = Path(build_dir) / "bench"
    if folder.exists():
        shutil.rmtree(folder)
    started = time.monotonic()
    done = characterise_all(cell_names, corner_names, folder / "results", folder, jobs, parts=("constraints",))
    wall = time.monotonic() - started
    print(f"{'cell':18s} {'corner':6s} {'searches':>8s} {'transients':>10s} {'per search':>10s} "
          f"{'s/transient':>11s} {'job s':>7s} {'processes':>9s} {'rounds':>6s} {'peak MB':>7s}")
    found = []
    entries = []
    for cell, corner, _, seconds in done:
        results = json.loads((folder / "results" / corner / f"{cell}.json").read_text())
        timing = json.loads((folder / "runs" / corner / cell / "timing.json").read_text())
        rounds = [t for t in timing if "transients" in t]
        if not rounds:
            continue
        session = next(t for t in timing if t["session"] == "ngspice")
        if session["peak_rss_mb"] is None:
            raise BenchError(f"{cell} at {corner} ran no ngspice session, so its peak size is unknown")
        transients = sum(t["transients"] for t in rounds)
        simulated = sum(t["seconds"] for t in rounds)
        entries += session_tally(folder / "runs" / corner / cell / "session", f"{cell} {corner}")
        found.append({"cell": cell, "corner": corner, "searches": results["searches"], "transients": transients,
                      "rate": simulated / transients, "seconds": seconds})
        print(f"{cell:18s} {corner:6s} {results['searches']:8d} {transients:10d} "
              f"{transients / results['searches']:10.2f} {simulated / transients:11.3f} {seconds:7.0f} "
              f"{session['processes']:9d} {session['rounds']:6d} {session['peak_rss_mb']:7.1f}")
    print()
    print_summary(summary(entries))
    print()
    for line in compare(found):
        print(line)
    print(f"all jobs took {wall:.0f} s of wall time")
    return found, entries

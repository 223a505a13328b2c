"""Uncached characterisation timed per session, to plan CI and library runs."""

import json
import shutil
import time
from pathlib import Path

from .characterise import characterise_all


class BenchError(Exception):
    pass


def bench(cell_names, corner_names, build_dir, jobs=None):
    folder = Path(build_dir) / "bench"
    if folder.exists():
        shutil.rmtree(folder)
    started = time.monotonic()
    done = characterise_all(cell_names, corner_names, folder / "results", folder, jobs, parts=("constraints",))
    wall = time.monotonic() - started
    print(f"{'cell':18s} {'corner':6s} {'searches':>8s} {'transients':>10s} {'per search':>10s} "
          f"{'s/transient':>11s} {'job s':>7s} {'processes':>9s} {'rounds':>6s} {'peak MB':>7s}")
    longest = {}
    for cell, corner, _, seconds in done:
        results = json.loads((folder / "results" / corner / f"{cell}.json").read_text())
        timing = json.loads((folder / "runs" / corner / cell / "timing.json").read_text())
        rounds = [t for t in timing if "transients" in t]
        session = next(t for t in timing if t["session"] == "ngspice")
        if session["peak_rss_mb"] is None:
            raise BenchError(f"{cell} at {corner} ran no ngspice session, so its peak size is unknown")
        transients = sum(t["transients"] for t in rounds)
        simulated = sum(t["seconds"] for t in rounds)
        print(f"{cell:18s} {corner:6s} {results['searches']:8d} {transients:10d} "
              f"{transients / results['searches']:10.2f} {simulated / transients:11.3f} {seconds:7.0f} "
              f"{session['processes']:9d} {session['rounds']:6d} {session['peak_rss_mb']:7.1f}")
        if corner not in longest or seconds > longest[corner][1]:
            longest[corner] = (cell, seconds)
    for corner, (cell, seconds) in sorted(longest.items()):
        print(f"longest session at {corner}: {cell}, {seconds:.0f} s")
    print(f"all jobs took {wall:.0f} s of wall time")

import argparse
import os
import shlex
import sys
import time
from pathlib import Path

DEFAULT_CELLS = ("sg13g2_dlhq_1", "sg13g2_dfrbp_2")
CORNERS = ("typ", "slow", "fast")


def _characterise(arguments):
    from .characterise import characterise_all
    started = time.monotonic()
    done = characterise_all(arguments.cells, arguments.corners, arguments.results, arguments.build, arguments.jobs)
    for cell, corner, seconds in done:
        print(f"characterised {cell} at {corner} in {seconds:.0f} s")
    print(f"characterisation took {time.monotonic() - started:.0f} s")


def _write_lib(arguments):
    from . import liberty_writer, pending, prove
    from .kit import Kit
    kit = Kit()
    missed = prove.missed_arcs(prove.read_report(arguments.proof)) if arguments.proof else {}
    unlisted = pending.unlisted_misses(pending.read(arguments.pending), missed)
    if unlisted:
        sys.exit(f"arcs missed their bound but signoff/pending does not list them: {', '.join(unlisted)}")
    for corner in arguments.corners:
        left_out = {(cell, arc) for (c, cell, arc) in missed if c == corner}
        merged = _merge(arguments.results, corner, Path(arguments.build) / "merged")
        out = liberty_writer.write_library(corner, merged, Path(arguments.out) / liberty_writer.file_name(corner),
                                           kit, left_out=left_out)
        print(f"wrote {out}" + (f", leaving out {sorted(left_out)}" if left_out else ""))


def _merge(folders, corner, merged):
    """One results folder for a corner, the first folder given winning for each cell."""
    target = Path(merged) / corner
    if target.exists():
        for old in target.glob("*.json"):
            old.unlink()
    target.mkdir(parents=True, exist_ok=True)
    for folder in reversed(folders):
        for path in sorted((Path(folder) / corner).glob("*.json")):
            (target / path.name).write_text(path.read_text())
    return Path(merged)


def _prove_job(job):
    from . import liberty_writer, prove
    path, skip, points, seed, build = job
    return prove.prove_cell(liberty_writer.read_results(path), points, seed, build, skip=skip)


def _prove(arguments):
    from concurrent.futures import ProcessPoolExecutor
    from . import prove
    command = "python -m degrade_correlator " + " ".join(shlex.quote(a) for a in sys.argv[1:])
    skipped = prove.missed_arcs(prove.read_report(arguments.known)) if arguments.known else {}
    jobs = []
    for corner in arguments.corners:
        for cell in arguments.cells:
            left = {arc for (c, name, arc) in skipped if c == corner and name == cell}
            for arc in sorted(left):
                print(f"not proved again: {cell} {corner} {arc}, left out of the library by the committed proof")
            jobs.append((Path(arguments.results) / corner / f"{cell}.json", left, arguments.points,
                         arguments.seed, arguments.build))
    started = time.monotonic()
    with ProcessPoolExecutor(max_workers=min(arguments.jobs or os.cpu_count(), len(jobs))) as pool:
        rows = [row for found in pool.map(_prove_job, jobs) for row in found]
    prove.write_report(rows, arguments.report, command)
    print(f"proof of {len(rows)} points took {time.monotonic() - started:.0f} s")
    for (cell, corner, arc), row in sorted(prove.worst(rows).items()):
        verdict = "pass" if row["passed"] else "MISS"
        print(f"{verdict} {cell} {corner} {arc}: worst {float(row['error_ps']):+.2f} ps "
              f"({float(row['error_pct']):+.2f} %) at {row['slew_ps']} ps, allowed {row['allowed_ps']} ps")
    missed = prove.missed_arcs(rows)
    if missed and not arguments.record:
        sys.exit(f"{len(missed)} arcs miss the proof's bound")


def _pending(arguments):
    from . import pending
    rows = pending.read(arguments.pending)
    print(f"signoff/pending holds {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key:40s} {reason}")
    accuracy = pending.accuracy_rows(rows)
    if accuracy:
        sys.exit("accuracy gates may not stand on the pending list: " + ", ".join(k for k, _ in accuracy))


def _bench(arguments):
    from .bench import bench
    bench(arguments.cells, arguments.corners, arguments.build, arguments.jobs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m degrade_correlator")
    commands = parser.add_subparsers(dest="command", required=True)

    def common(command):
        command.add_argument("--cells", nargs="+", default=list(DEFAULT_CELLS))
        command.add_argument("--corners", nargs="+", default=["typ"], choices=CORNERS)
        command.add_argument("--build", default="build")
        command.add_argument("--jobs", type=int, default=None)
        return command

    run = common(commands.add_parser("characterise", help="measure pulse widths and pin capacitances"))
    run.add_argument("--results", default="build/run/results")
    run.set_defaults(handler=_characterise)

    write = commands.add_parser("write-lib", help="write one Liberty library per corner from results")
    write.add_argument("--results", nargs="+", default=["build/run/results"], help="first folder wins per cell")
    write.add_argument("--out", default="build/run/liberty")
    write.add_argument("--corners", nargs="+", default=["typ"], choices=CORNERS)
    write.add_argument("--proof", default=None, help="proof report whose missed arcs are left out")
    write.add_argument("--pending", default="signoff/pending")
    write.add_argument("--build", default="build")
    write.set_defaults(handler=_write_lib)

    proof = common(commands.add_parser("prove", help="direct searches at unseen slews"))
    proof.add_argument("--results", default="build/run/results")
    proof.add_argument("--points", type=int, default=3, help="points per arc, the last interval first; 0 puts one in every interval")
    proof.add_argument("--seed", type=int, default=1)
    proof.add_argument("--report", default="build/proof.csv")
    proof.add_argument("--known", default=None, help="committed proof report; its missed arcs are not proved again")
    proof.add_argument("--record", action="store_true", help="write the report and exit 0 even with misses")
    proof.set_defaults(handler=_prove)

    listing = commands.add_parser("pending", help="print signoff/pending and refuse accuracy rows")
    listing.add_argument("--pending", default="signoff/pending")
    listing.set_defaults(handler=_pending)

    benchmark = common(commands.add_parser("bench", help="transients per search and session times, uncached"))
    benchmark.set_defaults(handler=_bench)

    arguments = parser.parse_args(argv)
    arguments.handler(arguments)


if __name__ == "__main__":
    main()

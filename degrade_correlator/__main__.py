import argparse
import os
import shlex
import shutil
import sys
import tempfile
import time
from pathlib import Path

PROGRAM = "python -m degrade_correlator"
DEFAULT_CELLS = ("sg13g2_dlhq_1", "sg13g2_dfrbp_2")
CORNERS = ("typ", "slow", "fast")


def _refusals():
    """The project's own errors, which print as they are."""
    from .bench import BenchError
    from .cache import CacheError
    from .capacitance import CapacitanceError
    from .kit import KitError
    from .liberty_writer import LibertyWriterError
    from .limits import LimitsError
    from .ngspice import NgspiceError
    from .pending import PendingError
    from .prove import ProofError
    from .search import SearchError
    from .stimulus import StimulusError
    from .tables import TableError
    return (BenchError, KitError, SearchError, NgspiceError, CacheError, LibertyWriterError, ProofError, PendingError,
            LimitsError, CapacitanceError, StimulusError, TableError, OSError)


class Parser(argparse.ArgumentParser):
    """argparse with its refusals on one line, as every other refusal of the tool."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def _positive(text):
    try:
        value = int(text)
    except ValueError:
        value = 0
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive whole number")
    return value


def _whole(text):
    try:
        value = int(text)
    except ValueError:
        value = -1
    if value < 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number")
    return value


def _results_entry(text):
    """FOLDER or FOLDER:CELL[,CELL...] of write-lib, as (folder, cells or None)."""
    if ":" not in text:
        return text, None
    folder, listed = text.rsplit(":", 1)
    names = listed.split(",")
    if not folder or not all(names):
        raise argparse.ArgumentTypeError(f"{text!r} is neither FOLDER nor FOLDER:CELL[,CELL...]")
    return folder, names


def _characterise(arguments):
    from .characterise import characterise_all
    started = time.monotonic()
    done = characterise_all(arguments.cells, arguments.corners, arguments.results, arguments.build, arguments.jobs)
    for cell, corner, seconds in done:
        print(f"characterised {cell} at {corner} in {seconds:.0f} s")
    print(f"characterisation took {time.monotonic() - started:.0f} s")


def _results_paths(entries, corners):
    """The results file of every cell at every corner, from the first entry that holds the cell."""
    from .liberty_writer import LibertyWriterError
    chosen = {}
    for folder, names in entries:
        root = Path(folder)
        if not root.is_dir():
            raise LibertyWriterError(f"results folder {folder} is missing")
        if names is None:
            names = sorted({path.stem for corner in corners for path in (root / corner).glob("*.json")})
            if not names:
                raise LibertyWriterError(f"results folder {folder} holds no results at {', '.join(corners)}")
        for name in names:
            for corner in corners:
                path = root / corner / f"{name}.json"
                if not path.is_file():
                    raise LibertyWriterError(f"results file {path} is missing")
            chosen.setdefault(name, root)
    return {corner: [chosen[name] / corner / f"{name}.json" for name in sorted(chosen)] for corner in corners}


def _write_lib(arguments):
    from . import liberty_writer, pending, prove
    from .kit import Kit
    paths = _results_paths(arguments.results, arguments.corners)
    kit = Kit()
    missed = prove.missed_arcs(prove.read_report(arguments.proof)) if arguments.proof else {}
    unlisted = pending.unlisted_misses(pending.read(arguments.pending), missed)
    if unlisted:
        raise pending.PendingError(
            f"arcs missed their bound but {arguments.pending} does not list them: {', '.join(unlisted)}")

    # every library of the call goes in, or none does
    out = Path(arguments.out)
    out.absolute().parent.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(dir=out.absolute().parent, prefix=f".{out.name}.", suffix=".part"))
    written = []
    try:
        for corner in arguments.corners:
            left_out = {(cell, arc) for (c, cell, arc) in missed if c == corner}
            name = liberty_writer.file_name(corner)
            liberty_writer.write_library(corner, paths[corner], staging / name, kit, left_out=left_out)
            written.append((name, left_out))
        out.mkdir(parents=True, exist_ok=True)
        for name, _ in written:
            os.replace(staging / name, out / name)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    for name, left_out in written:
        print(f"wrote {out / name}" + (f", leaving out {sorted(left_out)}" if left_out else ""))


def _prove_job(job):
    from . import liberty_writer, prove
    from .kit import Kit
    path, corner, skip, points, seed, build = job
    kit = Kit()
    results = liberty_writer.read_results(path, kit.corner(corner))
    return prove.prove_cell(results, points, seed, build, kit=kit, skip=skip)


def _write_report(rows, report, command):
    """Writes the proof report beside its old copy and moves it in once whole."""
    from . import prove
    report = Path(report)
    report.absolute().parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=report.absolute().parent, prefix=f".{report.name}.", suffix=".part")
    os.close(handle)
    try:
        prove.write_report(rows, temporary, command)
        os.replace(temporary, report)
    finally:
        Path(temporary).unlink(missing_ok=True)


def _prove(arguments):
    from concurrent.futures import ProcessPoolExecutor
    from . import prove
    command = f"{PROGRAM} " + " ".join(shlex.quote(a) for a in sys.argv[1:])
    skipped = prove.missed_arcs(prove.read_report(arguments.known)) if arguments.known else {}
    jobs = []
    for corner in arguments.corners:
        for cell in arguments.cells:
            left = {arc for (c, name, arc) in skipped if c == corner and name == cell}
            for arc in sorted(left):
                print(f"not proved again: {cell} {corner} {arc}, left out of the library by the committed proof")
            jobs.append((Path(arguments.results) / corner / f"{cell}.json", corner, left, arguments.points,
                         arguments.seed, arguments.build))
    started = time.monotonic()
    with ProcessPoolExecutor(max_workers=min(arguments.jobs or os.cpu_count(), len(jobs))) as pool:
        rows = [row for found in pool.map(_prove_job, jobs) for row in found]
    _write_report(rows, arguments.report, command)
    print(f"proof of {len(rows)} points took {time.monotonic() - started:.0f} s")
    for (cell, corner, arc), row in sorted(prove.worst(rows).items()):
        verdict = "pass" if row["passed"] else "MISS"
        print(f"{verdict} {cell} {corner} {arc}: worst {float(row['error_ps']):+.2f} ps "
              f"({float(row['error_pct']):+.2f} %) at {row['slew_ps']} ps, allowed {row['allowed_ps']} ps")
    missed = prove.missed_arcs(rows)
    if missed and not arguments.record:
        raise prove.ProofError(f"{len(missed)} arcs miss the proof's bound, as {arguments.report} shows")


def _pending(arguments):
    from . import pending
    rows = pending.read(arguments.pending)
    print(f"{arguments.pending} holds {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key:40s} {reason}")
    accuracy = pending.accuracy_rows(rows)
    if accuracy:
        names = ", ".join(key for key, _ in accuracy)
        raise pending.PendingError(f"{arguments.pending}: accuracy gates may not stand on the pending list: {names}")


def _bench(arguments):
    from .bench import bench
    bench(arguments.cells, arguments.corners, arguments.build, arguments.jobs)


def _parser():
    parser = Parser(prog=PROGRAM)
    parser.add_argument("--debug", action="store_true", help="show the full traceback of a refusal")
    commands = parser.add_subparsers(dest="command", required=True)

    # the main parser's default stands unless --debug follows the command
    debugging = argparse.ArgumentParser(add_help=False)
    debugging.add_argument("--debug", action="store_true", default=argparse.SUPPRESS,
                           help="show the full traceback of a refusal")

    def command(name, summary):
        return commands.add_parser(name, help=summary, parents=[debugging])

    def common(name, summary):
        found = command(name, summary)
        found.add_argument("--cells", nargs="+", default=list(DEFAULT_CELLS))
        found.add_argument("--corners", nargs="+", default=["typ"], choices=CORNERS)
        found.add_argument("--build", default="build")
        found.add_argument("--jobs", type=_positive, default=None)
        return found

    run = common("characterise", "measure pulse widths and pin capacitances")
    run.add_argument("--results", default="build/run/results")
    run.set_defaults(handler=_characterise)

    write = command("write-lib", "write one Liberty library per corner from results")
    write.add_argument("--results", nargs="+", type=_results_entry, default=[("build/run/results", None)],
                       metavar="FOLDER[:CELL,...]",
                       help="folders of CORNER/CELL.json, each with all its cells or the listed ones; "
                            "the first folder that holds a cell gives it")
    write.add_argument("--out", default="build/run/liberty")
    write.add_argument("--corners", nargs="+", default=["typ"], choices=CORNERS)
    write.add_argument("--proof", default=None, help="proof report whose missed arcs are left out")
    write.add_argument("--pending", default="signoff/pending")
    write.set_defaults(handler=_write_lib)

    proof = common("prove", "direct searches at unseen slews")
    proof.add_argument("--results", default="build/run/results")
    proof.add_argument("--points", type=_whole, default=3,
                       help="points per arc, the last interval first; 0 puts one in every interval")
    proof.add_argument("--seed", type=int, default=1)
    proof.add_argument("--report", default="build/proof.csv")
    proof.add_argument("--known", default=None, help="committed proof report; its missed arcs are not proved again")
    proof.add_argument("--record", action="store_true", help="write the report and exit 0 even with misses")
    proof.set_defaults(handler=_prove)

    listing = command("pending", "print signoff/pending and refuse accuracy rows")
    listing.add_argument("--pending", default="signoff/pending")
    listing.set_defaults(handler=_pending)

    benchmark = common("bench", "transients per search and session times, uncached")
    benchmark.set_defaults(handler=_bench)
    return parser


def _one_line(text):
    return " ".join(str(text).split())


def main(argv=None):
    arguments = _parser().parse_args(argv)
    try:
        arguments.handler(arguments)
    except Exception as error:
        if arguments.debug:
            raise

        # a worker's error comes back with the worker's traceback as its cause, which is not shown
        message = _one_line(error)
        if not isinstance(error, _refusals()):
            message = f"{type(error).__name__}: {message} (--debug shows the traceback)"
        print(f"{PROGRAM} {arguments.command}: {message}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

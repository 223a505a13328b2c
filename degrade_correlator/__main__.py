import argparse
import os
import shlex
import shutil
import sys
import tempfile
import time
from pathlib import Path

PROGRAM = "python -m degrade_correlator"
DEFAULT_CELLS = ("sg13g2_dlhq_1",)
CORNERS = ("typ", "slow", "fast")


def _refusals():
    """The project's own errors, which print as they are."""
    from .bench import BenchError
    from .cache import CacheError
    from .capacitance import CapacitanceError
    from .characterise import CharacteriseError
    from .delay import DelayError
    from .differences import DifferencesError
    from .report import ReportError
    from .kit import KitError
    from .liberty_writer import LibertyWriterError
    from .library_check import LibraryCheckError
    from .limits import LimitsError
    from .ngspice import NgspiceError
    from .pending import PendingError
    from .prove import ProofError
    from .quiet import QuietError
    from .search import SearchError
    from .stimulus import StimulusError
    from .tables import TableError
    from .paths.checks import CheckError
    from .paths.constraints import ConstraintsError
    from .paths.parasitics import ParasiticsError
    from .paths.sta import StaError
    from .paths.trees import TreeError
    return (CharacteriseError, CheckError, ConstraintsError, ParasiticsError, StaError, TreeError,
            BenchError, KitError, SearchError, NgspiceError, CacheError, LibertyWriterError, ProofError, PendingError,
            LimitsError, CapacitanceError, StimulusError, TableError, LibraryCheckError, DelayError, ReportError,
            DifferencesError, QuietError, OSError)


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


def _positive_ps(what, unit="ps"):
    def parse(text):
        try:
            value = float(text)
        except ValueError:
            value = float("nan")
        if not value > 0 or value == float("inf"):
            raise argparse.ArgumentTypeError(f"{text!r} is not a positive {what} in {unit}")
        return value
    return parse


_quiet_time = _positive_ps("time")
_slew = _positive_ps("slew")
_load = _positive_ps("load", "fF")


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
    done = characterise_all(arguments.cells, arguments.corners, arguments.results, arguments.build, arguments.jobs,
                            arguments.parts, arguments.arcs)
    for cell, corner, part, seconds in done:
        print(f"characterised {cell} at {corner} ({part}) in {seconds:.0f} s")
    print(f"characterisation took {time.monotonic() - started:.0f} s")


def _kit_rest(arguments):
    from . import cells, files, kit
    corner = kit.Kit().corner(arguments.corner)
    names = sorted(cells.CELLS)
    text = kit.library_without(corner.liberty.read_text(), names, corner.liberty)
    out = Path(arguments.out)
    out.absolute().parent.mkdir(parents=True, exist_ok=True)
    files.write_text(out, text)
    print(f"wrote {out}: {corner.liberty.name} without {', '.join(names)}")


def _join_checks(arguments):
    from .characterise import join_checks
    joined = join_checks(arguments.files, arguments.out)
    print(f"joined {len(joined['setup_hold'])} setup and hold tables of {joined['cell']} at {joined['corner']} "
          f"from {joined['sessions']} sessions into {arguments.out}")


def _results_paths(entries, corners, listed):
    """Both results files of every cell at every corner, CELL.json and CELL.delay.json, from the
    first entry that holds the cell.

    A cell lacking either file at a corner where the pending rows leave it out of the library
    is left out there, and said so; any other missing file is an error.
    """
    from . import pending
    from .liberty_writer import LibertyWriterError, cell_of, checks_file, results_files
    chosen = {}
    absent = set()
    for folder, names in entries:
        root = Path(folder)
        if not root.is_dir():
            raise LibertyWriterError(f"results folder {folder} is missing")
        if names is None:
            names = sorted({cell_of(path)[0] for corner in corners for path in (root / corner).glob("*.json")})
            if not names:
                raise LibertyWriterError(f"results folder {folder} holds no results at {', '.join(corners)}")
        for name in names:
            if name in chosen:
                continue
            for corner in corners:
                missing = [path for path in results_files(root / corner, name) if not path.is_file()]
                if not missing:
                    continue
                if not pending.absent(listed, name, corner):
                    raise LibertyWriterError(f"results file {missing[0]} is missing")
                absent.add((name, corner))
            chosen[name] = root
    for name, corner in sorted(absent):
        print(f"left out: {name} at {corner}, which signoff/pending lists as not present")

    # setup and hold tables come from every entry that holds them, the first one given first
    checks = {}
    for folder, names in entries:
        for name in chosen:
            if names is None or name in names:
                for corner in corners:
                    path = checks_file(Path(folder) / corner, name)
                    if path.is_file() and (name, corner) not in absent:
                        checks.setdefault((name, corner), []).append(path)
    return {corner: [path for name in sorted(chosen) if (name, corner) not in absent
                     for path in results_files(chosen[name] / corner, name) + checks.get((name, corner), [])]
            for corner in corners}


def _unproved(rows, paths, proof):
    """Refuses a proof report that lacks an arc of a cell being written, at its corner."""
    from . import cells
    from .liberty_writer import cell_of
    from .prove import ProofError
    proved = {(row["cell"], row["corner"], row["arc"]) for row in rows}
    lacking = []
    for corner, files in paths.items():
        for name in sorted({cell_of(path)[0] for path in files}):
            plan = cells.cell(name)
            lacking += [f"{name}/{corner}/{arc.name}" for arc in plan.arcs + plan.skews + plan.delays
                        if (name, corner, arc.name) not in proved]
    if lacking:
        shown = ", ".join(lacking[:6]) + (f" and {len(lacking) - 6} more" if len(lacking) > 6 else "")
        named = f"proof report {proof[0]} holds" if len(proof) == 1 else f"proof reports {' and '.join(map(str, proof))} hold"
        raise ProofError(f"{named} no row for {len(lacking)} arcs being written: {shown}")


def _write_lib(arguments):
    from . import files, liberty_writer, pending, prove
    from .kit import Kit
    listed = pending.read_without_accuracy(arguments.pending)
    paths = _results_paths(arguments.results, arguments.corners, listed)
    kit = Kit()
    missed = {}
    if arguments.proof:
        rows = prove.read_reports(arguments.proof)
        _unproved(rows, paths, arguments.proof)
        missed = prove.missed_arcs(rows)
    unlisted = pending.unlisted_misses(listed, missed)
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
        files.move_in([(staging / name, out / name) for name, _ in written])
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    for name, left_out in written:
        print(f"wrote {out / name}" + (f", leaving out {sorted(left_out)}" if left_out else ""))


def _prove_job(job, part=None):
    """Proof rows of one cell at one corner: its constraint arcs, its delay arcs, or both when no
    part is given."""
    from . import liberty_writer, prove
    from .kit import Kit
    path, delay_path, checks_path, corner, skip, points, seed, build = job
    kit = Kit()

    # every file is read before any run, so that a bad one fails at once
    results = liberty_writer.read_results(path, kit.corner(corner))
    delays = liberty_writer.read_delay_results(delay_path, kit.corner(corner)) if delay_path else None
    checks = liberty_writer.read_checks_results(checks_path, kit.corner(corner)) if checks_path else None
    if part == "checks":
        return prove.prove_cell(checks, points, seed, build, kit=kit, skip=skip)
    if part == "delay":
        return prove.prove_delays(delays, points, seed, build, kit=kit, skip=skip)
    return prove.prove_cell(results, points, seed, build, kit=kit, skip=skip,
                            delays=None if part == "constraints" else delays)


PROOF_PARTS = ("constraints", "checks", "delay")


def _prove_part(work):
    return _prove_job(work[1], work[0])


def _part_arcs(plan, part):
    from . import cells
    if part == "delay":
        return [arc.name for arc in plan.delays]
    kinds = cells.CHECK_KINDS if part == "checks" else cells.SKEW_KINDS
    return ([arc.name for arc in plan.arcs] if part == "constraints" else []) + [
        arc.name for arc in plan.skews if arc.kind in kinds]


def _proof_work(jobs, parts=PROOF_PARTS):
    """The constraint, setup and hold, and delay proofs of each job as separate pieces of work, the
    heaviest first, so that one cell's sessions run side by side. A part whose every arc is skipped
    is left out."""
    from . import cells
    from .liberty_writer import cell_of
    work = []
    for number, job in enumerate(jobs):
        plan = cells.CELLS.get(cell_of(job[0])[0])
        skip = job[4]

        # a cell without a plan keeps a constraint job, whose reader refuses it in one line
        if plan is None:
            if "constraints" in parts:
                work.append((0, number, "constraints"))
            continue
        for part, present in (("constraints", True), ("checks", job[2]), ("delay", job[1])):
            names = [name for name in _part_arcs(plan, part) if name not in skip]
            if part not in parts or not present or not names:
                continue
            if part == "delay":
                weight = sum(len(arc.cases) for arc in plan.delays if arc.name in names)
            else:
                weight = len(names) + 3 * len([arc for arc in plan.skews if arc.name in names])
            work.append((weight, number, part))
    return sorted(work, key=lambda item: -item[0])


def _write_report(rows, report, command, write=None):
    """Writes a report beside its old copy and moves it in once whole; the proof report unless
    another writer is given."""
    from . import files, prove
    write = write or prove.write_report
    files.write_whole(report, lambda temporary: write(rows, temporary, command))


def _prove(arguments):
    from . import cells, liberty_writer, pending, prove, workers
    from .characterise import longest_first
    command = f"{PROGRAM} " + " ".join(shlex.quote(a) for a in sys.argv[1:])
    listed = pending.read_without_accuracy(arguments.pending)
    skipped = prove.missed_arcs(prove.read_reports(arguments.known)) if arguments.known else {}
    jobs = []
    for cell in longest_first(arguments.cells):
        plan = cells.CELLS.get(cell)
        for corner in arguments.corners:
            path, delay_path = liberty_writer.results_files(Path(arguments.results) / corner, cell)
            checks_path = liberty_writer.checks_file(Path(arguments.results) / corner, cell)
            if not (plan and plan.delays):
                delay_path = None
            if not (plan and any(arc.kind in cells.CHECK_KINDS for arc in plan.skews)):
                checks_path = None
            files = [path] + [file for file in (delay_path, checks_path) if file]
            missing = not all(file.is_file() for file in files)
            if missing and pending.absent(listed, cell, corner):
                print(f"not proved: {cell} at {corner}, which signoff/pending lists as not present")
                continue
            left = {arc for (c, name, arc) in skipped if c == corner and name == cell}
            for arc in sorted(left):
                print(f"not proved again: {cell} {corner} {arc}, left out of the library by the committed proof")
            if arguments.arcs and plan:
                left |= {name for part in PROOF_PARTS for name in _part_arcs(plan, part) if name not in arguments.arcs}
            jobs.append((path, delay_path, checks_path, corner, left, arguments.points, arguments.seed,
                         arguments.build))
    if not jobs:
        raise prove.ProofError("nothing to prove: signoff/pending lists every cell asked as not present")
    if arguments.arcs:
        planned = {name for cell in arguments.cells if cell in cells.CELLS
                   for part in PROOF_PARTS for name in _part_arcs(cells.CELLS[cell], part)}
        unknown = sorted(set(arguments.arcs) - planned)
        if unknown:
            raise prove.ProofError(f"no cell asked has an arc {', '.join(unknown)}")
    started = time.monotonic()
    work = _proof_work(jobs, arguments.parts)
    if not work:
        raise prove.ProofError("nothing to prove: the parts and arcs asked leave no arc")

    def done(item, rows):
        part, (path, _, _, corner, *_) = item
        print(f"proved {liberty_writer.cell_of(path)[0]} at {corner} ({part}): {len(rows)} rows after "
              f"{time.monotonic() - started:.0f} s", flush=True)

    items = [(part, jobs[number]) for _, number, part in work]
    found = dict(zip(((number, part) for _, number, part in work),
                     workers.run(_prove_part, items, arguments.jobs or os.cpu_count(), done)))

    # rows in the order of the jobs, each cell's constraint rows before its delay rows
    rows = [row for number in range(len(jobs)) for part in ("constraints", "checks", "delay")
            for row in found.get((number, part), [])]
    _write_report(rows, arguments.report, command)
    print(f"proof of {len(rows)} rows took {time.monotonic() - started:.0f} s")
    for _, row in sorted(prove.worst(rows).items()):
        print(prove.summary(row))
    missed = prove.missed_arcs(rows)
    if missed and not arguments.record:
        raise prove.ProofError(f"{len(missed)} arcs miss the proof's bound, as {arguments.report} shows")


def _check_lib(arguments):
    from . import library_check
    rows = library_check.check(arguments.lib, arguments.cell, arguments.arc, arguments.slews, arguments.build,
                               loads_ff=arguments.loads)
    loaded = rows[0]["load_ff"] is not None
    for row in rows:
        verdict = "pass" if row["passed"] else "MISS"
        load = f" load {row['load_ff']:g} fF" if loaded else ""
        print(f"{row['cell']} {row['corner']} {row['arc']} slew {row['slew_ps']:g} ps{load}: "
              f"library {row['table_ps']:.4f} ps, direct {row['direct_ps']:.4f} ps, "
              f"error {row['error_ps']:+.4f} ps ({row['error_pct']:+.3f} %), allowed {row['allowed_ps']:.4f} ps, "
              f"{verdict}")
    missed = [row for row in rows if not row["passed"]]
    first = rows[0]
    where = f"{first['cell']} {first['corner']} {first['arc']} in {arguments.lib}"
    checked = "point" if loaded else "slew"
    if missed:
        if loaded:
            places = ", ".join(f"{row['slew_ps']:g} ps/{row['load_ff']:g} fF" for row in missed)
        else:
            places = ", ".join(f"{row['slew_ps']:g}" for row in missed) + " ps"
        raise library_check.LibraryCheckError(f"{where} misses its bound at {places}, "
                                              f"{len(missed)} of {len(rows)} {checked}s checked")
    print(f"{where} holds its bound at {len(rows)} {checked}" + ("s" if len(rows) > 1 else ""))


def _levels(arguments):
    from . import library_check, liberty_writer
    command = f"{PROGRAM} " + " ".join(shlex.quote(a) for a in sys.argv[1:])
    paths = {corner: Path(arguments.results) / corner / f"{arguments.cell}.json" for corner in arguments.corners}
    rows = library_check.levels(paths, arguments.cell)
    report = Path(arguments.report or f"reports/levels-{arguments.cell}.csv")
    _write_report(rows, report, command, library_check.write_levels)
    print(f"wrote {report} with {len(rows)} points")

    row = library_check.largest(rows)
    narrower = "high" if row["high_ps"] < row["low_ps"] else "low"
    print(f"largest difference: {row['cell']} {row['corner']} {row['pin']} at {row['slew_ps']:g} ps, "
          f"high {row['high_ps']:.4f} ps, low {row['low_ps']:.4f} ps, {row['difference_pct']:+.3f} % of the larger, "
          f"allowed {row['allowed_ps']:.4f} ps")
    beyond = [r for r in rows if r["beyond"]]
    if not beyond:
        print("high and low differ beyond the bound nowhere")
        return
    print(f"high and low differ beyond the bound at {len(beyond)} points")
    if row["beyond"]:
        library = Path(arguments.liberty) / liberty_writer.file_name(row["corner"])
        print(f"a swap shows at the largest: {PROGRAM} check-lib --lib {library} --cell {row['cell']} "
              f"--arc {row['pin']}_{narrower} --slews {row['slew_ps']:g}")


def _pending(arguments):
    from . import pending
    rows = pending.read(arguments.pending)
    print(f"{arguments.pending} holds {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key:40s} {reason}")
    pending.refuse_accuracy(rows, arguments.pending)


def _bench(arguments):
    from .bench import bench
    bench(arguments.cells, arguments.corners, arguments.build, arguments.jobs)


def _differences(arguments):
    from . import differences
    rows = differences.compare(arguments.old, arguments.new, arguments.cells, arguments.corners)
    print(f"{'cell':18s} {'corner':6s} {'kind':5s} {'compared':>8s} {'largest ps':>10s} {'allowed ps':>10s} "
          f"{'beyond':>6s} {'only old':>8s} {'only new':>8s}  at")
    for row in rows:
        allowed = "" if row["allowed_ps"] is None else f"{row['allowed_ps']:10.3f}"
        print(f"{row['cell']:18s} {row['corner']:6s} {row['kind']:5s} {row['compared']:8d} {row['largest_ps']:10.3f} "
              f"{allowed:>10s} {row['beyond']:6d} {row['only_old']:8d} {row['only_new']:8d}  {row['at']}")
    if arguments.report:
        differences.write(rows, arguments.report)
        print(f"wrote {arguments.report}")
    differences.refuse_beyond(rows)


def _report(arguments):
    from . import report
    command = f"{PROGRAM} " + " ".join(shlex.quote(a) for a in sys.argv[1:])
    table, notes = report.report(arguments.proof, arguments.reference, arguments.out, command)
    for note in notes:
        print(note)
    out = Path(arguments.out)
    print(f"wrote {len(table)} figures in {out / 'histograms'} and their table {out / 'histograms.csv'}")


def _correlate(arguments):
    from . import pending
    from .paths import correlate, trees
    listed = pending.read_without_accuracy(arguments.pending)
    command = f"{PROGRAM} " + " ".join(shlex.quote(a) for a in sys.argv[1:])
    plans = [trees.fixed(name) for name in arguments.trees] if arguments.trees else list(trees.FIXED)
    started = time.monotonic()

    def done(job, rows):
        plan, corner, *_ = job
        print(f"timed {plan.name} at {corner}: {len(rows)} checks after {time.monotonic() - started:.1f} s", flush=True)

    counts = correlate.correlate(plans, arguments.corners, arguments.liberty, arguments.out, arguments.build,
                                 arguments.jobs, command, done, listed)
    for corner, count in counts.items():
        print(f"wrote {Path(arguments.out) / (corner + '.csv')} with {count} checks")


def _quiet(arguments):
    from . import quiet
    command = f"{PROGRAM} " + " ".join(shlex.quote(a) for a in sys.argv[1:])
    started = time.monotonic()
    times = arguments.quiet or quiet.QUIET_TIMES_PS
    rows, note = quiet.study(arguments.cell, arguments.corner, times, arguments.results, arguments.build)
    _write_report(rows, arguments.out, command, quiet.write_report)
    print(f"{'pin':8s} {'kind':8s} {'quiet ps':>8s} {'passing ps':>10s} {'failing ps':>10s} {'criterion':9s} "
          f"{'trials':>6s} {'change ps':>9s}")
    for row in rows:
        print(f"{row['pin']:8s} {row['kind']:8s} {row['quiet_ps']:8g} {row['passing_ps']:10.4f} "
              f"{row['failing_ps']:10.4f} {row['criterion']:9s} {row['trials']:6d} {row['change_ps']:+9.4f}")
    print(note)
    print(f"wrote {arguments.out} with {len(rows)} rows after {time.monotonic() - started:.0f} s")
    chosen, arc, spread = quiet.choose(quiet.values(rows))
    longest = max(row["quiet_ps"] for row in rows)
    print(f"quiet time {chosen:g} ps: every arc stays within {quiet.LIMIT_PS:g} ps from there to {longest:g} ps, "
          f"the most {spread:.4f} ps in {arc}")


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

    run = common("characterise", "measure constraints, pin capacitances, delays and transitions")
    run.add_argument("--results", default="build/run/results")
    run.add_argument("--parts", nargs="+", default=["constraints", "delay", "checks"],
                     choices=["constraints", "delay", "checks"],
                     help="pulse width, recovery, removal and capacitances into CELL.json, delays into "
                          "CELL.delay.json, setup and hold into CELL.checks.json")
    run.add_argument("--arcs", nargs="+", default=None, help="setup and hold arcs of the checks part; all unless given")
    run.set_defaults(handler=_characterise)

    rest = command("kit-rest", "the kit's library of a corner without the cells that ours define")
    rest.add_argument("--corner", default="typ", choices=CORNERS)
    rest.add_argument("--out", required=True, help="Liberty file to write, best outside the repository")
    rest.set_defaults(handler=_kit_rest)

    join = command("join-checks", "one CELL.checks.json from sessions that each searched some of its tables")
    join.add_argument("files", nargs="+", help="CELL.checks.json files of one cell and corner")
    join.add_argument("--out", required=True, help="the joined file, CORNER/CELL.checks.json of a results folder")
    join.set_defaults(handler=_join_checks)

    write = command("write-lib", "write one Liberty library per corner from results")
    write.add_argument("--results", nargs="+", type=_results_entry, default=[("build/run/results", None)],
                       metavar="FOLDER[:CELL,...]",
                       help="folders of CORNER/CELL.json and CORNER/CELL.delay.json, each with all its cells or "
                            "the listed ones; "
                            "the first folder that holds a cell gives it")
    write.add_argument("--out", default="build/run/liberty")
    write.add_argument("--corners", nargs="+", default=["typ"], choices=CORNERS)
    write.add_argument("--proof", nargs="+", default=None,
                       help="proof reports, together covering every arc written; their missed arcs are left out")
    write.add_argument("--pending", default="signoff/pending")
    write.set_defaults(handler=_write_lib)

    proof = common("prove", "direct searches and delay runs at points the tables never used")
    proof.add_argument("--results", default="build/run/results")
    proof.add_argument("--points", type=_whole, default=3,
                       help="points per arc, the last interval first; 0 puts one in every interval")
    proof.add_argument("--seed", type=int, default=1)
    proof.add_argument("--report", default="build/proof.csv")
    proof.add_argument("--parts", nargs="+", default=list(PROOF_PARTS), choices=PROOF_PARTS)
    proof.add_argument("--arcs", nargs="+", default=None, help="arcs to prove; all of the parts asked unless given")
    proof.add_argument("--known", nargs="+", default=None,
                       help="committed proof reports; their missed arcs are not proved again")
    proof.add_argument("--record", action="store_true", help="write the report and exit 0 even with misses")
    proof.add_argument("--pending", default="signoff/pending")
    proof.set_defaults(handler=_prove)

    library = command("check-lib", "direct searches against one pulse-width table of a written library")
    library.add_argument("--lib", required=True, help="written library, named sg13g2_dc_CORNER")
    library.add_argument("--cell", required=True)
    library.add_argument("--arc", required=True, help="pulse-width arc, as PIN_high or PIN_low")
    library.add_argument("--slews", nargs="+", type=_slew, required=True, help="input slews in ps")
    library.add_argument("--loads", nargs="+", type=_load, default=None,
                         help="loads in fF on the arc's output, one per slew; only for an arc with a load axis")
    library.add_argument("--build", default="build")
    library.set_defaults(handler=_check_lib)

    pair = command("levels", "high and low widths of a cell's pins in the results, on the union of their slews")
    pair.add_argument("--cell", required=True)
    pair.add_argument("--results", default="results")
    pair.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    pair.add_argument("--liberty", default="liberty", help="folder of the libraries that check-lib would read")
    pair.add_argument("--report", default=None, help="CSV report; reports/levels-CELL.csv unless given")
    pair.set_defaults(handler=_levels)

    listing = command("pending", "print signoff/pending and refuse accuracy rows")
    listing.add_argument("--pending", default="signoff/pending")
    listing.set_defaults(handler=_pending)

    benchmark = common("bench", "transients per search and session times, uncached")
    benchmark.set_defaults(handler=_bench)

    compared = command("differences", "every table point of two sets of results, failing on a point beyond "
                       "its resolution or a table that one side lacks")
    compared.add_argument("--old", required=True, help="folder of CORNER/CELL.json, the committed results")
    compared.add_argument("--new", required=True, help="folder of CORNER/CELL.json to set beside them")
    compared.add_argument("--cells", nargs="+", required=True)
    compared.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    compared.add_argument("--report", default=None, help="CSV of the rows printed")
    compared.set_defaults(handler=_differences)

    histograms = command("report", "error histograms of every cell and corner, against our runs and the kit")
    histograms.add_argument("--proof", nargs="+", default=["reports/proof.csv"])
    histograms.add_argument("--reference", default="build/signoff/degrade/models",
                            help="folder of the sign-off's reference.CORNER.csv, with report.json beside it")
    histograms.add_argument("--out", default="reports", help="folder for histograms/CELL-CORNER.png and histograms.csv")
    histograms.set_defaults(handler=_report)

    study = command("quiet", "recovery and removal at the kit's smallest slews on 0.01 ps brackets, one search per "
                    "quiet time, and the least quiet time at which they have settled")
    study.add_argument("--cell", required=True)
    study.add_argument("--corner", default="typ", choices=CORNERS)
    study.add_argument("--quiet", nargs="+", type=_quiet_time, default=None, metavar="PS",
                       help="quiet times before the related edge; 2193 3000 4300 6000 8000 10000 unless given")
    study.add_argument("--results", default="results", help="folder of the committed CORNER/CELL.json")
    study.add_argument("--build", default="build")
    study.add_argument("--out", default="reports/quiet.csv")
    study.set_defaults(handler=_quiet)

    paths = command("correlate", "time clock trees with OpenSTA: one row per sink pin and pulse level")
    paths.add_argument("--trees", nargs="+", default=None, help="trees of the fixed set; all unless given")
    paths.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    paths.add_argument("--liberty", default="liberty", help="folder of sg13g2_dc_CORNER.lib")
    paths.add_argument("--out", default="build/paths", help="folder for CORNER.csv")
    paths.add_argument("--build", default="build")
    paths.add_argument("--jobs", type=_positive, default=None)
    paths.add_argument("--pending", default="signoff/pending",
                       help="pending list, whose exact arcs: rows excuse a pulse-width arc the library lacks")
    paths.set_defaults(handler=_correlate)
    return parser


def _one_line(text):
    return " ".join(str(text).split())


def main(argv=None):
    from .workers import Stopped, stops
    parser = _parser()
    arguments = parser.parse_args(argv)
    for name in ("cells", "corners", "trees"):
        given = getattr(arguments, name, None) or []
        repeated = sorted({item for item in given if given.count(item) > 1})
        if repeated:
            parser.error(f"--{name} names {', '.join(repeated)} more than once")
    try:
        with stops():
            arguments.handler(arguments)
    except Stopped as stop:
        if arguments.debug:
            raise
        print(f"{PROGRAM} {arguments.command}: stopped by {stop}; its workers and ngspice runs are killed and "
              "its results, libraries and reports are as they were", file=sys.stderr)
        sys.exit(128 + stop.number)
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

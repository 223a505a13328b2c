"""Error histograms of every cell at every corner, against our own direct runs and against the kit.

The direct runs come from the proof report, the kit comparison from the sign-off's reference
check. Each figure and the summary table name the runs that made their inputs.
"""

import csv
import io
import json
import math
import re
import shutil
import statistics
import tempfile
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import files, prove
from .kit import CORNERS

REFERENCE_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")

# Medians and worsts keep their sign, so they differ from the sign-off's median, which is of sizes.
TABLE_COLUMNS = ("cell", "corner", "points_pct", "median_pct", "worst_pct", "points_ps", "median_ps", "worst_ps",
                 "entries", "kit_median_pct", "kit_worst_pct", "figure")

# Percent errors beyond this count in the end bins. A recovery or removal entry of the kit near
# zero gives thousands of percent, which would squash every other bar into one.
FOLD_PCT = 100.0

BINS = 20
WIDTH_PX = 640
HEIGHT_PX = 400
DPI = 80

# no date and no library version in the PNG, so the same inputs give the same bytes
PNG_METADATA = {"Software": None}

CELL_NAME = re.compile(r"[A-Za-z0-9_]+")

CORNER_ORDER = {corner: number for number, corner in enumerate(CORNERS)}


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    command: str
    proof_line: str
    signoff_version: str

    def footnote(self):
        return [f"made by: {self.command}",
                f"proof report: {self.proof_line}",
                f"kit comparison from signoff {self.signoff_version}"]

    def first_line(self):
        proof = self.proof_line.removeprefix("# made by: ")
        return f"# made by: {self.command} (proof report made by: {proof}; signoff {self.signoff_version})"


def _number(text, key, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {key} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {key} {text} is not a finite number")
    return value


def read_reference(path):
    """Rows of one reference.CORNER.csv, each with own_ps and kit_ps as numbers and error_pct added."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"reference {path} is missing")
    text = path.read_text()
    if text and not text.endswith("\n"):
        raise ReportError(f"{path}: the last line has no end, so the file may be cut short")
    reader = csv.reader(io.StringIO(text, newline=""))
    header = next(reader, None)
    if header is None:
        raise ReportError(f"{path}:1: no header")
    if tuple(header) != REFERENCE_COLUMNS:
        raise ReportError(f"{path}:1: columns {header} are not {list(REFERENCE_COLUMNS)}")

    rows = []
    seen = {}
    for fields in reader:
        where = f"{path}:{reader.line_num}"
        if len(fields) != len(REFERENCE_COLUMNS):
            raise ReportError(f"{where}: {len(fields)} fields, not {len(REFERENCE_COLUMNS)}")
        row = dict(zip(REFERENCE_COLUMNS, fields))
        entry = tuple(fields[:REFERENCE_COLUMNS.index("own_ps")])
        if entry in seen:
            raise ReportError(f"{where}: the entry {', '.join(entry)} stands already on line {seen[entry]}")
        seen[entry] = reader.line_num
        if not CELL_NAME.fullmatch(row["cell"]):
            raise ReportError(f"{where}: cell {row['cell']!r} is not a cell name")
        row["own_ps"] = _number(row["own_ps"], "own_ps", where)
        row["kit_ps"] = _number(row["kit_ps"], "kit_ps", where)
        if row["kit_ps"] == 0:
            raise ReportError(f"{where}: kit_ps is zero, so the error has no percentage")
        row["error_pct"] = 100 * (row["own_ps"] - row["kit_ps"]) / row["kit_ps"]
        rows.append(row)
    if not rows:
        raise ReportError(f"{path}: holds no entries")
    return rows


def read_references(folder):
    """Every reference.CORNER.csv of the sign-off's models folder, by corner."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ReportError(f"reference folder {folder} is missing")
    found = {}
    for path in sorted(folder.glob("reference.*.csv")):
        corner = path.name.removeprefix("reference.").removesuffix(".csv")
        if corner not in CORNERS:
            raise ReportError(f"{path}: corner {corner} is not one of {', '.join(CORNERS)}")
        found[corner] = read_reference(path)
    if not found:
        raise ReportError(f"reference folder {folder} holds no reference.CORNER.csv")
    return found


def signoff_version(path):
    """The sign-off version in its report.json, which must record a reference check."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"sign-off report {path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}:{error.lineno}: not JSON ({error.msg})") from None
    version = report.get("version") if isinstance(report, dict) else None
    if not isinstance(version, str) or not version:
        raise ReportError(f"{path}: names no sign-off version")
    if "reference" not in (report.get("checks") or {}):
        raise ReportError(f"{path}: records no reference check, so the models folder may be older")
    return version


def proof_line(path):
    """The proof report's first line, which read_report has already checked."""
    with open(path) as handle:
        return handle.readline().rstrip("\n")


def worst(values):
    """The error of largest size, the positive one where two are as large."""
    if not values:
        return None
    return max(values, key=lambda v: (abs(v), v))


def median(values):
    return statistics.median(values) if values else None


def proof_errors(rows):
    """Errors of the proof rows by (cell, corner): percent of the direct value where the row
    gives one, else ps."""
    found = {}
    for row in rows:
        errors = found.setdefault((row["cell"], row["corner"]), {"pct": [], "ps": []})
        if row["error_pct"] in ("", None):
            errors["ps"].append(float(row["error_ps"]))
        else:
            errors["pct"].append(float(row["error_pct"]))
    return found


def kit_errors(references):
    found = {}
    for corner, rows in references.items():
        for row in rows:
            found.setdefault((row["cell"], corner), []).append(row["error_pct"])
    return found


def pairs(ours, kit, ours_name, kit_name):
    """Every (cell, corner) of either input, and a note on each cell that one input lacks entirely.

    A cell that one input holds at some corner but not at another is an error.
    """
    notes = []
    faults = []
    sides = ((ours, kit, ours_name, kit_name, "our direct runs"),
             (kit, ours, kit_name, ours_name, "the kit comparison"))
    for have, lack, have_name, lack_name, shown in sides:
        lack_cells = {cell for cell, _ in lack}
        alone = set()
        for cell, corner in sorted(set(have) - set(lack)):
            if cell in lack_cells:
                faults.append(f"{cell} at {corner} is in {have_name} but not in {lack_name}")
            else:
                alone.add(cell)
        for cell in sorted(alone):
            notes.append(f"{cell} is not in {lack_name} at all; its figures show {shown} only")
    if faults:
        raise ReportError("; ".join(faults))
    return sorted(set(ours) | set(kit), key=lambda key: (key[0], CORNER_ORDER[key[1]])), notes


def _folded(values, fold):
    """Values clipped to the fold, their bin edges and how many were clipped."""
    values = numpy.asarray(values, dtype=float)
    clipped = values if fold is None else numpy.clip(values, -fold, fold)
    low, high = float(clipped.min()), float(clipped.max())
    if low == high:
        low, high = low - 0.5, high + 0.5
    edges = numpy.linspace(low, high, BINS + 1)
    beyond = 0 if fold is None else int(numpy.count_nonzero(numpy.abs(values) > fold))
    return clipped, edges, beyond


def _panel(axes, values, unit, label, count_name, absent, fold=None):
    from matplotlib.ticker import MaxNLocator
    axes.set_title(label, fontsize=9)
    axes.tick_params(labelsize=7)
    if not values:
        axes.set_xticks([])
        axes.set_yticks([])
        axes.text(0.5, 0.5, absent, transform=axes.transAxes, ha="center", va="center", fontsize=8)
        return
    clipped, edges, beyond = _folded(values, fold)
    axes.hist(clipped, bins=edges, color="tab:blue" if unit == "%" else "tab:green", edgecolor="white",
              linewidth=0.5)
    if edges[0] < 0 < edges[-1]:
        axes.axvline(0, color="black", linewidth=0.6)
    axes.set_ylabel(count_name, fontsize=7)
    axes.yaxis.set_major_locator(MaxNLocator(nbins=5, integer=True))
    text = (f"error in {unit}; {len(values)} {count_name}, median {_signed(median(values))}, "
            f"worst {_signed(worst(values))}")
    if beyond:
        text += f"\n{beyond} beyond ±{fold:g} {unit} counted in the end bins"
    axes.set_xlabel(text, fontsize=7)


def _signed(value, places=2):
    """A figure with its sign, never as -0.00."""
    text = f"{value:+.{places}f}"
    return f"{0:+.{places}f}" if float(text) == 0 else text


def figure(path, cell, corner, ours, kit, run, ours_name="proof report", kit_name="reference"):
    """One PNG of a cell at a corner; ours holds the percent and ps errors against our runs, kit the
    percent errors against the kit's tables."""
    from matplotlib import style
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    # the default style, whatever a matplotlibrc of the user says
    with style.context("default"):
        shown = Figure(figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI)
        FigureCanvasAgg(shown)
        grid = shown.add_gridspec(2, 2, left=0.08, right=0.98, top=0.87, bottom=0.3, hspace=0.9, wspace=0.2)
        shown.suptitle(f"{cell} at {corner}", fontsize=11)
        if ours and ours["ps"]:
            _panel(shown.add_subplot(grid[0, 0]), ours["pct"], "%", "against our direct runs, % of direct",
                   "points", f"no percent points in {ours_name}", FOLD_PCT)
            _panel(shown.add_subplot(grid[1, 0]), ours["ps"], "ps", "against our direct runs, skew arcs in ps",
                   "points", "")
        else:
            _panel(shown.add_subplot(grid[:, 0]), ours["pct"] if ours else [], "%",
                   "against our direct runs, % of direct", "points", f"not in {ours_name}", FOLD_PCT)
        _panel(shown.add_subplot(grid[:, 1]), kit or [], "%", "against the kit's tables, % of kit", "entries",
               f"not in the {kit_name}", FOLD_PCT)
        shown.text(0.01, 0.01, "\n".join(_wrapped(run.footnote())), ha="left", va="bottom", fontsize=5,
                   family="monospace")
        try:
            shown.savefig(path, format="png", dpi=DPI, metadata=PNG_METADATA)
        except OSError as error:
            raise files.named(error, path) from None


def _wrapped(lines, width=135):
    return [part for line in lines for part in textwrap.wrap(line, width, break_on_hyphens=False,
                                                             subsequent_indent="    ")]


def _figure_text(value):
    if value is None:
        return ""
    text = f"{value:.3f}"
    return "0.000" if float(text) == 0 else text


def summary(cell, corner, ours, kit, figure_name):
    ours = ours or {"pct": [], "ps": []}
    kit = kit or []
    return {"cell": cell, "corner": corner,
            "points_pct": len(ours["pct"]), "median_pct": _figure_text(median(ours["pct"])),
            "worst_pct": _figure_text(worst(ours["pct"])),
            "points_ps": len(ours["ps"]), "median_ps": _figure_text(median(ours["ps"])),
            "worst_ps": _figure_text(worst(ours["ps"])),
            "entries": len(kit), "kit_median_pct": _figure_text(median(kit)), "kit_worst_pct": _figure_text(worst(kit)),
            "figure": figure_name}


def write_table(rows, path, run):
    buffer = io.StringIO()
    buffer.write(run.first_line() + "\n")
    writer = csv.DictWriter(buffer, fieldnames=TABLE_COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    files.write_text(path, buffer.getvalue())


def report(proof, reference, out, command, signoff=None):
    """Writes out/histograms/CELL-CORNER.png and out/histograms.csv, all or none.

    Returns the table's rows and the notes on cells that one input lacks.
    """
    proofs = [Path(path) for path in ([proof] if isinstance(proof, (str, Path)) else proof)]
    reference = Path(reference)
    rows = prove.read_reports(proofs)
    if not rows:
        raise ReportError(f"proof report {' and '.join(map(str, proofs))} holds no rows")
    references = read_references(reference)
    version = signoff_version(signoff or reference.parent / "report.json")
    run = Run(command, " and ".join(proof_line(path) for path in proofs), version)
    proof_names = " and ".join(path.name for path in proofs)

    ours = proof_errors(rows)
    kit = kit_errors(references)
    keys, notes = pairs(ours, kit, proof_names, f"reference in {reference}")

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(dir=out, prefix=".histograms.", suffix=".part"))
    try:
        figures = staging / "histograms"
        figures.mkdir()
        table = []
        for cell, corner in keys:
            name = f"{cell}-{corner}.png"
            figure(figures / name, cell, corner, ours.get((cell, corner)), kit.get((cell, corner)), run,
                   proof_names, "reference")
            table.append(summary(cell, corner, ours.get((cell, corner)), kit.get((cell, corner)),
                                 f"histograms/{name}"))
        write_table(table, staging / "histograms.csv", run)
        files.move_in([(figures, out / "histograms"), (staging / "histograms.csv", out / "histograms.csv")])
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return table, notes

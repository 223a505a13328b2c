"""The six OpenSTA pulse-width runs of one tree at one corner."""

import re
import shutil
import string
import subprocess
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from .. import files
from . import constraints

TEMPLATE = "pulse_width.tcl"
FLAGGED = re.compile(r"(Warning|Error)\b")

# a run takes a few seconds; this only ends a hung one, which then fails
LIMIT_S = 600


class StaError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    """Latency on the rising or falling source edge or none, with the gates' CLK to GCLK kept or
    disabled."""

    edge: str
    disabled: bool

    @property
    def name(self):
        return self.edge + ("_disabled" if self.disabled else "")


RUNS = tuple(Run(edge, disabled) for disabled in (False, True) for edge in ("rise", "fall", "plain"))


class _Fields(string.Template):
    delimiter = "@"


def arrivals_path(folder, run):
    return Path(folder) / f"{run.name}.arrivals"


def script(run, module, liberty, netlist, sdc, parasitics, latency_ps, gates, count, sinks, arrivals):
    if run.edge == "plain":
        latency = "# none"
    else:
        latency = (f"set_clock_latency -source -{run.edge} {latency_ps / constraints.PS_PER_NS:.4f} "
                   f"[get_clocks {constraints.CLOCK}]")
    if run.disabled and gates:
        disabled = f"set_disable_timing -from CLK -to GCLK [get_cells {{{' '.join(gates)}}}]"
    elif run.disabled:
        disabled = "# the tree has none"
    else:
        disabled = "# CLK to GCLK kept"
    template = resources.files("degrade_correlator").joinpath("tcl", TEMPLATE).read_text()
    return _Fields(template).substitute(liberty=Path(liberty).resolve(), netlist=Path(netlist).resolve(),
                                        module=module, constraints=Path(sdc).resolve(),
                                        parasitics=Path(parasitics).resolve(), latency=latency,
                                        disabled=disabled, count=count, sinks=" ".join(sinks),
                                        arrivals=Path(arrivals).resolve())


def tool():
    found = shutil.which("sta")
    if found is None:
        raise StaError("sta (OpenSTA) is not on PATH")
    return found


def run(run, folder, text):
    """OpenSTA's report of one run, written beside its script; anything on stderr or a non-zero
    exit is an error."""
    folder = Path(folder)
    tcl = folder / f"{run.name}.tcl"
    files.write_text(tcl, text)
    try:
        done = subprocess.run([tool(), "-no_init", "-no_splash", "-exit", tcl.name], cwd=folder,
                              capture_output=True, text=True, timeout=LIMIT_S)
    except subprocess.TimeoutExpired:
        raise StaError(f"OpenSTA run {tcl} had not ended after {LIMIT_S} s, in run folder {folder}") from None
    report = folder / f"{run.name}.txt"
    files.write_text(report, done.stdout)
    if done.returncode != 0 or done.stderr.strip():
        said = " ".join((done.stderr or done.stdout).split())[:300]
        raise StaError(f"OpenSTA run {tcl} ended with exit {done.returncode}: {said}")

    # OpenSTA prints its warnings on stdout and still exits 0
    flagged = [line for line in done.stdout.splitlines() if FLAGGED.match(line)]
    if flagged:
        raise StaError(f"OpenSTA run {tcl}: {' '.join(flagged[0].split())[:300]}")
    return done.stdout


def version():
    done = subprocess.run([tool(), "-version"], capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise StaError(f"sta -version ended with exit {done.returncode}")
    return f"OpenSTA {done.stdout.strip()}"

"""The clock of each tree at each corner, written as SDC, and its figures read back."""

import re
from dataclasses import dataclass
from pathlib import Path

from .. import files
from . import trees

PS_PER_NS = 1000.0


@dataclass(frozen=True)
class Figures:
    period_ps: float
    jitter_ps: float
    uncertainty_ps: float
    slew_ps: float
    early: float
    late: float

    @property
    def latency_ps(self):
        """What the latency runs add to the opening edge, since OpenSTA's width check ignores both."""
        return self.jitter_ps + self.uncertainty_ps


# the jitter is the spread of one half cycle, the slew is the clock port's 20 to 80 % time
CORNERS = {
    "typ": Figures(period_ps=1000.0, jitter_ps=20.0, uncertainty_ps=30.0, slew_ps=40.0, early=0.95, late=1.05),
    "slow": Figures(period_ps=1600.0, jitter_ps=30.0, uncertainty_ps=40.0, slew_ps=60.0, early=0.93, late=1.07),
    "fast": Figures(period_ps=800.0, jitter_ps=15.0, uncertainty_ps=25.0, slew_ps=30.0, early=0.96, late=1.04),
}

CLOCK = "clock"
JITTER = "half_cycle_jitter"


class ConstraintsError(Exception):
    pass


def figures(corner):
    try:
        return CORNERS[corner]
    except KeyError:
        raise ConstraintsError(f"no clock figures for corner {corner!r} ({', '.join(CORNERS)})") from None


def _ns(value_ps):
    return f"{value_ps / PS_PER_NS:.4f}"


def sdc(module, corner):
    given = figures(corner)
    port = f"[get_ports {trees.PORT}]"
    return "\n".join([
        f"# clock of tree {module} at {corner}, written by degrade_correlator.paths.constraints",
        f"create_clock -name {CLOCK} -period {_ns(given.period_ps)} "
        f"-waveform {{0.0000 {_ns(given.period_ps / 2)}}} {port}",
        "set_propagated_clock [all_clocks]",
        f"set_input_transition {_ns(given.slew_ps)} {port}",
        f"set_clock_uncertainty {_ns(given.uncertainty_ps)} [all_clocks]",
        f"set {JITTER} {_ns(given.jitter_ps)}",
        f"set_timing_derate -early -clock -cell_delay {given.early:.4f}",
        f"set_timing_derate -late -clock -cell_delay {given.late:.4f}",
    ]) + "\n"


def write(module, corner, folder):
    path = Path(folder) / f"{module}.{corner}.sdc"
    files.write_text(path, sdc(module, corner))
    return path


NUMBER = r"(\d+\.\d+)"
LINES = {
    "clock": re.compile(rf"create_clock -name {CLOCK} -period {NUMBER} -waveform \{{0\.0000 {NUMBER}\}} "
                        rf"\[get_ports {trees.PORT}\]"),
    "propagated": re.compile(r"set_propagated_clock \[all_clocks\]"),
    "slew": re.compile(rf"set_input_transition {NUMBER} \[get_ports {trees.PORT}\]"),
    "uncertainty": re.compile(rf"set_clock_uncertainty {NUMBER} \[all_clocks\]"),
    "jitter": re.compile(rf"set {JITTER} {NUMBER}"),
    "early": re.compile(rf"set_timing_derate -early -clock -cell_delay {NUMBER}"),
    "late": re.compile(rf"set_timing_derate -late -clock -cell_delay {NUMBER}"),
}


def read(path):
    """The figures of an SDC that `write` made, in ps; every line must be one of its own."""
    path = Path(path)
    text = files.read_text(path, "constraints", ConstraintsError)
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        kinds = [(kind, match) for kind, pattern in LINES.items() if (match := pattern.fullmatch(line.strip()))]
        if not kinds:
            raise ConstraintsError(f"{path}:{number}: unparsed line {line.strip()!r}")
        kind, match = kinds[0]
        if kind in found:
            raise ConstraintsError(f"{path}:{number}: a second {kind} line")
        found[kind] = [float(value) for value in match.groups()]
    missing = [kind for kind in LINES if kind not in found]
    if missing:
        raise ConstraintsError(f"{path}: no {', '.join(missing)} line")
    period, half = found["clock"]
    if abs(2 * half - period) > 1e-4:
        raise ConstraintsError(f"{path}: the waveform's falling edge {half} ns is not half the period {period} ns")

    def ps(value):
        return round(value * PS_PER_NS, 4)

    return Figures(period_ps=ps(period), jitter_ps=ps(found["jitter"][0]), uncertainty_ps=ps(found["uncertainty"][0]),
                   slew_ps=ps(found["slew"][0]), early=found["early"][0], late=found["late"][0])

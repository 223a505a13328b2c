import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from degrade_correlator import tables

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "sta_widths"
CORNERS = ("typ", "slow", "fast")

# equal rise and fall at the port, off every table's grid
SLEW_PS = 100.0

# OpenSTA prints four decimals of a ns, so a required width reads to 0.05 ps
MATCH_PS = 0.1

SINKS = {
    ("high_flop/CLK", "high"): ("sg13g2_dfrbp_2", "CLK"),
    ("high_flop/CLK", "low"): ("sg13g2_dfrbp_2", "CLK"),
    ("plain_flop/CLK", "high"): ("sg13g2_dfrbpq_1", "CLK"),
    ("plain_flop/CLK", "low"): ("sg13g2_dfrbpq_1", "CLK"),
    ("scan_flop/CLK", "high"): ("sg13g2_sdfbbp_1", "CLK"),
    ("scan_flop/CLK", "low"): ("sg13g2_sdfbbp_1", "CLK"),
    ("latch/GATE", "high"): ("sg13g2_dlhq_1", "GATE"),
    ("low_latch/GATE_N", "low"): ("sg13g2_dllrq_1", "GATE_N"),
    ("gate/CLK", "high"): ("sg13g2_slgcp_1", "CLK"),
    ("gate/CLK", "low"): ("sg13g2_slgcp_1", "CLK"),
}

PIN = re.compile(r"^Pin: (\S+)$")
REQUIRED = re.compile(r"^(-?\d+\.\d+)\s+required pulse width \((high|low)\)$")


def required_widths(report):
    """{(pin, level): required width in ps} of a verbose pulse-width report; a check without its
    required line, or one printed twice, fails."""
    found, pin = {}, None
    for line in report.splitlines():
        line = line.strip()
        match = PIN.match(line)
        if match:
            if pin is not None:
                raise ValueError(f"the check of {pin} has no required pulse width line")
            pin = match.group(1)
            continue
        match = REQUIRED.match(line)
        if match:
            if pin is None or (pin, match.group(2)) in found:
                raise ValueError(f"required pulse width line without its own check: {line}")
            found[(pin, match.group(2))] = float(match.group(1)) * 1000.0
            pin = None
    if pin is not None:
        raise ValueError(f"the check of {pin} has no required pulse width line")
    return found


def table_ps(corner, cell, pin, level, slew_ps):
    results = json.loads((ROOT / "results" / corner / f"{cell}.json").read_text())
    arc = next(a for a in results["pulse_width"] if (a["pin"], a["level"]) == (pin, level))
    return tables.interpolate(arc["slews_ps"], arc["widths_ps"], slew_ps)


def test_required_widths_are_read_line_by_line():
    report = "\n".join(["Pin: a/CLK", "  0.1000   required pulse width (high)", "Pin: a/CLK",
                        "  0.0500   required pulse width (low)"])
    assert required_widths(report) == {("a/CLK", "high"): pytest.approx(100.0), ("a/CLK", "low"): pytest.approx(50.0)}
    with pytest.raises(ValueError, match="a/CLK has no required"):
        required_widths("Pin: a/CLK\nPin: b/GATE\n  0.1 required pulse width (high)")
    with pytest.raises(ValueError, match="without its own check"):
        required_widths("  0.1000   required pulse width (high)")


@pytest.mark.skipif(shutil.which("sta") is None, reason="OpenSTA is not on PATH")
@pytest.mark.parametrize("corner", CORNERS)
def test_every_sink_kind_requires_our_table_width(tmp_path, corner):
    """OpenSTA gives a min_pulse_width table its value only on a pin that another check relates to;
    on any other it reports 0 with no warning, which this catches on every written library."""
    liberty = ROOT / "liberty" / f"sg13g2_dc_{corner}.lib"
    environment = dict(os.environ, LIBERTY=str(liberty), NETLIST=str(CASE / "sinks.v"), SLEW_NS=f"{SLEW_PS / 1000:g}")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(CASE / "widths.tcl")], cwd=tmp_path,
                         env=environment, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    assert "Warning" not in run.stdout and "Error" not in run.stdout, run.stdout
    found = required_widths(run.stdout)
    assert sorted(found) == sorted(SINKS)
    misses = []
    for (pin, level), (cell, cell_pin) in SINKS.items():
        wanted = table_ps(corner, cell, cell_pin, level, SLEW_PS)
        if abs(found[(pin, level)] - wanted) > MATCH_PS:
            misses.append(f"{pin} {level}: OpenSTA requires {found[(pin, level)]:.2f} ps, our table {wanted:.2f} ps")
    assert not misses, "; ".join(misses)

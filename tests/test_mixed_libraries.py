import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from degrade_correlator import tables
from degrade_correlator.kit import Kit

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "mixed"

# OpenSTA prints four decimals of a ns
MATCH_PS = 0.1

LINKED = re.compile(r"^linked (\S+) (\S+)/(\S+)$")
DATA_PIN = re.compile(r"^(\d+\.\d+)\s+-?\d+\.\d+\s+-?\d+\.\d+ ([v^]) second/D \(sg13g2_dfrbpq_1\)$")
CLOCK_PIN = re.compile(r"^(\d+\.\d+)\s+-?\d+\.\d+\s+-?\d+\.\d+ \^ second/CLK \(sg13g2_dfrbpq_1\)$")
LIBRARY_CHECK = re.compile(r"^(-?\d+\.\d+)\s+-?\d+\.\d+\s+library (setup|hold) time$")


def checks_in(report):
    """{kind: (data edge, data slew, clock slew, library time)} of each path to second/D, in ps."""
    found = {}
    for block in report.split("Startpoint: ")[1:]:
        data = clock = library = None
        for line in block.splitlines():
            line = line.strip()
            data = DATA_PIN.match(line) or data
            clock = CLOCK_PIN.match(line) or clock
            library = LIBRARY_CHECK.match(line) or library
        if not (data and clock and library):
            raise ValueError(f"a path to second/D lacks its data pin, clock pin or library check: {block[:60]!r}")
        found[library.group(2)] = ("rise" if data.group(2) == "^" else "fall", float(data.group(1)) * 1000,
                                   float(clock.group(1)) * 1000, float(library.group(1)) * 1000)
    return found


def table_ps(kind, edge, data_ps, clock_ps):
    results = json.loads((ROOT / "results" / "typ" / "sg13g2_dfrbpq_1.checks.json").read_text())
    table = "rise_constraint" if edge == "rise" else "fall_constraint"
    arc = next(a for a in results["setup_hold"] if (a["pin"], a["kind"], a["table"]) == ("D", kind, table))
    return tables.interpolate_2d(arc["constrained_slews_ps"], arc["related_slews_ps"], arc["values_ps"],
                                 data_ps, clock_ps)


@pytest.mark.skipif(shutil.which("sta") is None, reason="OpenSTA is not on PATH")
def test_our_cells_beside_the_kits_keep_our_checks(tmp_path):
    """As the README says: our library read first supplies its own cells, the kit's the rest."""
    environment = dict(os.environ, OURS=str(ROOT / "liberty" / "sg13g2_dc_typ.lib"),
                       KIT=str(Kit().corner("typ").liberty), NETLIST=str(CASE / "mixed.v"))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(CASE / "mixed.tcl")], cwd=tmp_path,
                         env=environment, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    assert "Warning" not in run.stdout + run.stderr and "Error" not in run.stdout + run.stderr, run.stdout
    linked = {m.group(1): m.group(2) for m in map(LINKED.match, run.stdout.splitlines()) if m}
    assert linked == {"first": "sg13g2_dc_typ", "logic_gate": Kit().corner("typ").liberty.stem,
                      "second": "sg13g2_dc_typ"}

    found = checks_in(run.stdout)
    assert sorted(found) == ["hold", "setup"]
    for kind, (edge, data_ps, clock_ps, library_ps) in found.items():
        # OpenSTA prints the setup time as a step that takes it off the required time
        reported = -library_ps if kind == "setup" else library_ps
        assert reported == pytest.approx(table_ps(kind, edge, data_ps, clock_ps), abs=MATCH_PS), kind


def test_a_path_without_its_library_check_fails():
    block = "Startpoint: first\n   0.0310    0.0000    0.2768 v second/D (sg13g2_dfrbpq_1)\n"
    with pytest.raises(ValueError, match="lacks its data pin, clock pin or library check"):
        checks_in(block)

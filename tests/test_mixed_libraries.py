import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from degrade_correlator import tables
from degrade_correlator.kit import Kit

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "mixed"

# OpenSTA prints four decimals of a ns, and the data slew too
MATCH_PS = 0.1

LINKED = re.compile(r"^linked (\S+) (\S+)/(\S+)$")
FIGURE = re.compile(r"^figure (\S+) slew_max_(rise|fall) (\d+(?:\.\d+)?(?:e-?\d+)?)$")
DATA_PIN = re.compile(r"^(\d+\.\d+)\s+-?\d+\.\d+\s+-?\d+\.\d+ ([v^]) second/D \(sg13g2_dlhq_1\)$")
SETUP = re.compile(r"^library setup time\s+(-?\d+\.\d+)$")
HOLD = re.compile(r"^(-?\d+\.\d+)\s+-?\d+\.\d+\s+library hold time$")


def checks_in(report):
    """{kind: (data edge, data slew, library time)} of the setup and the hold path to second/D, in ps;
    OpenSTA prints a latch's setup under its time-borrowing lines and takes it off the required time."""
    found = {}
    for block in report.split("Startpoint: ")[1:]:
        lines = [line.strip() for line in block.splitlines()]
        edges = [m for m in map(DATA_PIN.match, lines) if m]
        setup = [float(m.group(1)) for m in map(SETUP.match, lines) if m]
        hold = [float(m.group(1)) for m in map(HOLD.match, lines) if m]
        if len(edges) != 1 or len(setup) + len(hold) != 1:
            raise ValueError(f"a path to second/D lacks its data pin or its one library check: {block[:60]!r}")
        kind, value = ("setup", -setup[0]) if setup else ("hold", hold[0])
        found[kind] = ("rise" if edges[0].group(2) == "^" else "fall", float(edges[0].group(1)) * 1000, value * 1000)
    return found


def slews_in(report):
    return {(m.group(1), m.group(2)): float(m.group(3)) * 1000
            for m in map(FIGURE.match, report.splitlines()) if m}


def table_ps(kind, edge, data_ps, enable_ps):
    results = json.loads((ROOT / "results" / "typ" / "sg13g2_dlhq_1.checks.json").read_text())
    table = "rise_constraint" if edge == "rise" else "fall_constraint"
    arc = next(a for a in results["setup_hold"] if (a["pin"], a["kind"], a["table"]) == ("D", kind, table))
    return tables.interpolate_2d(arc["constrained_slews_ps"], arc["related_slews_ps"], arc["values_ps"],
                                 data_ps, enable_ps)


@pytest.mark.skipif(shutil.which("sta") is None, reason="OpenSTA is not on PATH")
def test_our_cells_beside_the_kits_keep_our_checks(tmp_path):
    """As the README says: our library supplies its own cells, and the kit's without them the rest."""
    kit = Kit().corner("typ").liberty
    rest = tmp_path / "kit_rest_typ.lib"
    made = subprocess.run([sys.executable, "-m", "degrade_correlator", "kit-rest", "--corner", "typ", "--out", str(rest)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert made.returncode == 0, made.stderr
    environment = dict(os.environ, OURS=str(ROOT / "liberty" / "sg13g2_dc_typ.lib"), KIT=str(rest),
                       NETLIST=str(CASE / "mixed.v"))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(CASE / "mixed.tcl")], cwd=tmp_path,
                         env=environment, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    assert "Warning" not in run.stdout + run.stderr and "Error" not in run.stdout + run.stderr, run.stdout
    linked = {m.group(1): m.group(2) for m in map(LINKED.match, run.stdout.splitlines()) if m}
    assert linked == {"first": kit.stem, "logic_gate": kit.stem, "second": "sg13g2_dc_typ"}

    found = checks_in(run.stdout)
    slews = slews_in(run.stdout)
    assert sorted(found) == ["hold", "setup"]
    for kind, (edge, data_ps, library_ps) in found.items():
        wanted = table_ps(kind, edge, data_ps, slews[("second/GATE", "fall")])
        assert library_ps == pytest.approx(wanted, abs=MATCH_PS), kind


def test_a_path_without_its_library_check_fails():
    block = "Startpoint: first\n   0.0310    0.0000    0.2768 v second/D (sg13g2_dlhq_1)\n"
    with pytest.raises(ValueError, match="lacks its data pin or its one library check"):
        checks_in(block)

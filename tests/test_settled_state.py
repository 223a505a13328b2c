"""Recovery and setup searched from the settled state of the held pin, against the written tables.

A reset held for a long time and a latch left open for a long time are ordinary use, so the
direct search here starts from the operating point that the written state settles to.
"""

import json
from pathlib import Path

import pytest

from degrade_correlator import cells, limits, ngspice, pending, prove, search, stimulus
from degrade_correlator.kit import Kit

ROOT = Path(__file__).resolve().parent.parent
MISSES = "misses:settled-state"

# cell, corner, arc, constrained and related slew
CASES = [
    ("sg13g2_sdfbbp_1", "slow", "SET_B_recovery", 50.0, 50.0),
    ("sg13g2_dlhq_1", "slow", "D_setup_fall", 18.6, 18.6),
]


@pytest.fixture(scope="module")
def kit():
    ngspice.version()
    return Kit()


def allowed_ps(arc, value_ps):
    if arc.kind in ("recovery", "removal"):
        return limits.SKEW_BOUND_PS
    return limits.allowed_ps(value_ps, limits.arc_bound())


def settled_search_ps(kit, tmp_path, cell_name, corner_name, arc_name, constrained_ps, related_ps, written_ps):
    cell = cells.cell(cell_name)
    corner = kit.corner(corner_name)
    arc = cell.skew(arc_name)
    [case] = arc.cases
    line = stimulus.skew_timeline(cell, arc, case, constrained_ps, related_ps, corner)
    found = search.Search(0, arc, case, constrained_ps, line, written_ps, (), related_ps, settled=True)
    [outcome] = prove.direct_searches(cell, corner, kit, [found], tmp_path, "settled")
    return outcome.width_ps


@pytest.mark.parametrize("cell_name,corner_name,arc_name,constrained_ps,related_ps", CASES)
def test_written_table_holds_from_the_settled_state(kit, tmp_path, request, cell_name, corner_name, arc_name,
                                                    constrained_ps, related_ps):
    # a listed miss fails without failing CI, and a pass while listed fails
    if pending.named(pending.read(), MISSES):
        request.node.add_marker(pytest.mark.xfail(strict=True, reason=MISSES))

    cell = cells.cell(cell_name)
    arc = cell.skew(arc_name)
    suffix = ".checks.json" if arc.kind in cells.CHECK_KINDS else ".json"
    results = json.loads((ROOT / "results" / corner_name / f"{cell_name}{suffix}").read_text())
    [(_, table)] = [(a, t) for a, t in prove.skew_tables(results, cell) if a.name == arc_name]
    written = prove.skew_table_ps(table, constrained_ps, related_ps)

    settled = settled_search_ps(kit, tmp_path, cell_name, corner_name, arc_name, constrained_ps, related_ps,
                                written)
    allowed = allowed_ps(arc, settled)
    print(f"{cell_name} {arc_name} at {corner_name}, {constrained_ps:g} / {related_ps:g} ps: "
          f"settled {settled:.2f} ps, written {written:.2f} ps, allowed {allowed:.2f} ps")
    assert abs(written - settled) <= allowed, (
        f"{cell_name} {arc_name} at {corner_name}: the table gives {written:.2f} ps, the settled cell needs "
        f"{settled:.2f} ps, allowed {allowed:.2f} ps")

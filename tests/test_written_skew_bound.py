"""Setup and recovery of the written libraries against direct searches, at points between grid lines.

Each direct figure is the larger of the search after the writes and the search from the settled
state of the held pin, 1 fF on the outputs, the criteria of the characteriser. Setup is held to
5 % or 2 ps, whichever is larger, and recovery to the 5 ps of its class.
"""

import json
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from degrade_correlator import cells, limits, ngspice, pending, prove, search, stimulus, tables
from degrade_correlator.kit import Kit

ROOT = Path(__file__).resolve().parent.parent
PS_PER_NS = 1000.0
SET_B_RECOVERY = "misses:typ-set-b-recovery"

# cell, corner, arc, constrained and related slew in ps, and the pending row that lists the case
CASES = [
    ("sg13g2_slgcp_1", "fast", "GATE_setup_fall", 50.0, 1900.0, None),
    ("sg13g2_sdfbbp_1", "typ", "SET_B_recovery", 988.499, 811.62, SET_B_RECOVERY),
    ("sg13g2_sdfbbp_1", "typ", "SET_B_recovery", 18.6, 18.6, SET_B_RECOVERY),
]


@pytest.fixture(scope="module")
def kit():
    ngspice.version()
    return Kit()


def _name(group):
    return str(group.args[0]).strip('"')


def library_ps(cell_name, corner_name, arc, constrained_ps, related_ps):
    """The written table's bilinear value, or None where the library leaves the arc out."""
    library = parse_liberty((ROOT / "liberty" / f"sg13g2_dc_{corner_name}.lib").read_text())
    [cell] = [group for group in library.get_groups("cell") if _name(group) == cell_name]
    [pin] = [group for group in cell.get_groups("pin") if _name(group) == arc.pin]
    found = [timing for timing in pin.get_groups("timing")
             if str(timing["related_pin"]).strip('"') == arc.related
             and str(timing["timing_type"]) == arc.timing_type]
    if not found:
        return None
    assert len(found) == 1, f"{cell_name} {arc.pin}: {len(found)} {arc.timing_type} groups"
    [table] = found[0].get_groups("rise_constraint" if arc.edge else "fall_constraint")
    rows = [[float(value) * PS_PER_NS for value in row] for row in table.get_array("values")]
    xs = [float(value) * PS_PER_NS for value in table.get_array("index_1").flatten()]
    ys = [float(value) * PS_PER_NS for value in table.get_array("index_2").flatten()]
    return tables.interpolate_2d(xs, ys, rows, constrained_ps, related_ps)


def direct_ps(kit, tmp_path, cell, corner, arc, constrained_ps, related_ps, start_ps):
    searches = []
    for settled in (False, True):
        for case in arc.cases:
            line = stimulus.skew_timeline(cell, arc, case, constrained_ps, related_ps, corner)
            searches.append(search.Search(len(searches), arc, case, constrained_ps, line, start_ps, (), related_ps,
                                          settled=settled))
    outcomes = prove.direct_searches(cell, corner, kit, searches, tmp_path, "bound")
    return max(outcome.width_ps for outcome in outcomes)


@pytest.mark.parametrize("cell_name,corner_name,arc_name,constrained_ps,related_ps,misses", CASES)
def test_written_table_holds_between_grid_lines(kit, tmp_path, request, cell_name, corner_name, arc_name,
                                                constrained_ps, related_ps, misses):
    # a listed miss fails without failing CI, and a pass while listed fails
    if misses and pending.named(pending.read(), misses):
        request.node.add_marker(pytest.mark.xfail(strict=True, reason=misses))

    cell = cells.cell(cell_name)
    corner = kit.corner(corner_name)
    arc = cell.skew(arc_name)
    suffix = ".checks.json" if arc.kind in cells.CHECK_KINDS else ".json"
    results = json.loads((ROOT / "results" / corner_name / f"{cell_name}{suffix}").read_text())
    [table] = [t for a, t in prove.skew_tables(results, cell) if a.name == arc_name]
    start = prove.skew_table_ps(table, constrained_ps, related_ps)

    direct = direct_ps(kit, tmp_path, cell, corner, arc, constrained_ps, related_ps, start)
    written = library_ps(cell_name, corner_name, arc, constrained_ps, related_ps)
    allowed = limits.SKEW_BOUND_PS if arc.kind == "recovery" else limits.allowed_ps(direct, limits.arc_bound())
    print(f"{cell_name} {arc_name} at {corner_name}, {constrained_ps:g} / {related_ps:g} ps: direct {direct:.2f} ps, "
          f"library {'none' if written is None else f'{written:.2f} ps'}, allowed {allowed:.2f} ps")
    assert written is not None, f"the {corner_name} library has no {arc_name} of {cell_name}"
    assert abs(written - direct) <= allowed, (
        f"{cell_name} {arc_name} at {corner_name}, {constrained_ps:g} / {related_ps:g} ps: the library gives "
        f"{written:.2f} ps, the direct search {direct:.2f} ps, allowed {allowed:.2f} ps")

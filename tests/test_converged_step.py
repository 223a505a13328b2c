"""Setup of the written libraries against direct searches at a time step that has converged.

The decks' 5 ps maximum step understates the glitch on GCLK of sg13g2_slgcp_1 under a slow CLK edge,
so the search here halves the step until halving it moves the larger of both starts by less than
0.1 ps, at a resolution of 0.05 ps, and holds the library to 5 % or 2 ps there.
"""

import pytest

from degrade_correlator import cells, limits, ngspice, pending, prove, search, stimulus
from degrade_correlator.kit import Kit

from test_written_skew_bound import library_ps

MISSES = "misses:converged-gate-setup"
FIRST_STEP_PS = 1.0
LEAST_STEP_PS = 0.125
MOVE_PS = 0.1
RESOLUTION_PS = 0.05

# cell, corner, arc, constrained and related slew in ps, and the pending row that lists the case
CASES = [
    ("sg13g2_slgcp_1", "fast", "GATE_setup_fall", 50.0, 1900.0, MISSES),
]


@pytest.fixture(scope="module")
def kit():
    ngspice.version()
    return Kit()


def larger_ps(kit, folder, cell, corner, arc, constrained_ps, related_ps, step_ps, start_ps):
    """The larger of the searches after the writes and from the settled state, at one maximum step."""
    searches = []
    for settled in (False, True):
        for case in arc.cases:
            line = stimulus.skew_timeline(cell, arc, case, constrained_ps, related_ps, corner)
            searches.append(search.Search(len(searches), arc, case, constrained_ps, line, start_ps, (), related_ps,
                                          resolution_ps=RESOLUTION_PS, max_step_ps=step_ps, settled=settled))
    outcomes = prove.direct_searches(cell, corner, kit, searches, folder, f"step{step_ps:g}")
    return max(outcome.width_ps for outcome in outcomes)


def converged_ps(kit, folder, cell, corner, arc, constrained_ps, related_ps, start_ps):
    """The value at the first step whose half moves it by less than MOVE_PS, read at the half step."""
    step = FIRST_STEP_PS
    value = larger_ps(kit, folder, cell, corner, arc, constrained_ps, related_ps, step, start_ps)
    while step / 2 >= LEAST_STEP_PS:
        finer = larger_ps(kit, folder, cell, corner, arc, constrained_ps, related_ps, step / 2, value)
        if abs(finer - value) < MOVE_PS:
            return finer, step / 2
        step, value = step / 2, finer
    pytest.fail(f"{cell.name} {arc.name} at {corner.name}: halving the step down to {LEAST_STEP_PS:g} ps still "
                f"moves the search by {MOVE_PS:g} ps or more")


@pytest.mark.parametrize("cell_name,corner_name,arc_name,constrained_ps,related_ps,misses", CASES)
def test_written_setup_holds_at_a_converged_step(kit, tmp_path, request, cell_name, corner_name, arc_name,
                                                 constrained_ps, related_ps, misses):
    # a listed miss fails without failing CI, and a pass while listed fails
    if misses and pending.named(pending.read(), misses):
        request.node.add_marker(pytest.mark.xfail(strict=True, reason=misses))

    cell = cells.cell(cell_name)
    corner = kit.corner(corner_name)
    arc = cell.skew(arc_name)
    written = library_ps(cell_name, corner_name, arc, constrained_ps, related_ps)
    assert written is not None, f"the {corner_name} library has no {arc_name} of {cell_name}"

    direct, step = converged_ps(kit, tmp_path, cell, corner, arc, constrained_ps, related_ps, written)
    allowed = limits.allowed_ps(direct, limits.arc_bound())
    print(f"{cell_name} {arc_name} at {corner_name}, {constrained_ps:g} / {related_ps:g} ps: {direct:.2f} ps at a "
          f"{step:g} ps step, library {written:.2f} ps, allowed {allowed:.2f} ps")
    assert abs(written - direct) <= allowed, (
        f"{cell_name} {arc_name} at {corner_name}, {constrained_ps:g} / {related_ps:g} ps: the library gives "
        f"{written:.2f} ps, the search at a converged step {direct:.2f} ps, allowed {allowed:.2f} ps")

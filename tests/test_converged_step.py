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
FIRST_STEP_PS, LEAST_STEP_PS, MOVE_PS, RESOLUTION_PS = 1.0, 0.125, 0.1, 0.05

# the case of the issue: GATE falling in 50 ps, CLK rising in 1.9 ns
CELL, CORNER, ARC = "sg13g2_slgcp_1", "fast", "GATE_setup_fall"
GATE_PS, CLOCK_PS = 50.0, 1900.0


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


def test_falling_gate_setup_of_the_clock_gate_holds_at_a_converged_step(kit, tmp_path, request):
    # a listed miss fails without failing CI, and a pass while listed fails
    if pending.named(pending.read(), MISSES):
        request.node.add_marker(pytest.mark.xfail(strict=True, reason=MISSES))
    arc = cells.cell(CELL).skew(ARC)
    written = library_ps(CELL, CORNER, arc, GATE_PS, CLOCK_PS)
    assert written is not None, f"the {CORNER} library has no {ARC} of {CELL}"

    direct, step = converged_ps(kit, tmp_path, cells.cell(CELL), kit.corner(CORNER), arc, GATE_PS, CLOCK_PS, written)
    allowed = limits.allowed_ps(direct, limits.arc_bound())
    print(f"{CELL} {ARC} at {CORNER}, {GATE_PS:g} / {CLOCK_PS:g} ps: {direct:.2f} ps at a {step:g} ps step, "
          f"library {written:.2f} ps, allowed {allowed:.2f} ps")
    assert abs(written - direct) <= allowed, (
        f"{CELL} {ARC} at {CORNER}, {GATE_PS:g} / {CLOCK_PS:g} ps: the library gives {written:.2f} ps, the search "
        f"at a converged step {direct:.2f} ps, allowed {allowed:.2f} ps")

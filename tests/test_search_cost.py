"""Each kind of search run in ngspice on a recorded point of results written by the bisection of
cd788c3, whose values are copied here from the results files of that commit.

Each search here must land within its resolution of that value, and take the number of
transients we counted when this test was written.
"""

import pytest

from degrade_correlator import cells, deck, ngspice, search, stimulus, tables
from degrade_correlator.characterise import load_ff
from degrade_correlator.kit import Kit
from degrade_correlator.session import Session

# results/typ of cd788c3: GATE high of sg13g2_dlhq_1, case Q_rise, and RESET_B recovery of
# sg13g2_dllrq_1, case D1_capture, at a constrained slew of 18.6 ps
WIDTH_SLEWS_PS = [18.6, 45.7875, 51.462867, 516.36]
WIDTHS_PS = [76.3125, 84.1379, 87.0936, 860.6]
RELATED_SLEWS_PS = [18.6, 80.82, 143.04, 267.48]
RECOVERY_PS = [-21.4008, -47.8901, -67.0527, -94.6431]


@pytest.fixture(scope="module")
def kit():
    ngspice.version()
    return Kit()


def _run(kit, folder, cell, searches):
    corner = kit.corner("typ")
    ports, subcircuit = kit.subcircuit(cell.name)
    folder = ngspice.prepare(folder, kit)
    (folder / f"{cell.name}.spice").write_text(subcircuit)
    text = search.session_deck(cell, corner, kit, f"{cell.name}.spice", ports, load_ff(corner))
    with Session(text, folder, kit) as session:
        output = session.run(search.round_commands(cell, corner, searches))
    return search.parse(output, searches, corner)[1]


@pytest.fixture(scope="module")
def widths(kit, tmp_path_factory):
    """GATE high of sg13g2_dlhq_1, case Q_rise: cold at 18.6 ps, followed at 45.79 ps, and from the
    table at 51.46 ps."""
    cell = cells.cell("sg13g2_dlhq_1")
    corner = kit.corner("typ")
    arc = cell.arc("GATE_high")
    case = next(c for c in arc.cases if c.name == "Q_rise")
    slews, values = WIDTH_SLEWS_PS, WIDTHS_PS
    lines = [stimulus.timeline(cell, arc, case, slew, corner) for slew in slews[:3]]
    table_prediction = tables.interpolate([slews[1], slews[3]], [values[1], values[3]], slews[2])
    searches = [
        search.Search(0, arc, case, slews[0], lines[0], 0.0, ()),
        search.Search(1, arc, case, slews[1], lines[1], 0.0, ((0, slews[0]),)),
        search.Search(2, arc, case, slews[2], lines[2], table_prediction, ()),
    ]
    return searches, _run(kit, tmp_path_factory.mktemp("widths"), cell, searches), values[:3]


@pytest.fixture(scope="module")
def skews(kit, tmp_path_factory):
    """RESET_B recovery of sg13g2_dllrq_1 at a constrained slew of 18.6 ps: cold at a related slew
    of 18.6 ps, followed at 80.82 ps, and from the table at 143.04 ps."""
    cell = cells.cell("sg13g2_dllrq_1")
    corner = kit.corner("typ")
    arc = cell.skew("RESET_B_recovery")
    case = arc.cases[0]
    assert case.name == "D1_capture"
    related, values, x = RELATED_SLEWS_PS, RECOVERY_PS, 18.6
    lines = [stimulus.skew_timeline(cell, arc, case, x, y, corner) for y in related[:3]]
    table_prediction = tables.interpolate([related[1], related[3]], [values[1], values[3]], related[2])
    searches = [
        search.Search(0, arc, case, x, lines[0], None, (), related[0]),
        search.Search(1, arc, case, x, lines[1], None, (), related[1], weights=((0, 1.0),)),
        search.Search(2, arc, case, x, lines[2], table_prediction, (), related[2]),
    ]
    return searches, _run(kit, tmp_path_factory.mktemp("skews"), cell, searches), values[:3]


@pytest.mark.parametrize("index, kind, transients", [(0, "cold", 10), (1, "followed", 10), (2, "table", 5)])
def test_width_search_lands_within_its_resolution_of_the_committed_value(widths, index, kind, transients):
    searches, outcomes, committed = widths
    assert search.origin(searches[index]) == kind
    outcome = outcomes[index]
    resolution = max(search.RESOLUTION_ABSOLUTE_PS, outcome.width_ps - outcome.failing_ps)
    assert abs(outcome.width_ps - committed[index]) <= resolution
    assert len(outcome.trials) == transients


@pytest.mark.parametrize("index, kind, transients", [(0, "cold", 11), (1, "followed", 8), (2, "table", 5)])
def test_skew_search_lands_within_half_a_ps_of_the_committed_value(skews, index, kind, transients):
    searches, outcomes, committed = skews
    assert search.origin(searches[index]) == kind
    outcome = outcomes[index]
    assert abs(outcome.width_ps - committed[index]) <= search.SKEW_RESOLUTION_PS
    assert len(outcome.trials) == transients


def test_final_bracket_gives_the_same_outcome_at_a_one_ps_step(kit, tmp_path):
    """R17: both ends of the final bracket of GATE high of sg13g2_dlhq_1 at slow, 18.6 ps, case
    Q_rise, run again at a 1 ps maximum step in place of 5 ps."""
    cell = cells.cell("sg13g2_dlhq_1")
    corner = kit.corner("slow")
    arc = cell.arc("GATE_high")
    case = next(c for c in arc.cases if c.name == "Q_rise")
    line = stimulus.timeline(cell, arc, case, 18.6, corner)
    found = search.Search(0, arc, case, 18.6, line, 0.0, ())
    ports, subcircuit = kit.subcircuit(cell.name)
    folder = ngspice.prepare(tmp_path, kit)
    (folder / f"{cell.name}.spice").write_text(subcircuit)
    text = search.session_deck(cell, corner, kit, f"{cell.name}.spice", ports, load_ff(corner))
    with Session(text, folder, kit) as session:
        [outcome] = search.parse(session.run(search.round_commands(cell, corner, [found])), [found], corner)[1]
        ends = [outcome.failing_ps, outcome.width_ps]
        fine = search.round_commands(cell, corner, [found], widths={0: ends}).replace(
            deck.seconds(deck.MAX_STEP_PS), deck.seconds(1.0))
        assert fine.count(deck.seconds(1.0)) >= 2
        trials = search.read_session(session.run(fine), [found], corner)[1][0]
    assert [t.passed for t in trials[1:]] == [False, True], (ends, trials)

"""Each kind of search run in ngspice on a recorded point of the committed results.

The committed values were written by the bisection of cd788c3. Each search here must land within
its resolution of that value, and take the number of transients we counted when it was written.
"""

import json
from pathlib import Path

import pytest

from degrade_correlator import cells, deck, ngspice, search, stimulus, tables
from degrade_correlator.characterise import load_ff
from degrade_correlator.kit import Kit
from degrade_correlator.session import Session

RESULTS = Path(__file__).parent.parent / "results" / "typ"


@pytest.fixture(scope="module")
def kit():
    ngspice.version()
    return Kit()


def _committed(cell_name):
    return json.loads((RESULTS / f"{cell_name}.json").read_text())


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
    table = next(t for t in _committed(cell.name)["pulse_width"] if t["pin"] == "GATE" and t["level"] == "high")
    slews, values = table["slews_ps"], table["cases"]["Q_rise"]["widths_ps"]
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
    table = next(t for t in _committed(cell.name)["recovery_removal"]
                 if t["pin"] == "RESET_B" and t["kind"] == "recovery")
    related, values = table["related_slews_ps"], table["cases"][case.name]["values_ps"][0]
    x = table["constrained_slews_ps"][0]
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

import copy
import dataclasses

import pytest

from degrade_correlator import cells, characterise, prove, search
from degrade_correlator.characterise import CharacteriseError
from degrade_correlator.search import SearchError

from test_skew_search import CELL, _run, _search, corner  # noqa: F401

NODES = ["q", "xcell.net1"]


def _settled(corner, kind="recovery"):
    return dataclasses.replace(_search(corner, kind), settled=True)


def _resumed(monkeypatch, tmp_path, found, corner, threshold_ps):
    """A synthetic run whose every trial resumes, 20 ps into the circuit as a stretch would leave it."""
    monkeypatch.setattr(search, "_full_rule", lambda searched, nodes: "0")
    return _run(monkeypatch, tmp_path, found, corner, threshold_ps).replace(" begin=0 ", " begin=2e-11 ")


def test_settled_search_resumes_every_trial_and_ends_on_resumed_trials(monkeypatch, tmp_path, corner):
    found = _settled(corner)
    output = _resumed(monkeypatch, tmp_path, found, corner, 12.3)
    _, [outcome] = search.parse(output, [found], corner)

    assert outcome.failing_ps < 12.3 <= outcome.width_ps
    assert outcome.width_ps - outcome.failing_ps <= found.resolution_ps
    assert all(trial.figures["full"] == 0 for trial in outcome.trials)
    # no confirming run repeats an end that a resumed trial already decided
    assert len([t for t in outcome.trials if t.phase == 6]) == 0


def test_written_search_needs_full_ends_where_a_settled_one_takes_resumed_ones(monkeypatch, tmp_path, corner):
    found = _settled(corner)
    output = _resumed(monkeypatch, tmp_path, found, corner, 12.3)
    with pytest.raises(SearchError, match="no full passing trial"):
        search.parse(output, [dataclasses.replace(found, settled=False)], corner)


def test_settled_search_without_nodes_is_an_error(corner):
    with pytest.raises(SearchError, match="needs the nodes"):
        search._full_rule(_settled(corner), None)
    assert search._full_rule(_settled(corner), NODES) == "0"


def test_settled_stretch_hands_the_voltages_over_as_a_nodeset(corner):
    counts = search.slot_counts(cells.cell(CELL), corner)
    settled = search._stretch(_settled(corner), corner, counts, NODES, 1)
    written = search._stretch(_search(corner, "recovery"), corner, counts, NODES, 1)
    assert "echo .nodeset v(q)=" in settled and "echo .ic " not in settled
    assert "echo .ic v(q)=" in written and ".nodeset" not in written


def _table(values):
    rows = len(values)
    columns = len(values[0])
    return {
        "pin": "RESET_B", "kind": "recovery",
        "constrained_slews_ps": [18.6, 516.36][:rows], "related_slews_ps": [18.6, 516.36, 1263.0][:columns],
        "values_ps": copy.deepcopy(values),
        "criteria": [["pushout"] * columns for _ in range(rows)],
        "binding_case": [["D1_capture"] * columns for _ in range(rows)],
        "cases": {"D1_capture": {"values_ps": copy.deepcopy(values),
                                 "criteria": [["pushout"] * columns for _ in range(rows)],
                                 "trials": [[9] * columns for _ in range(rows)]}},
    }


def _held(values, criterion="glitch"):
    return {"D1_capture": {"values_ps": values, "criteria": [[criterion] * len(values[0]) for _ in values],
                           "trials": [[7] * len(values[0]) for _ in values]}}


def test_fold_takes_the_larger_search_in_either_order():
    written = [[10.0, 20.0, 30.0], [40.0, 50.0, 60.0]]
    settled = [[11.0, 19.0, 30.0], [39.5, 50.25, 61.0]]
    result = characterise.fold_settled(_table(written), _held(settled))

    case = result["cases"]["D1_capture"]
    assert result["values_ps"] == [[11.0, 20.0, 30.0], [40.0, 50.25, 61.0]]
    assert case["values_ps"] == result["values_ps"]
    assert result["start"] == [["settled", "written", "written"], ["written", "settled", "settled"]]
    assert result["criteria"] == [["glitch", "pushout", "pushout"], ["pushout", "glitch", "glitch"]]
    assert (case["written_ps"], case["settled_ps"]) == (written, settled)
    assert case["settled_trials"] == [[7] * 3, [7] * 3]


def test_fold_of_a_grid_of_another_shape_fails():
    with pytest.raises(CharacteriseError, match="settled values_ps is not 2 by 3"):
        characterise.fold_settled(_table([[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]]), _held([[1.0, 2.0, 3.0]]))


def test_fold_of_other_cases_fails():
    held = {"D0_capture": _held([[1.0]])["D1_capture"]}
    with pytest.raises(CharacteriseError, match="settled cases"):
        characterise.fold_settled(_table([[1.0]]), held)


@pytest.mark.parametrize("first, second, chosen", [(10.0, 12.0, 1), (12.0, 10.0, 0)])
def test_proof_takes_the_larger_start_in_either_order(corner, first, second, chosen):
    written = _search(corner, "recovery", number=0)
    removal = _search(corner, "removal", number=1)
    outcomes = [search.Outcome(written, first, first - 0.5, "pushout"),
                search.Outcome(removal, 3.0, 2.5, "glitch"),
                search.Outcome(dataclasses.replace(written, number=2, settled=True), second, second - 0.5, "glitch")]
    found = prove._larger([written, removal], outcomes)
    assert found[0] is outcomes[0 if chosen == 0 else 2]
    assert found[1] is outcomes[1]

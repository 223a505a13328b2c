import json
from pathlib import Path

import pytest

from degrade_correlator import __main__ as tool
from degrade_correlator import characterise
from degrade_correlator.characterise import CharacteriseError

CASES = Path(__file__).parent / "cases" / "liberty_writer"


def _parts(tmp_path, cell="sg13g2_dlhq_1", split=2, change=None):
    """The fixture's checks file of a cell at typ cut into two files, the first holding split tables."""
    whole = json.loads((CASES / "typ" / f"{cell}.checks.json").read_text())
    paths = []
    for number, tables in enumerate((whole["setup_hold"][:split], whole["setup_hold"][split:])):
        part = dict(whole, setup_hold=tables, searches=100 + number, transients=500 + number, rounds=5 + number,
                    settle_window={t["pin"] + t["kind"] + t["table"]: {"delays": 3} for t in tables})
        if change and number == 1:
            change(part, whole)
        path = tmp_path / f"part{number}" / f"{cell}.checks.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps(part))
        paths.append(path)
    return whole, paths


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_joined_file_holds_every_table_in_the_plans_order_and_the_summed_counts(tmp_path, order):
    whole, paths = _parts(tmp_path)
    joined = characterise.join_checks([paths[i] for i in order], tmp_path / "typ" / "sg13g2_dlhq_1.checks.json")
    assert joined["setup_hold"] == whole["setup_hold"]
    assert (joined["searches"], joined["transients"], joined["rounds"], joined["sessions"]) == (201, 1001, 6, 2)
    assert len(joined["settle_window"]) == 4
    assert json.loads((tmp_path / "typ" / "sg13g2_dlhq_1.checks.json").read_text()) == joined


@pytest.mark.parametrize("change, message", [
    (lambda part, whole: part.update(nominal_delay_ps=part["nominal_delay_ps"] + 1), "nominal_delay_ps"),
    (lambda part, whole: part.update(setup_hold=part["setup_hold"] + [whole["setup_hold"][0]]),
     "table D_setup_rise comes twice"),
])
def test_files_that_disagree_or_repeat_a_table_are_refused(tmp_path, change, message):
    _, paths = _parts(tmp_path, change=change)
    out = tmp_path / "joined.checks.json"
    with pytest.raises(CharacteriseError, match=message):
        characterise.join_checks(paths, out)
    assert not out.exists()


def test_files_of_two_cells_are_refused(tmp_path):
    _, latch = _parts(tmp_path / "latch", split=2)
    _, gate = _parts(tmp_path / "gate", cell="sg13g2_slgcp_1", split=2)
    with pytest.raises(CharacteriseError, match="cell 'sg13g2_slgcp_1' differs"):
        characterise.join_checks([latch[0], gate[1]], tmp_path / "joined.checks.json")


def test_one_file_a_missing_one_or_a_garbled_one_is_refused(tmp_path, capsys):
    _, paths = _parts(tmp_path)
    with pytest.raises(CharacteriseError, match="two files or more, not 1"):
        characterise.join_checks(paths[:1], tmp_path / "joined.checks.json")
    with pytest.raises(CharacteriseError, match="no setup and hold results of a known corner"):
        characterise.join_checks([paths[0], tmp_path / "absent.checks.json"], tmp_path / "joined.checks.json")
    paths[1].write_text(paths[1].read_text()[:-20])
    with pytest.raises(SystemExit) as stop:
        tool.main(["join-checks", str(paths[0]), str(paths[1]), "--out", str(tmp_path / "joined.checks.json")])
    assert stop.value.code != 0
    assert len(capsys.readouterr().err.splitlines()) == 1
    assert not (tmp_path / "joined.checks.json").exists()

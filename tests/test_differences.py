import json
import shutil
from pathlib import Path

import pytest

from degrade_correlator import differences
from degrade_correlator.differences import DifferencesError

RESULTS = Path(__file__).parent.parent / "results"
CELL = "sg13g2_dllrq_1"


@pytest.fixture
def folders(tmp_path):
    for name in ("old", "new"):
        (tmp_path / name / "typ").mkdir(parents=True)
        shutil.copy(RESULTS / "typ" / f"{CELL}.json", tmp_path / name / "typ" / f"{CELL}.json")
    return tmp_path / "old", tmp_path / "new"


def _edit(folder, change):
    path = folder / "typ" / f"{CELL}.json"
    results = json.loads(path.read_text())
    change(results)
    path.write_text(json.dumps(results))


def _rows(folders):
    rows = differences.compare(*folders, [CELL], ["typ"])
    return {row["kind"]: row for row in rows}


def _move_width(delta, index=2):
    def change(results):
        results["pulse_width"][0]["widths_ps"][index] += delta
    return change


def _move_skew(delta, i=2, j=3):
    def change(results):
        results["recovery_removal"][0]["values_ps"][i][j] += delta
    return change


def test_same_results_differ_nowhere(folders):
    rows = _rows(folders)
    results = json.loads((folders[0] / "typ" / f"{CELL}.json").read_text())
    widths = sum(len(table["slews_ps"]) for table in results["pulse_width"])
    skews = sum(len(row) for table in results["recovery_removal"] for row in table["values_ps"])
    assert (rows["width"]["compared"], rows["skew"]["compared"]) == (widths, skews)
    assert rows["width"]["beyond"] == rows["skew"]["beyond"] == 0
    assert rows["width"]["largest_ps"] == rows["skew"]["largest_ps"] == 0


@pytest.mark.parametrize("delta, beyond", [(0.24, 0), (0.26, 1), (-0.26, 1)])
def test_width_just_either_side_of_a_quarter_ps(folders, delta, beyond):
    _edit(folders[1], _move_width(delta))
    row = _rows(folders)["width"]
    assert row["beyond"] == beyond
    assert row["largest_ps"] == pytest.approx(delta)


def test_first_slew_allows_a_quarter_percent_of_two_nominal_delays(folders):
    """197.387 ps nominal at typ: 0.25 % of 394.774 ps is 0.987 ps."""
    def nominal(results):
        results["nominal_delay_ps"] = 197.387
    _edit(folders[0], nominal)
    _edit(folders[1], _move_width(0.98, index=0))
    row = _rows(folders)["width"]
    assert (row["beyond"], row["allowed_ps"]) == (0, pytest.approx(0.987, abs=1e-3))
    _edit(folders[1], _move_width(0.01, index=0))
    assert _rows(folders)["width"]["beyond"] == 1


@pytest.mark.parametrize("delta, beyond", [(0.49, 0), (0.51, 1), (-0.51, 1)])
def test_skew_just_either_side_of_half_a_ps(folders, delta, beyond):
    _edit(folders[1], _move_skew(delta))
    assert _rows(folders)["skew"]["beyond"] == beyond


@pytest.mark.parametrize("first, second", [(-0.4, 0.3), (0.3, -0.4)])
def test_largest_difference_is_the_greatest_in_either_order(folders, first, second):
    _edit(folders[1], _move_skew(first, 1, 1))
    _edit(folders[1], _move_skew(second, 4, 4))
    assert _rows(folders)["skew"]["largest_ps"] == pytest.approx(-0.4)


def test_points_only_one_side_holds_are_counted_not_compared(folders):
    def drop_last_slew(results):
        table = results["pulse_width"][0]
        table["slews_ps"].pop()
        table["widths_ps"].pop()
    compared = _rows(folders)["width"]["compared"]
    _edit(folders[1], drop_last_slew)
    row = _rows(folders)["width"]
    assert (row["compared"], row["only_old"], row["only_new"]) == (compared - 1, 1, 0)


def test_missing_results_fail(folders):
    (folders[1] / "typ" / f"{CELL}.json").unlink()
    with pytest.raises(DifferencesError, match="no results"):
        _rows(folders)


def test_garbled_results_fail(folders):
    (folders[1] / "typ" / f"{CELL}.json").write_text("{\"cell\": ")
    with pytest.raises(DifferencesError, match="not JSON"):
        _rows(folders)


def test_width_that_is_not_a_number_fails(folders):
    def garble(results):
        results["pulse_width"][0]["widths_ps"][1] = "84.1"
    _edit(folders[1], garble)
    with pytest.raises(DifferencesError, match="is not a number"):
        _rows(folders)


def test_short_grid_fails(folders):
    def shorten(results):
        results["recovery_removal"][0]["values_ps"][0].pop()
    _edit(folders[1], shorten)
    with pytest.raises(DifferencesError, match="do not fill the grid"):
        _rows(folders)


def test_table_without_its_pin_fails(folders):
    def drop(results):
        del results["recovery_removal"][0]["pin"]
    _edit(folders[1], drop)
    with pytest.raises(DifferencesError, match="a table has no pin"):
        _rows(folders)


def test_skew_table_without_its_slews_fails(folders):
    def drop(results):
        del results["recovery_removal"][0]["related_slews_ps"]
    _edit(folders[1], drop)
    with pytest.raises(DifferencesError, match="do not fill the grid"):
        _rows(folders)

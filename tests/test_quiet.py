import json
import shutil
from pathlib import Path

import pytest

from degrade_correlator import __main__ as tool
from degrade_correlator import cells, quiet
from degrade_correlator.kit import Kit
from degrade_correlator.quiet import QuietError

ROOT = Path(__file__).resolve().parent.parent
CELL = "sg13g2_sdfbbp_1"
TIMES = (2193.0, 3000.0, 4300.0, 6000.0)


def settled(values):
    return dict(zip(TIMES, values))


@pytest.mark.parametrize("last, chosen", [(74.0499, 3000.0), (74.0501, 4300.0)])
def test_spread_either_side_of_the_limit(last, chosen):
    found = {"RESET_B recovery": settled([73.8, 74.0, 74.02, last])}
    assert quiet.choose(found)[0] == chosen


def test_spread_of_exactly_the_limit_does_not_hold():
    found = {"RESET_B recovery": settled([73.8, 74.12, 74.15, 74.17])}
    assert quiet.choose(found)[0] == 4300.0


@pytest.mark.parametrize("sign", [1, -1])
def test_rising_and_falling_values_give_one_choice(sign):
    values = [-0.01, 0.03, 0.045, 0.049]
    found = {"SET_B removal": settled([30.0 + sign * v for v in values])}
    assert quiet.choose(found) == (3000.0, "SET_B removal", pytest.approx(0.019))


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_both_count_in_either_order(order):
    values = [0.0, 0.04, -0.02, 0.01][::order]
    found = {"SET_B recovery": dict(zip(TIMES, [34.0 + v for v in values]))}
    assert quiet.choose(found)[0] == 4300.0


def test_an_arc_not_settled_holds_back_one_that_is():
    found = {"RESET_B removal": settled([-39.38, -39.38, -39.38, -39.38]),
             "RESET_B recovery": settled([73.8, 73.9, 73.98, 74.0])}
    assert quiet.choose(found) == (4300.0, "RESET_B recovery", pytest.approx(0.02))


def test_no_settled_second_longest_is_no_decision():
    found = {"RESET_B removal": settled([-39.38, -39.38, -39.38, -39.38]),
             "RESET_B recovery": settled([73.8, 73.9, 73.9, 74.0])}
    with pytest.raises(QuietError, match="did not decide: from 4300 ps to 6000 ps RESET_B recovery moves by 0.1000"):
        quiet.choose(found)


def test_arcs_at_other_quiet_times_are_refused():
    found = {"RESET_B removal": settled([1.0, 1.0, 1.0, 1.0]), "SET_B removal": {2193.0: 1.0, 3000.0: 1.0}}
    with pytest.raises(QuietError, match="other quiet times"):
        quiet.choose(found)


@pytest.fixture(scope="module")
def corner():
    return Kit().corner("typ")


def test_committed_values_at_the_smallest_slews(corner):
    path = ROOT / "results" / "typ" / f"{CELL}.json"
    found = quiet.committed(path, cells.cell(CELL), corner)
    assert sorted(found) == sorted(arc.name for arc in cells.cell(CELL).skews if arc.kind in quiet.KINDS)
    table = json.loads(path.read_text())["recovery_removal"][0]
    assert found[f"{table['pin']}_{table['kind']}"] == table["values_ps"][0][0]


def test_quiet_time_below_the_timeline_room_is_refused(corner):
    cell = cells.cell(CELL)
    predictions = {arc.name: 0.0 for arc in cell.skews}
    with pytest.raises(QuietError, match="quiet time 300 ps is shorter than the 2193 ps"):
        quiet.searches(cell, corner, [300.0, 3000.0], predictions)


def _refused(tmp_path, capsys, results):
    out = tmp_path / "reports" / "quiet.csv"
    with pytest.raises(SystemExit) as stop:
        tool.main(["quiet", "--cell", CELL, "--results", str(results), "--build", str(tmp_path / "build"),
                   "--out", str(out)])
    assert stop.value.code != 0
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1, lines
    assert not out.parent.exists()
    assert not (tmp_path / "build").exists()
    return lines[0]


def test_missing_results_file_is_one_line_naming_it(tmp_path, capsys):
    line = _refused(tmp_path, capsys, tmp_path / "results")
    assert f"{tmp_path / 'results' / 'typ' / CELL}.json is missing" in line


def test_garbled_results_file_is_one_line_naming_it(tmp_path, capsys):
    folder = tmp_path / "results" / "typ"
    folder.mkdir(parents=True)
    text = (ROOT / "results" / "typ" / f"{CELL}.json").read_text()
    (folder / f"{CELL}.json").write_text(text[:len(text) // 2])
    line = _refused(tmp_path, capsys, tmp_path / "results")
    assert f"{folder / CELL}.json: invalid JSON" in line


def test_results_without_the_smallest_slews_are_refused(tmp_path, capsys):
    folder = tmp_path / "results" / "typ"
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "results" / "typ" / f"{CELL}.json", folder)
    results = json.loads((folder / f"{CELL}.json").read_text())
    table = results["recovery_removal"][1]
    table["constrained_slews_ps"] = table["constrained_slews_ps"][1:]
    for key in ("values_ps", "criteria", "binding_case", "span_ps"):
        table[key] = table[key][1:]
    for case in table["cases"].values():
        for key in case:
            case[key] = case[key][1:]
    (folder / f"{CELL}.json").write_text(json.dumps(results))
    line = _refused(tmp_path, capsys, tmp_path / "results")
    assert f"{folder / CELL}.json" in line and "18.6 ps" in line

import copy
import csv
import functools
import json
import shutil
from pathlib import Path

import pytest

from degrade_correlator import delay, differences, liberty_writer, stimulus
from degrade_correlator.__main__ import main
from degrade_correlator.differences import DifferencesError
from degrade_correlator.kit import Kit

RESULTS = Path(__file__).parent.parent / "results"
CELL = "sg13g2_dllrq_1"
ORDERS = [pytest.param(False, id="old-new"), pytest.param(True, id="new-old")]


@functools.cache
def _kit():
    return Kit()


@pytest.fixture
def folders(tmp_path):
    for name in ("old", "new"):
        (tmp_path / name / "typ").mkdir(parents=True)
        shutil.copy(RESULTS / "typ" / f"{CELL}.json", tmp_path / name / "typ" / f"{CELL}.json")
    return tmp_path / "old", tmp_path / "new"


def _edit(folder, *changes, cell=CELL):
    path = folder / "typ" / f"{cell}.json"
    results = json.loads(path.read_text())
    for change in changes:
        change(results)
    path.write_text(json.dumps(results))


def _rows(folders, swapped=False):
    old, new = reversed(folders) if swapped else folders
    rows = differences.compare(old, new, [CELL], ["typ"], _kit())
    return {row["kind"]: row for row in rows}


def _move_width(delta, index=2, table=0):
    """Moves a width and its binding case, which stays the widest."""
    def change(results):
        arc = results["pulse_width"][table]
        arc["widths_ps"][index] += delta
        arc["cases"][arc["binding_case"][index]]["widths_ps"][index] += delta
    return change


def _move_skew(delta, row=2, column=3):
    """Moves a skew and its binding case at a point on neither the first nor the last line of
    either axis, so that no probe reads it back."""
    def change(results):
        arc = results["recovery_removal"][0]
        arc["values_ps"][row][column] += delta
        case = arc["cases"][arc["binding_case"][row][column]]
        case["values_ps"][row][column] += delta
        if "start" in case:
            # the search that gave the value moves with it
            key = f"{case['start'][row][column]}_ps"
            case[key][row][column] += delta
    return change


def _drop_slew(index, table=0):
    def change(results):
        arc = results["pulse_width"][table]
        for entry in [arc, *arc["cases"].values()]:
            for key in ("slews_ps", "widths_ps", "criteria", "binding_case", "trials"):
                if key in entry:
                    del entry[key][index]
    return change


def _set(key, value):
    def change(results):
        results[key] = value
    return change


def _command(folders, capsys, *extra):
    arguments = ["differences", "--old", str(folders[0]), "--new", str(folders[1]), "--cells", CELL,
                 "--corners", "typ", *map(str, extra)]
    try:
        main(arguments)
        status = 0
    except SystemExit as stop:
        status = stop.code
    out, err = capsys.readouterr()
    return status, out, err


def test_same_results_differ_nowhere(folders):
    rows = _rows(folders)
    results = json.loads((folders[0] / "typ" / f"{CELL}.json").read_text())
    widths = sum(len(table["slews_ps"]) for table in results["pulse_width"])
    skews = sum(len(row) for table in results["recovery_removal"] for row in table["values_ps"])
    assert (rows["width"]["compared"], rows["skew"]["compared"]) == (widths, skews)
    assert rows["width"]["beyond"] == rows["skew"]["beyond"] == 0
    assert rows["width"]["largest_ps"] == rows["skew"]["largest_ps"] == 0


@pytest.mark.parametrize("swapped", ORDERS)
@pytest.mark.parametrize("delta, beyond", [(0.24, 0), (0.26, 1), (-0.26, 1)])
def test_width_just_either_side_of_a_quarter_ps(folders, delta, beyond, swapped):
    _edit(folders[1], _move_width(delta))
    row = _rows(folders, swapped)["width"]
    assert row["beyond"] == beyond
    assert row["largest_ps"] == pytest.approx(-delta if swapped else delta)


@pytest.mark.parametrize("swapped", ORDERS)
def test_first_slew_allows_a_quarter_percent_of_two_nominal_delays(folders, swapped):
    """197.387 ps nominal at typ: 0.25 % of 394.774 ps is 0.987 ps."""
    _edit(folders[1], _move_width(0.98, index=0))
    row = _rows(folders, swapped)["width"]
    assert (row["beyond"], row["allowed_ps"]) == (0, pytest.approx(0.987, abs=1e-3))
    _edit(folders[1], _move_width(0.01, index=0))
    assert _rows(folders, swapped)["width"]["beyond"] == 1


@pytest.mark.parametrize("swapped", ORDERS)
@pytest.mark.parametrize("delta, beyond", [(0.6, 0), (0.99, 1)])
def test_first_slew_takes_the_larger_cold_allowance_of_either_side(folders, delta, beyond, swapped):
    """100 ps nominal allows 0.5 ps and 197.387 ps allows 0.987 ps, whichever side is old."""
    _edit(folders[0], _set("nominal_delay_ps", 100.0))
    _edit(folders[1], _move_width(delta, index=0))
    row = _rows(folders, swapped)["width"]
    assert (row["beyond"], row["allowed_ps"]) == (beyond, pytest.approx(0.987, abs=1e-3))


@pytest.mark.parametrize("swapped", ORDERS)
def test_table_lacking_the_lowest_slew_fails(folders, swapped):
    _edit(folders[1], _drop_slew(0))
    with pytest.raises(DifferencesError, match=r"new/typ/sg13g2_dllrq_1.json: pulse_width\[0\].slews_ps .* "
                                               r"lacks the kit's slew 18.6 ps"):
        _rows(folders, swapped)


@pytest.mark.parametrize("swapped", ORDERS)
@pytest.mark.parametrize("delta, beyond", [(0.49, 0), (0.51, 1), (-0.51, 1)])
def test_skew_just_either_side_of_half_a_ps(folders, delta, beyond, swapped):
    _edit(folders[1], _move_skew(delta))
    assert _rows(folders, swapped)["skew"]["beyond"] == beyond


@pytest.mark.parametrize("first, second", [(-0.4, 0.3), (0.3, -0.4)])
def test_largest_difference_is_the_greatest_in_either_order(folders, first, second):
    _edit(folders[1], _move_skew(first, 1, 1), _move_skew(second, 4, 4))
    assert _rows(folders)["skew"]["largest_ps"] == pytest.approx(-0.4)


@pytest.mark.parametrize("swapped", ORDERS)
def test_points_only_one_side_holds_are_counted_not_compared(folders, swapped):
    compared = _rows(folders)["width"]["compared"]
    _edit(folders[1], _drop_slew(4))
    row = _rows(folders, swapped)["width"]
    assert (row["compared"], row["only_old"], row["only_new"]) == (compared - 1, *((0, 1) if swapped else (1, 0)))


def test_command_exits_zero_when_no_point_is_beyond(folders, capsys):
    _edit(folders[1], _move_skew(0.49))
    status, out, err = _command(folders, capsys)
    assert (status, err) == (0, "")
    assert f"{CELL}     typ    skew" in out


def test_command_fails_on_a_point_beyond_after_printing_and_writing(folders, capsys, tmp_path):
    _edit(folders[1], _move_skew(0.51))
    report = tmp_path / "differences.csv"
    status, out, err = _command(folders, capsys, "--report", report)
    assert status == 1
    assert err.splitlines() == ["python -m degrade_correlator differences: 1 point lies beyond its allowance, "
                                f"1 in the skew tables of {CELL} at typ"]
    assert f"wrote {report}" in out
    rows = {row["kind"]: row for row in csv.DictReader(report.open())}
    assert (rows["width"]["beyond"], rows["skew"]["beyond"]) == ("0", "1")


def test_results_of_another_corner_fail(folders):
    shutil.copy(RESULTS / "slow" / f"{CELL}.json", folders[1] / "typ" / f"{CELL}.json")
    with pytest.raises(DifferencesError, match=r"new/typ/sg13g2_dllrq_1.json: corner 'slow' is not 'typ'"):
        _rows(folders)


def test_results_of_another_cell_fail(folders):
    shutil.copy(RESULTS / "typ" / "sg13g2_dlhq_1.json", folders[1] / "typ" / f"{CELL}.json")
    with pytest.raises(DifferencesError, match=r"new/typ/sg13g2_dllrq_1.json: cell sg13g2_dlhq_1 is not "
                                               r"sg13g2_dllrq_1"):
        _rows(folders)


@pytest.mark.parametrize("side", [0, 1])
def test_cell_without_tables_fails(folders, side):
    _edit(folders[side], _set("pulse_width", []), _set("recovery_removal", []))
    with pytest.raises(DifferencesError, match=f"{folders[side].name}/typ/{CELL}.json: no table to compare"):
        _rows(folders)


def test_renamed_pulse_width_key_fails(folders):
    def rename(results):
        results["pulse_widths"] = results.pop("pulse_width")
    _edit(folders[0], rename)
    _edit(folders[1], rename)
    with pytest.raises(DifferencesError, match="old/typ/sg13g2_dllrq_1.json has no key 'pulse_width'"):
        _rows(folders)


@pytest.mark.parametrize("swapped", ORDERS)
@pytest.mark.parametrize("group, name", [("pulse_width", "GATE_N_low"), ("recovery_removal", "RESET_B_recovery")])
def test_table_one_side_lacks_fails_by_name(folders, swapped, group, name):
    def drop(results):
        del results[group][0]
    _edit(folders[1], drop)
    with pytest.raises(DifferencesError, match=f"new/typ/{CELL}.json: no table {name} of the plan of {CELL}"):
        _rows(folders, swapped)


@pytest.mark.parametrize("swapped", ORDERS)
def test_table_outside_the_plan_on_one_side_fails_by_name(folders, swapped):
    def add(results):
        extra = copy.deepcopy(results["pulse_width"][0])
        extra["pin"] = "D"
        results["pulse_width"].append(extra)
    _edit(folders[1], add)
    with pytest.raises(DifferencesError, match=f"old/typ/{CELL}.json: no table D_low, "
                                               f"which .*new/typ/{CELL}.json holds"):
        _rows(folders, swapped)


def test_table_sharing_no_point_fails_by_name(folders, monkeypatch):
    """The reader makes every table hold the kit's slews, so only results read without it can share none."""
    def shift(results):
        results["pulse_width"][0]["slews_ps"] = [slew + 0.5 for slew in results["pulse_width"][0]["slews_ps"]]
    _edit(folders[1], shift)
    monkeypatch.setattr(liberty_writer, "read_results", lambda path, corner: json.loads(Path(path).read_text()))
    with pytest.raises(DifferencesError, match="table GATE_N_low shares no point"):
        _rows(folders)


@pytest.mark.parametrize("side", [0, 1])
def test_repeated_width_table_fails(folders, side):
    def repeat(results):
        unchanged = copy.deepcopy(results["pulse_width"][0])
        _move_width(5.0)(results)
        results["pulse_width"].append(unchanged)
    _edit(folders[side], repeat)
    with pytest.raises(DifferencesError, match=f"{folders[side].name}/typ/{CELL}.json: table GATE_N_low appears twice"):
        _rows(folders)


def test_repeated_skew_table_fails(folders):
    def repeat(results):
        results["recovery_removal"].append(copy.deepcopy(results["recovery_removal"][0]))
    _edit(folders[1], repeat)
    with pytest.raises(DifferencesError, match=r"recovery_removal\[2\] repeats arc RESET_B_recovery"):
        _rows(folders)


@pytest.mark.parametrize("nominal, message", [
    (1e6, "nominal_delay_ps 1000000.0 ps lies beyond 700 ps"),
    (float("nan"), "nominal_delay_ps nan is not a positive number"),
    ("197.387", "nominal_delay_ps '197.387' is not a positive number"),
])
def test_nominal_delay_that_no_session_writes_fails(folders, nominal, message):
    _edit(folders[1], _set("nominal_delay_ps", nominal))
    with pytest.raises(DifferencesError, match=f"new/typ/{CELL}.json: {message}"):
        _rows(folders)


def test_missing_results_fail(folders):
    (folders[1] / "typ" / f"{CELL}.json").unlink()
    with pytest.raises(DifferencesError, match=f"new/typ/{CELL}.json is missing"):
        _rows(folders)


def test_garbled_results_fail(folders):
    (folders[1] / "typ" / f"{CELL}.json").write_text("{\"cell\": ")
    with pytest.raises(DifferencesError, match=f"new/typ/{CELL}.json: invalid JSON"):
        _rows(folders)


def test_results_that_are_a_list_fail(folders):
    (folders[1] / "typ" / f"{CELL}.json").write_text("[]")
    with pytest.raises(DifferencesError, match=f"new/typ/{CELL}.json is not a JSON object"):
        _rows(folders)


@pytest.mark.parametrize("group", ["pulse_width", "recovery_removal"])
def test_null_table_fails(folders, group):
    def null(results):
        results[group][0] = None
    _edit(folders[1], null)
    with pytest.raises(DifferencesError, match=rf"new/typ/{CELL}.json: {group}\[0\] is not a JSON object"):
        _rows(folders)


def test_width_that_is_not_a_number_fails(folders):
    def garble(results):
        results["pulse_width"][0]["widths_ps"][1] = "84.1"
    _edit(folders[1], garble)
    with pytest.raises(DifferencesError, match=r"pulse_width\[0\].widths_ps is not a non-empty list of numbers"):
        _rows(folders)


def test_negative_width_fails(folders):
    _edit(folders[1], _move_width(-200.0))
    with pytest.raises(DifferencesError, match=r"pulse_width\[0\].widths_ps\[2\] -97.326\d* ps lies below"):
        _rows(folders)


def test_negative_slew_fails(folders):
    def negate(results):
        results["pulse_width"][0]["slews_ps"][0] = -18.6
    _edit(folders[1], negate)
    with pytest.raises(DifferencesError, match=r"pulse_width\[0\].slews_ps\[0\] -18.6 ps is not positive"):
        _rows(folders)


def test_short_grid_fails(folders):
    def shorten(results):
        results["recovery_removal"][0]["values_ps"][0].pop()
    _edit(folders[1], shorten)
    with pytest.raises(DifferencesError, match=r"recovery_removal\[0\].values_ps\[0\] holds 8 entries"):
        _rows(folders)


@pytest.mark.parametrize("key", ["pin", "related_slews_ps"])
def test_skew_table_without_a_key_fails(folders, key):
    def drop(results):
        del results["recovery_removal"][0][key]
    _edit(folders[1], drop)
    with pytest.raises(DifferencesError, match=rf"recovery_removal\[0\] has no key '{key}'"):
        _rows(folders)


def test_table_of_the_plan_that_both_sides_lack_fails(folders):
    def drop(results):
        results["recovery_removal"] = [t for t in results["recovery_removal"] if t["kind"] != "removal"]
    for folder in folders:
        _edit(folder, drop)

    with pytest.raises(DifferencesError, match="no table RESET_B_removal of the plan of sg13g2_dllrq_1"):
        _rows(folders)


# a pulse-width table over slew and load

LOADED_CELL = "sg13g2_slgcp_1"


def _loaded_arc(corner, extra=()):
    """CLK_high of sg13g2_slgcp_1 over the kit's slews and the kit's loads of GCLK (and the extra loads),
    each width two nominal delays of its load above the full-swing width of its slew, plus its row
    number, so that every point differs."""
    slews = list(corner.kit_slews_ps)
    loads = sorted(delay.load_index_ff(corner, LOADED_CELL, "GCLK") + list(extra))
    nominals = [70.0 + 3.0 * load for load in loads]
    widths = [[round(stimulus.floor_ps(slew, corner) + 2 * nominal + row, 4) for nominal in nominals]
              for row, slew in enumerate(slews)]
    shape = lambda value: [[value] * len(loads) for _ in slews]
    return {"pin": "CLK", "level": "high", "when": {"GATE": 1, "SCE": 0}, "output": "GCLK",
            "slews_ps": slews, "loads_ff": loads, "widths_ps": widths, "criteria": shape("pushout"),
            "binding_case": shape("GCLK_pulse"), "nominal_delays_ps": nominals,
            "cases": {"GCLK_pulse": {"widths_ps": copy.deepcopy(widths), "criteria": shape("pushout"),
                                     "trials": shape(3)}},
            "checks": [{"kind": "knee", "slew_ps": slews[1], "load_ff": loads[0], "direct_ps": widths[1][0],
                        "interpolated_ps": widths[1][0], "error_ps": 0.0, "tolerance_ps": 1.0, "added": False}],
            "unsettled": {"slew": [], "load": []}}


def _with_loaded_arc(extra=()):
    def change(results):
        number = next(n for n, arc in enumerate(results["pulse_width"]) if arc["level"] == "high")
        results["pulse_width"][number] = _loaded_arc(_kit().corner("typ"), extra)
    return change


@pytest.fixture
def loaded_folders(tmp_path):
    for name in ("old", "new"):
        (tmp_path / name / "typ").mkdir(parents=True)
        shutil.copy(RESULTS / "typ" / f"{LOADED_CELL}.json", tmp_path / name / "typ" / f"{LOADED_CELL}.json")
        _edit(tmp_path / name, _with_loaded_arc(), cell=LOADED_CELL)
    return tmp_path / "old", tmp_path / "new"


def _loaded_rows(folders, swapped=False):
    old, new = reversed(folders) if swapped else folders
    return {row["kind"]: row for row in differences.compare(old, new, [LOADED_CELL], ["typ"], _kit())}


def _move_loaded(delta, row, column):
    """Moves a width of CLK_high and its case's, which stays the widest."""
    def change(results):
        arc = next(arc for arc in results["pulse_width"] if arc["level"] == "high")
        arc["widths_ps"][row][column] += delta
        arc["cases"]["GCLK_pulse"]["widths_ps"][row][column] += delta
    return change


def test_same_loaded_results_differ_nowhere(loaded_folders):
    row = _loaded_rows(loaded_folders)["width"]
    corner = _kit().corner("typ")
    low = next(arc for arc in json.loads((loaded_folders[0] / "typ" / f"{LOADED_CELL}.json").read_text())[
        "pulse_width"] if arc["level"] == "low")
    points = len(corner.kit_slews_ps) * len(delay.load_index_ff(corner, LOADED_CELL, "GCLK"))
    assert (row["compared"], row["beyond"], row["largest_ps"]) == (points + len(low["slews_ps"]), 0, 0)


@pytest.mark.parametrize("swapped", ORDERS)
@pytest.mark.parametrize("delta, beyond", [(0.24, 0), (0.26, 1), (-0.26, 1)])
def test_loaded_width_just_either_side_of_a_quarter_ps(loaded_folders, delta, beyond, swapped):
    """1263 ps and 64.8 fF, inside the table on both axes."""
    _edit(loaded_folders[1], _move_loaded(delta, 2, 3), cell=LOADED_CELL)
    row = _loaded_rows(loaded_folders, swapped)["width"]
    assert (row["beyond"], row["at"]) == (beyond, "CLK_high 1263 ps/64.8 fF")
    assert row["largest_ps"] == pytest.approx(-delta if swapped else delta)


@pytest.mark.parametrize("swapped", ORDERS)
@pytest.mark.parametrize("column, delta, beyond", [(0, 0.72, 0), (0, 0.74, 1), (6, 9.69, 0), (6, 9.71, 1)])
def test_first_slew_of_a_loaded_table_allows_a_quarter_percent_of_four_nominal_delays_at_its_load(
        loaded_folders, column, delta, beyond, swapped):
    """73 ps nominal at 1 fF allows 0.73 ps, and 970 ps at 300 fF allows 9.7 ps."""
    _edit(loaded_folders[1], _move_loaded(delta, 0, column), cell=LOADED_CELL)
    row = _loaded_rows(loaded_folders, swapped)["width"]
    assert (row["beyond"], row["allowed_ps"]) == (beyond, pytest.approx(0.01 * (70.0 + 3.0 * [1.0, 300.0][column > 0])))


@pytest.mark.parametrize("swapped", ORDERS)
def test_first_slew_of_a_loaded_table_takes_the_larger_allowance_of_either_side(loaded_folders, swapped):
    """The old side's 727.5 ps at 300 fF allows 7.275 ps, the new side's 970 ps allows 9.7 ps."""
    def shorten(results):
        arc = next(arc for arc in results["pulse_width"] if arc["level"] == "high")
        arc["nominal_delays_ps"] = [0.75 * nominal for nominal in arc["nominal_delays_ps"]]
    _edit(loaded_folders[0], shorten, cell=LOADED_CELL)
    _edit(loaded_folders[1], _move_loaded(9.69, 0, 6), cell=LOADED_CELL)
    row = _loaded_rows(loaded_folders, swapped)["width"]
    assert (row["beyond"], row["allowed_ps"]) == (0, pytest.approx(9.7))


@pytest.mark.parametrize("swapped", ORDERS)
def test_loads_only_one_side_holds_are_counted_not_compared(loaded_folders, swapped):
    compared = _loaded_rows(loaded_folders)["width"]["compared"]
    _edit(loaded_folders[1], _with_loaded_arc(extra=(150.0,)), cell=LOADED_CELL)
    row = _loaded_rows(loaded_folders, swapped)["width"]
    slews = len(_kit().corner("typ").kit_slews_ps)
    assert (row["compared"], row["beyond"]) == (compared, 0)
    assert (row["only_old"], row["only_new"]) == ((slews, 0) if swapped else (0, slews))

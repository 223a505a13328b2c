import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from degrade_correlator import library_check, prove, search
from degrade_correlator.library_check import LibraryCheckError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "library_check"
PROGRAM = "python -m degrade_correlator"
BOUND = (5.0, 2.0)


def run(tmp_path, *arguments):
    env = dict(os.environ, PDK_ROOT="/opt/pdk", PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "degrade_correlator", *map(str, arguments)],
                          cwd=tmp_path, env=env, capture_output=True, text=True)


def refusal(result, command):
    lines = result.stderr.splitlines()
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith(f"{PROGRAM} {command}: "), lines[0]
    return lines[0]


def _close(values, expected):
    return len(values) == len(expected) and all(abs(a - b) < 1e-9 for a, b in zip(values, expected))


# reader

def test_table_reads_in_picoseconds_with_its_corner():
    table = library_check.read_table(CASES / "plain.lib", "sg13g2_dfrbp_2", "CLK_high")
    assert table.corner == "slow"
    assert _close(table.slews_ps, [18.6, 200.0, 2507.4])
    assert _close(table.widths_ps, [210.0, 300.0, 4179.0])
    low = library_check.read_table(CASES / "plain.lib", "sg13g2_dfrbp_2", "CLK_low")
    assert _close(low.slews_ps, [18.6, 100.0, 2507.4])
    assert _close(low.widths_ps, [250.0, 250.0, 4179.0])


def test_swapped_tables_read_back_swapped():
    high = library_check.read_table(CASES / "swapped.lib", "sg13g2_dfrbp_2", "CLK_high")
    low = library_check.read_table(CASES / "swapped.lib", "sg13g2_dfrbp_2", "CLK_low")
    assert _close(high.widths_ps, [250.0, 250.0, 4179.0])
    assert _close(low.widths_ps, [210.0, 300.0, 4179.0])


def test_time_unit_of_the_library_is_used():
    table = library_check.read_table(CASES / "picoseconds.lib", "sg13g2_dfrbp_2", "CLK_high")
    assert table.corner == "typ"
    assert _close(table.slews_ps, [18.6, 200.0, 2507.4])
    assert _close(table.widths_ps, [210.0, 300.0, 4179.0])


def test_arc_without_when_reads():
    table = library_check.read_table(CASES / "plain.lib", "sg13g2_dfrbp_2", "RESET_B_low")
    assert _close(table.widths_ps, [120.0, 4179.0])


@pytest.mark.parametrize("name, cell, arc, what", [
    ("missing.lib", "sg13g2_dfrbp_2", "CLK_high", "is missing"),
    ("garbled.lib", "sg13g2_dfrbp_2", "CLK_high", "cannot parse the library"),
    ("kit_named.lib", "sg13g2_dfrbp_2", "CLK_high", "is not sg13g2_dc_CORNER"),
    ("plain.lib", "sg13g2_dlhq_1", "GATE_high", "has no cell sg13g2_dlhq_1"),
    ("plain.lib", "sg13g2_inv_1", "A_high", "no characterisation plan for sg13g2_inv_1"),
    ("plain.lib", "sg13g2_dfrbp_2", "CLK_middle", "has no pulse-width arc CLK_middle"),
    ("no_table.lib", "sg13g2_dfrbp_2", "CLK_high", "has no min_pulse_width timing group when RESET_B"),
    ("no_table.lib", "sg13g2_dfrbp_2", "RESET_B_low", "has no fall_constraint"),
])
def test_reader_refuses(name, cell, arc, what):
    with pytest.raises(LibraryCheckError, match=what):
        library_check.read_table(CASES / name, cell, arc)


@pytest.mark.parametrize("slew", [18.59, 2507.5])
def test_slew_just_outside_the_table_is_refused(slew):
    table = library_check.read_table(CASES / "plain.lib", "sg13g2_dfrbp_2", "CLK_high")
    with pytest.raises(LibraryCheckError, match="lies outside the CLK_high table"):
        table.width(slew)


# high and low

@pytest.mark.parametrize("high, low, beyond", [
    (100.0, 94.9, True), (100.0, 95.1, False), (94.9, 100.0, True), (95.1, 100.0, False),
    (30.0, 27.9, True), (30.0, 28.1, False), (27.9, 30.0, True), (28.1, 30.0, False),
])
def test_difference_is_beyond_past_the_allowance_on_the_larger(high, low, beyond):
    assert library_check.difference(high, low, BOUND)["beyond"] is beyond


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_largest_is_the_greatest_share_in_either_order(order):
    rows = {1: {"difference_pct": -7.0}, 2: {"difference_pct": 6.0}}
    assert library_check.largest([rows[i] for i in order])["difference_pct"] == -7.0


def test_committed_results_give_both_levels_at_every_corner():
    paths = {corner: ROOT / "results" / corner / "sg13g2_dfrbp_2.json" for corner in ("typ", "slow", "fast")}
    rows = library_check.levels(paths, "sg13g2_dfrbp_2")
    assert {row["corner"] for row in rows} == {"typ", "slow", "fast"}
    for row in rows:
        assert row["high_ps"] > 0 and row["low_ps"] > 0


def test_levels_refuse_a_cell_without_both_levels():
    with pytest.raises(LibraryCheckError, match="no pin with both"):
        library_check.levels({"typ": ROOT / "results" / "typ" / "sg13g2_dlhq_1.json"}, "sg13g2_dlhq_1")


def test_levels_refuse_garbled_results(tmp_path):
    path = tmp_path / "sg13g2_dfrbp_2.json"
    entry = json.loads((ROOT / "results" / "typ" / "sg13g2_dfrbp_2.json").read_text())
    entry["pulse_width"][1]["widths_ps"].pop()
    path.write_text(json.dumps(entry))
    with pytest.raises(LibraryCheckError, match="table lengths differ"):
        library_check.levels({"typ": path}, "sg13g2_dfrbp_2")


def test_levels_refuse_results_of_another_corner():
    with pytest.raises(LibraryCheckError, match="corner 'slow' is not 'typ', the corner being written"):
        library_check.levels({"typ": ROOT / "results" / "slow" / "sg13g2_dfrbp_2.json"}, "sg13g2_dfrbp_2")


def test_levels_report_names_its_command(tmp_path):
    shutil.copytree(ROOT / "results", tmp_path / "results")
    result = run(tmp_path, "levels", "--cell", "sg13g2_dfrbp_2", "--report", "levels.csv")
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "levels.csv").read_text().splitlines()
    assert lines[0] == f"# made by: {PROGRAM} levels --cell sg13g2_dfrbp_2 --report levels.csv"
    assert lines[1] == ",".join(library_check.LEVELS_COLUMNS)


def test_levels_with_missing_results_write_nothing(tmp_path):
    result = run(tmp_path, "levels", "--cell", "sg13g2_dfrbp_2", "--report", "levels.csv")
    assert "sg13g2_dfrbp_2.json is missing" in refusal(result, "levels")
    assert list(tmp_path.iterdir()) == []


# command line

@pytest.mark.parametrize("arguments, what", [
    (["--lib", "missing.lib", "--cell", "sg13g2_dlhq_1", "--arc", "GATE_high", "--slews", "30"], "is missing"),
    (["--lib", CASES / "plain.lib", "--cell", "sg13g2_dfrbp_2", "--arc", "CLK_high", "--slews", "3000"],
     "lies outside the CLK_high table"),
    (["--lib", CASES / "plain.lib", "--cell", "sg13g2_dfrbp_2", "--arc", "CLK_high", "--slews", "0"],
     "is not a positive slew"),
    (["--lib", CASES / "plain.lib", "--cell", "sg13g2_dfrbp_2", "--arc", "CLK_high", "--slews", "30", "30"],
     "repeat a slew"),
])
def test_check_refuses_in_one_line(tmp_path, arguments, what):
    result = run(tmp_path, "check-lib", *arguments)
    assert what in refusal(result, "check-lib")
    assert not (tmp_path / "build").exists()


POINT_PS = 45.788
POINT_TEXT = "0.084157"


def test_committed_library_holds_and_an_edited_value_misses(tmp_path):
    """One direct search per case at a grid point of sg13g2_dlhq_1 GATE_high at typ."""
    committed = ROOT / "liberty" / "sg13g2_dc_typ.lib"
    arguments = ["--cell", "sg13g2_dlhq_1", "--arc", "GATE_high", "--slews", POINT_PS, "--build", tmp_path / "build"]
    result = run(tmp_path, "check-lib", "--lib", committed, *arguments)
    assert result.returncode == 0, result.stderr
    assert "holds its bound at 1 slew" in result.stdout
    assert result.stdout.splitlines()[0].endswith(", pass")

    edited = tmp_path / "sg13g2_dc_typ.lib"
    text = committed.read_text()
    table = text.index("values", text.index("min_pulse_width", text.index("cell (sg13g2_dlhq_1)")))
    row = text.index(POINT_TEXT, table)
    assert row < text.index(";", table)
    raised = f"{float(POINT_TEXT) * 1.2:.6f}"
    edited.write_text(text[:row] + raised + text[row + len(POINT_TEXT):])
    result = run(tmp_path, "check-lib", "--lib", edited, *arguments)
    assert result.returncode == 1
    assert "MISS" in result.stdout
    assert "misses its bound" in refusal(result, "check-lib")


# the table as OpenSTA reads it (E7) and levels through the results reader (E8)

def thousandth(text, cell):
    """The library text with the first min_pulse_width values of a cell divided by 1000."""
    table = text.index("values", text.index("min_pulse_width", text.index(f"cell ({cell})")))
    start, end = text.index('"', table) + 1, text.index('"', text.index('"', table) + 1)
    values = ", ".join(f"{float(v) / 1000:.9f}" for v in text[start:end].split(","))
    return text[:start] + values + text[end:]


def test_width_is_the_tables_own_line_with_no_floor(tmp_path):
    path = tmp_path / "sg13g2_dc_slow.lib"
    path.write_text(thousandth((CASES / "plain.lib").read_text(), "sg13g2_dfrbp_2"))
    table = library_check.read_table(path, "sg13g2_dfrbp_2", "CLK_high")
    assert table.width(900.0) == pytest.approx(0.3 + (4.179 - 0.3) * (900.0 - 200.0) / (2507.4 - 200.0), abs=1e-9)


def test_table_a_thousand_times_too_small_misses_at_900_ps(tmp_path):
    """One direct search per case of sg13g2_dlhq_1 GATE_high at typ and 900 ps, where the table
    reads 1.5 ps and the cell needs its full-swing width of 1500 ps."""
    edited = tmp_path / "sg13g2_dc_typ.lib"
    edited.write_text(thousandth((ROOT / "liberty" / "sg13g2_dc_typ.lib").read_text(), "sg13g2_dlhq_1"))
    result = run(tmp_path, "check-lib", "--lib", edited, "--cell", "sg13g2_dlhq_1", "--arc", "GATE_high",
                 "--slews", "900", "--build", tmp_path / "build")
    assert result.returncode == 1
    first = result.stdout.splitlines()[0]
    assert first.startswith("sg13g2_dlhq_1 typ GATE_high slew 900 ps: library 1.5000 ps, direct 1500.0")
    assert first.endswith("MISS")
    assert "misses its bound at 900 ps" in refusal(result, "check-lib")


def results_copy(tmp_path, corner, change):
    path = tmp_path / corner / "sg13g2_dfrbp_2.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    entry = json.loads((ROOT / "results" / corner / "sg13g2_dfrbp_2.json").read_text())
    change(entry)
    path.write_text(json.dumps(entry))
    return path


def wide_low(entry):
    arc = next(a for a in entry["pulse_width"] if (a["pin"], a["level"]) == ("CLK", "low"))
    arc["widths_ps"][0] = 900.0
    for case in arc["cases"].values():
        case["widths_ps"][0] = 900.0


@pytest.mark.parametrize("corner, change, what", [
    ("typ", wide_low, "lies above"),
    ("slow", lambda entry: entry.__setitem__("corner", "typ"), "section 'mos_ss' is not 'mos_tt'"),
])
def test_levels_refuse_results_that_write_lib_refuses(tmp_path, corner, change, what):
    path = results_copy(tmp_path, corner, change)
    with pytest.raises(LibraryCheckError, match=what):
        library_check.levels({"typ": path}, "sg13g2_dfrbp_2")


# a table over slew and load

LOADED = CASES / "loaded.lib"
GATE = "sg13g2_slgcp_1"


def test_loaded_table_reads_its_loads_in_femtofarads_and_a_row_per_slew():
    table = library_check.read_table(LOADED, GATE, "CLK_high")
    assert table.corner == "typ"
    assert _close(table.slews_ps, [18.6, 200.0, 2507.4])
    assert _close(table.loads_ff, [1.0, 23.4, 300.0])
    assert [_close(row, expected) for row, expected in zip(table.widths_ps, [[67.0, 201.0, 1970.0],
                                                                             [300.0, 450.0, 2200.0],
                                                                             [4180.0, 4300.0, 6100.0]])] == [True] * 3
    low = library_check.read_table(LOADED, GATE, "CLK_low")
    assert low.loads_ff is None and _close(low.widths_ps, [90.0, 300.0, 4200.0])


def test_loads_of_a_library_in_femtofarads_read_the_same(tmp_path):
    text = LOADED.read_text().replace("capacitive_load_unit (1, pf)", "capacitive_load_unit (1, ff)")
    text = text.replace('index_2 ("0.001, 0.0234, 0.3")', 'index_2 ("1, 23.4, 300")')
    path = tmp_path / "sg13g2_dc_typ.lib"
    path.write_text(text)
    assert _close(library_check.read_table(path, GATE, "CLK_high").loads_ff, [1.0, 23.4, 300.0])


@pytest.mark.parametrize("slew, load, width", [
    (776.85, 161.7, 2293.75),
    (109.3, 6.6, 219.0),
    (109.3, 161.7, 1205.25),
    (776.85, 6.6, 1305.625),
    (200.0, 23.4, 450.0),
])
def test_loaded_width_is_bilinear_off_the_grid_in_both_axes(slew, load, width):
    """Off the grid at a quarter or a half of an interval, the first two in the last and the first
    intervals of both axes."""
    assert library_check.read_table(LOADED, GATE, "CLK_high").width(slew, load) == pytest.approx(width, abs=1e-6)


@pytest.mark.parametrize("slew, load, what", [
    (776.85, 0.999, "load 0.999 fF lies outside the CLK_high table of sg13g2_slgcp_1, 1 to 300 fF"),
    (776.85, 300.001, "load 300.001 fF lies outside the CLK_high table"),
    (2507.5, 161.7, "slew 2507.5 ps lies outside the CLK_high table"),
    (776.85, None, "the CLK_high table of sg13g2_slgcp_1 is over slew and the load on GCLK, so each slew needs a load"),
])
def test_loaded_width_outside_the_table_or_without_a_load_is_refused(slew, load, what):
    table = library_check.read_table(LOADED, GATE, "CLK_high")
    with pytest.raises(LibraryCheckError, match=what):
        table.width(slew, load)


def test_plain_width_refuses_a_load():
    table = library_check.read_table(LOADED, GATE, "CLK_low")
    with pytest.raises(LibraryCheckError, match="the CLK_low table of sg13g2_slgcp_1 has no load axis, so it takes "
                                                "no load of 23.4 fF"):
        table.width(100.0, 23.4)


LOADED_GROUP = 'related_output_pin : "GCLK";\n'
PLAIN_TABLE = 'index_1 ("0.0186, 0.2, 2.5074");\n          values ("0.09, 0.3, 4.2");'


@pytest.mark.parametrize("arc, old, new, what", [
    ("CLK_high", LOADED_GROUP, "", "names no related_output_pin, but CLK_high depends on the load on GCLK"),
    ("CLK_high", LOADED_GROUP, 'related_output_pin : "GATE";\n', "names related_output_pin GATE, not GCLK"),
    ("CLK_low", 'timing_type : min_pulse_width;\n        when : "!SCE"',
     'timing_type : min_pulse_width;\n        related_output_pin : "GCLK";\n        when : "!SCE"',
     "names related_output_pin GCLK, but CLK_low has no load axis"),
    ("CLK_low", PLAIN_TABLE, PLAIN_TABLE + '\n          index_2 ("0.001, 0.3");',
     "index_2 on CLK_low, which has no load axis"),
    ("CLK_high", "variable_2 : related_out_total_output_net_capacitance",
     "variable_2 : related_pin_transition", "has variable_2 related_pin_transition, not "
                                            "related_out_total_output_net_capacitance"),
    ("CLK_high", "rise_constraint (pulse_width_load_template)", "rise_constraint (pulse_width_other_template)",
     "has no lu_table_template pulse_width_other_template"),
    ("CLK_high", 'index_2 ("0.001, 0.0234, 0.3")', 'index_2 ("0.001, 0.3, 0.0234")', "index_2 is not ascending"),
    ("CLK_high", 'index_2 ("0.001, 0.0234, 0.3");', "", "rise_constraint: no index_2, which holds the loads on GCLK"),
    ("CLK_high", ', "4.18, 4.3, 6.1"', "", r"values of shape \(2, 3\) for 3 slews and 3 loads"),
    ("CLK_high", '"4.18, 4.3, 6.1"', '"4.18, 4.3, 6.1, 7.0"', "rise_constraint: cannot read values"),
    ("CLK_high", "capacitive_load_unit (1, pf);", "capacitive_load_unit (1, nf);", "cannot read capacitive_load_unit"),
])
def test_loaded_reader_refuses(tmp_path, arc, old, new, what):
    text = LOADED.read_text()
    assert old in text
    path = tmp_path / "sg13g2_dc_typ.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(LibraryCheckError, match=what):
        library_check.read_table(path, GATE, arc)


def _fake_searches(monkeypatch):
    """Direct searches that end 1 % above their prediction; the searches asked are kept."""
    asked = []

    def run(cell, corner, kit, searches, build_dir, name):
        asked.extend(searches)
        return [search.Outcome(s, 1.01 * s.prediction_ps, 0.0, "pushout") for s in searches]

    monkeypatch.setattr(prove, "direct_searches", run)
    return asked


def test_check_of_a_loaded_arc_searches_each_slew_at_its_load(monkeypatch, tmp_path):
    asked = _fake_searches(monkeypatch)
    rows = library_check.check(LOADED, GATE, "CLK_high", [776.85, 776.85], tmp_path, loads_ff=[161.7, 6.6])
    assert [(s.slew_ps, s.load_ff, s.case.name) for s in asked] == [(776.85, 161.7, "GCLK_pulse"),
                                                                   (776.85, 6.6, "GCLK_pulse")]
    assert [s.prediction_ps for s in asked] == [pytest.approx(2293.75), pytest.approx(1305.625)]
    assert [(row["slew_ps"], row["load_ff"], row["table_ps"]) for row in rows] == [
        (776.85, 161.7, 2293.75), (776.85, 6.6, 1305.625)]
    assert all(row["passed"] and row["error_pct"] == pytest.approx(-0.99, abs=1e-3) for row in rows)


@pytest.mark.parametrize("arc, slews, loads, what", [
    ("CLK_high", [776.85], None, "0 loads for 1 slews; CLK_high of sg13g2_slgcp_1 is over slew and the load on GCLK"),
    ("CLK_high", [776.85], [161.7, 6.6], "2 loads for 1 slews"),
    ("CLK_high", [776.85, 109.3], [161.7], "1 loads for 2 slews"),
    ("CLK_high", [776.85, 776.85], [161.7, 161.7],
     r"slews \[776.85, 776.85\] and loads \[161.7, 161.7\] repeat a point"),
    ("CLK_low", [100.0], [23.4], r"loads \[23.4\] given for CLK_low of sg13g2_slgcp_1, which has no load axis"),
    ("CLK_high", [776.85], [300.001], "load 300.001 fF lies outside the CLK_high table"),
])
def test_check_refuses_loads_that_do_not_fit_the_table(monkeypatch, tmp_path, arc, slews, loads, what):
    asked = _fake_searches(monkeypatch)
    with pytest.raises(LibraryCheckError, match=what):
        library_check.check(LOADED, GATE, arc, slews, tmp_path / "build", loads_ff=loads)
    assert asked == []


@pytest.mark.parametrize("arguments, what", [
    (["--arc", "CLK_high", "--slews", "776.85"], "0 loads for 1 slews"),
    (["--arc", "CLK_high", "--slews", "776.85", "--loads", "161.7", "6.6"], "2 loads for 1 slews"),
    (["--arc", "CLK_low", "--slews", "100", "--loads", "23.4"], "which has no load axis"),
    (["--arc", "CLK_high", "--slews", "776.85", "--loads", "0"], "'0' is not a positive load in fF"),
    (["--arc", "CLK_high", "--slews", "776.85", "--loads", "300.001"], "load 300.001 fF lies outside"),
])
def test_check_lib_refuses_loads_in_one_line(tmp_path, arguments, what):
    result = run(tmp_path, "check-lib", "--lib", LOADED, "--cell", GATE, *arguments)
    assert what in refusal(result, "check-lib")
    assert not (tmp_path / "build").exists()


def test_levels_refuse_a_cell_with_a_loaded_arc_before_reading_its_results(tmp_path):
    with pytest.raises(LibraryCheckError, match="^sg13g2_slgcp_1 CLK_high is over slew and the load on GCLK, and "
                                                "levels compares tables over slew only$"):
        library_check.levels({"typ": tmp_path / "absent.json"}, GATE)
    result = run(tmp_path, "levels", "--cell", GATE, "--report", "levels.csv")
    assert "CLK_high is over slew and the load on GCLK" in refusal(result, "levels")
    assert list(tmp_path.iterdir()) == []

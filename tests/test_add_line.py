import dataclasses
import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

from degrade_correlator import cells
from degrade_correlator.characterise import SkewTable
from degrade_correlator.kit import Kit
from degrade_correlator.search import Outcome

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("add_line", ROOT / "results" / "add_line.py")
add_line = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(add_line)

CELL = "sg13g2_dfrbp_2"
LINE = 889.68


@pytest.fixture(scope="module")
def kit():
    return Kit()


def _plane(x, y):
    return 120.0 + 0.2 * x - 0.05 * y


def _bend(x, y):
    """8 ps above the plane at the middle of 516.36 to 1263 ps of constrained slew, nothing on the grid."""
    return _plane(x, y) + (8.0 if x == LINE else 0.0)


def _outcome(value, criterion="pushout"):
    return Outcome(None, value, value - 0.5, criterion, [None] * 7, 600.0)


def _results(tmp_path, kit, arc_name="RESET_B_recovery", probe=None):
    """A results file holding one recovery table on the kit's slews, searched after the writes on the
    plane and from the settled state 1 ps above it at the smallest slews."""
    cell = cells.cell(CELL)
    arc = cell.skew(arc_name)
    table = SkewTable(arc, kit.corner("typ"))
    for x in table.xs:
        for y in table.ys:
            table.points[(x, y)] = {case.name: _outcome(_plane(x, y)) for case in arc.cases}
            settled = _plane(x, y) + (1.0 if (x, y) == (table.xs[0], table.ys[0]) else -1.0)
            table.held[(x, y)] = {case.name: _outcome(settled, "glitch") for case in arc.cases}
    table.settled = {"x": {(a, b) for a, b in zip(table.xs, table.xs[1:])},
                     "y": {(a, b) for a, b in zip(table.ys, table.ys[1:])}}
    if probe is not None:
        table.checks.append({"axis": "x", "constrained_ps": LINE, "related_ps": table.ys[0], "direct_ps": probe,
                             "interpolated_ps": _plane(LINE, table.ys[0]), "error_ps": 0.0})
    results = {"note": "made here", "searches": 100, "transients": 700, "recovery_removal": [table.result()]}
    path = tmp_path / "typ" / f"{CELL}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(results))
    return path


def _searched(monkeypatch, settled_offset):
    ran = []

    def direct_searches(cell, corner, kit, searches, build_dir, name):
        ran.extend(searches)
        return [_outcome(_bend(s.slew_ps, s.related_slew_ps) + (settled_offset if s.settled else 0.0),
                         "glitch" if s.settled else "pushout") for s in searches]
    monkeypatch.setattr(add_line.prove, "direct_searches", direct_searches)
    return ran


@pytest.mark.parametrize("settled_offset", [1.5, -1.5])
def test_line_takes_the_larger_of_both_searches_in_either_order(tmp_path, kit, monkeypatch, settled_offset):
    path = _results(tmp_path, kit)
    before = json.loads(path.read_text())["recovery_removal"][0]
    ran = _searched(monkeypatch, settled_offset)

    add_line.main([CELL, "typ", "RESET_B_recovery", str(tmp_path), "--constrained", str(LINE),
                   "--build", str(tmp_path / "build")], kit=kit)

    after = json.loads(path.read_text())
    entry = after["recovery_removal"][0]
    row = entry["constrained_slews_ps"].index(LINE)
    assert entry["constrained_slews_ps"] == sorted(before["constrained_slews_ps"] + [LINE])
    assert entry["related_slews_ps"] == before["related_slews_ps"]
    assert len(ran) == 2 * len(entry["related_slews_ps"])
    expected = [round(_bend(LINE, y) + max(settled_offset, 0.0), 4) for y in entry["related_slews_ps"]]
    assert entry["values_ps"][row] == expected
    assert entry["start"][row] == ["settled" if settled_offset > 0 else "written"] * len(expected)
    kept = [r for n, r in enumerate(entry["values_ps"]) if n != row]
    assert kept == before["values_ps"]
    assert after["searches"] == 100 + len(ran)
    assert "--constrained 889.68" in after["note"]


def test_probe_on_the_added_line_stays_its_point_after_the_writes(tmp_path, kit, monkeypatch):
    path = _results(tmp_path, kit, probe=_bend(LINE, 18.6) + 0.7)
    _searched(monkeypatch, -3.0)

    add_line.main([CELL, "typ", "RESET_B_recovery", str(tmp_path), "--constrained", str(LINE),
                   "--build", str(tmp_path / "build")], kit=kit)

    entry = json.loads(path.read_text())["recovery_removal"][0]
    row = entry["constrained_slews_ps"].index(LINE)
    [case] = entry["cases"].values()
    assert case["written_ps"][row][0] == round(_bend(LINE, 18.6) + 0.7, 4)
    assert case["written_ps"][row][1] == round(_bend(LINE, entry["related_slews_ps"][1]), 4)


@pytest.mark.parametrize("line", [516.36, 18.6, 2507.4, 2600.0, 10.0])
def test_line_on_the_index_or_outside_it_fails(tmp_path, kit, monkeypatch, line):
    _results(tmp_path, kit)
    _searched(monkeypatch, 0.0)
    with pytest.raises(add_line.LineError, match="not inside an interval"):
        add_line.main([CELL, "typ", "RESET_B_recovery", str(tmp_path), "--constrained", str(line)], kit=kit)


def test_removal_table_fails(tmp_path, kit):
    path = _results(tmp_path, kit)
    results = json.loads(path.read_text())
    results["recovery_removal"][0]["kind"] = "removal"
    results["recovery_removal"][0]["pin"] = "RESET_B"
    path.write_text(json.dumps(results))
    with pytest.raises(add_line.LineError, match="no settled search"):
        add_line.main([CELL, "typ", "RESET_B_removal", str(tmp_path), "--constrained", str(LINE)], kit=kit)


def test_missing_or_garbled_results_fail(tmp_path, kit):
    with pytest.raises(add_line.LineError, match="is missing"):
        add_line.main([CELL, "typ", "RESET_B_recovery", str(tmp_path), "--constrained", str(LINE)], kit=kit)
    path = tmp_path / "typ" / f"{CELL}.json"
    path.parent.mkdir(parents=True)
    path.write_text('{"recovery_removal": [')
    with pytest.raises(add_line.LineError, match="not JSON"):
        add_line.main([CELL, "typ", "RESET_B_recovery", str(tmp_path), "--constrained", str(LINE)], kit=kit)


def test_probe_of_a_table_of_two_cases_fails(tmp_path, kit, monkeypatch):
    arc = cells.cell(CELL).skew("RESET_B_recovery")
    table = SkewTable(dataclasses.replace(arc, cases=arc.cases + (dataclasses.replace(arc.cases[0], name="two"),)),
                      kit.corner("typ"))
    table.xs, table.ys = [18.6, 1263.0], [18.6, 1263.0]
    table.checks = [{"axis": "x", "constrained_ps": 640.8, "related_ps": 18.6, "direct_ps": 1.0}]
    _searched(monkeypatch, 0.0)
    points, starts = [(640.8, 18.6)], {(640.8, 18.6): 0.0}
    searches = add_line.searches_for(cells.cell(CELL), kit.corner("typ"), table, points, starts)
    outcomes = add_line.prove.direct_searches(None, None, None, searches, None, None)
    with pytest.raises(add_line.LineError, match="holds one value for 2 cases"):
        add_line.take(table, points, searches, outcomes)


@pytest.mark.parametrize("key", ["written_ps", "settled_ps", "settled_trials"])
def test_table_without_both_searches_fails(tmp_path, kit, key):
    path = _results(tmp_path, kit)
    results = json.loads(path.read_text())
    [case] = results["recovery_removal"][0]["cases"].values()
    del case[key]
    path.write_text(json.dumps(results))
    with pytest.raises(add_line.LineError, match=f"has no {key} of 4 by 4"):
        add_line.main([CELL, "typ", "RESET_B_recovery", str(tmp_path), "--constrained", str(LINE)], kit=kit)
    assert json.loads(path.read_text()) == results


def test_row_of_another_length_fails(tmp_path, kit):
    path = _results(tmp_path, kit)
    results = json.loads(path.read_text())
    [case] = results["recovery_removal"][0]["cases"].values()
    case["settled_ps"][2] = case["settled_ps"][2][:3]
    path.write_text(json.dumps(results))
    with pytest.raises(add_line.LineError, match="has no settled_ps of 4 by 4"):
        add_line.main([CELL, "typ", "RESET_B_recovery", str(tmp_path), "--constrained", str(LINE)], kit=kit)


@pytest.mark.parametrize("arguments, says", [
    (["sg13g2_nothing_1", "typ", "RESET_B_recovery"], "no characterisation plan for sg13g2_nothing_1"),
    ([CELL, "typ", "RESET_B_nothing"], "has no recovery or removal arc RESET_B_nothing"),
    ([CELL, "nocorner", "RESET_B_recovery"], "unknown corner 'nocorner'"),
])
def test_unknown_names_fail_in_one_line(tmp_path, arguments, says):
    _results(tmp_path, Kit())
    before = (tmp_path / "typ" / f"{CELL}.json").read_text()
    run = subprocess.run([sys.executable, str(ROOT / "results" / "add_line.py"), *arguments, str(tmp_path),
                          "--constrained", str(LINE)], capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stderr.strip().splitlines() == [run.stderr.strip()] and says in run.stderr
    assert (tmp_path / "typ" / f"{CELL}.json").read_text() == before


def test_no_line_fails(tmp_path, kit):
    _results(tmp_path, kit)
    with pytest.raises(add_line.LineError, match="no line to add"):
        add_line.main([CELL, "typ", "RESET_B_recovery", str(tmp_path)], kit=kit)


def test_results_without_tables_fail(tmp_path, kit):
    path = _results(tmp_path, kit)
    path.write_text(json.dumps({"recovery_removal": [{"kind": "recovery"}]}))
    with pytest.raises(add_line.LineError, match="not a list of tables with a pin and a kind"):
        add_line.main([CELL, "typ", "RESET_B_recovery", str(tmp_path), "--constrained", str(LINE)], kit=kit)

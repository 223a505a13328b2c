import csv
import functools
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

import degrade_correlator.__main__
import degrade_correlator.session
from degrade_correlator import cells, delay, limits, pending, prove, search, stimulus
from degrade_correlator.kit import Kit
from degrade_correlator.liberty_writer import LibertyWriterError
from degrade_correlator.prove import ProofError
from degrade_correlator.tables import TableError

INDEX = [18.6, 45.8, 51.5, 516.36, 1263.0, 2507.4]
COMMITTED = Path(__file__).parent.parent / "reports" / "proof.csv"
COMMAND = "python -m degrade_correlator prove"


def test_draw_starts_in_the_last_interval_and_stays_off_the_grid():
    points = prove.sample(INDEX, 2, 1, "sg13g2_dlhq_1", "typ", "GATE_high")
    assert any(1263.0 < p < 2507.4 for p in points)
    assert not set(points) & set(INDEX)


def test_draw_covers_every_interval_when_asked_for_as_many_points():
    points = prove.sample(INDEX, 0, 1, "a", "b", "c")
    assert sorted(sum(1 for p in points if lo < p < hi) for lo, hi in zip(INDEX, INDEX[1:])) == [1] * 5


def test_draw_is_fixed_by_its_seed_and_names():
    first = prove.sample(INDEX, 3, 1, "sg13g2_dlhq_1", "typ", "GATE_high")
    assert first == prove.sample(INDEX, 3, 1, "sg13g2_dlhq_1", "typ", "GATE_high")
    assert first != prove.sample(INDEX, 3, 1, "sg13g2_dlhq_1", "slow", "GATE_high")


@pytest.mark.parametrize("count, index", [(-1, INDEX), (2, [18.6])])
def test_draw_that_cannot_be_made_is_an_error(count, index):
    with pytest.raises(ProofError):
        prove.sample(index, count, 1, "a")


def _row(arc, error, allowed=2.0, slew=30.0, corner="typ"):
    return {"cell": "sg13g2_dfrbp_2", "corner": corner, "arc": arc, "slew_ps": slew, "table_ps": 100 + error,
            "direct_ps": 100.0, "error_ps": error, "error_pct": error, "allowed_ps": allowed,
            "criterion": "pushout", "binding_case": "Q_rise", "passed": abs(error) <= allowed}


@pytest.mark.parametrize("errors", [(1.5, -2.5), (-2.5, 1.5)])
def test_worst_row_is_the_largest_error_over_its_allowance_in_either_order(errors):
    rows = [_row("CLK_high", errors[0], slew=30.0), _row("CLK_high", errors[1], slew=40.0)]
    worst = prove.worst(rows)[("sg13g2_dfrbp_2", "typ", "CLK_high")]
    assert worst["error_ps"] == -2.5
    assert prove.missed_arcs(rows) == {("typ", "sg13g2_dfrbp_2", "CLK_high"): worst}


def test_report_reads_back(tmp_path):
    rows = [_row("CLK_high", 1.0, allowed=5.0), _row("CLK_low", -6.0, allowed=5.0)]
    prove.write_report(rows, tmp_path / "proof.csv", "python -m degrade_correlator prove")
    back = prove.read_report(tmp_path / "proof.csv")
    assert [r["passed"] for r in back] == [True, False]
    assert list(prove.missed_arcs(back)) == [("typ", "sg13g2_dfrbp_2", "CLK_low")]


def test_missing_report_is_an_error(tmp_path):
    with pytest.raises(ProofError, match="missing"):
        prove.read_report(tmp_path / "proof.csv")


@pytest.mark.parametrize("damage", ["first_line", "column", "number", "short"])
def test_garbled_report_is_an_error(tmp_path, damage):
    prove.write_report([_row("CLK_high", 1.0, allowed=5.0)], tmp_path / "proof.csv", COMMAND)
    lines = (tmp_path / "proof.csv").read_text().splitlines()
    if damage == "first_line":
        lines = lines[1:]
    elif damage == "column":
        lines[1] = lines[1].replace("direct_ps", "direct")
    elif damage == "number":
        lines[2] = lines[2].replace("101.0", "1O1.0")
    else:
        lines[2] = lines[2].rsplit(",", 2)[0]
    (tmp_path / "proof.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(ProofError):
        prove.read_report(tmp_path / "proof.csv")


def test_draw_takes_the_preferred_intervals_after_the_last():
    points = prove.sample(INDEX, 3, 1, "sg13g2_dlhq_1", "typ", "GATE_high", preferred={0, 1})
    assert sorted(next(i for i, (lo, hi) in enumerate(zip(INDEX, INDEX[1:])) if lo < p < hi) for p in points) \
        == [0, 1, 4]


def test_draw_on_a_probed_slew_is_an_error():
    points = prove.sample(INDEX, 2, 1, "a", "b")
    with pytest.raises(ProofError, match="used"):
        prove.sample(INDEX, 2, 1, "a", "b", avoid=[points[0]])


@pytest.mark.parametrize("table, passed", [(104.99, True), (105.01, False), (95.01, True), (94.99, False),
                                           (31.99, True), (32.01, False)])
def test_bound_is_five_percent_or_two_ps_whichever_is_larger(table, passed):
    direct = 100.0 if table > 50 else 30.0
    assert prove.compare(table, direct, (5.0, 2.0))[2] is passed


def _proved(error, direct=100.0, **changes):
    """A row as a proof run writes it, then with the given columns changed."""
    allowed = limits.allowed_ps(direct, limits.arc_bound())
    row = {"cell": "sg13g2_dfrbp_2", "corner": "typ", "arc": "CLK_high", "slew_ps": 30.0,
           "table_ps": round(direct + error, 4), "direct_ps": direct, "error_ps": error,
           "error_pct": round(100 * error / direct, 3), "allowed_ps": allowed,
           "criterion": "pushout", "binding_case": "Q_rise", "passed": abs(error) <= allowed}
    row.update(changes)
    return row


def _report(tmp_path, *rows):
    path = tmp_path / "proof.csv"
    prove.write_report([_proved(1.0, corner="fast")] + list(rows), path, COMMAND)
    return path


def _refused(path, what, line=4):
    with pytest.raises(ProofError) as error:
        prove.read_report(path)
    message = str(error.value)
    assert message.startswith(f"{path}:{line}: "), message
    assert what in message, message


@pytest.mark.parametrize("row", [
    _proved(500.0, direct=80.0, passed=True),
    _proved(-500.0, direct=80.0, passed=True),
    _proved(1.0, passed=False),
    _proved(5.0002, passed=True),
    _proved(-5.0002, passed=True),
    _proved(4.9998, passed=False),
])
def test_verdict_that_disagrees_with_the_error_fails(tmp_path, row):
    _refused(_report(tmp_path, row), "passed is")


@pytest.mark.parametrize("row, passed", [
    (_proved(5.0001, passed=True), True),
    (_proved(4.9999, passed=False), False),
    (_proved(5.0002), False),
    (_proved(-4.9998), True),
])
def test_verdict_at_the_allowance_stands_within_the_rounding(tmp_path, row, passed):
    assert prove.read_report(_report(tmp_path, row))[1]["passed"] is passed


@pytest.mark.parametrize("allowed", [2.0, 4.0, 5.0002, 4.9998, 50.0])
def test_allowance_other_than_the_specification_fails(tmp_path, allowed):
    _refused(_report(tmp_path, _proved(1.0, allowed_ps=allowed)), "is not the specification's 5.0000 ps")


def test_allowance_within_the_rounding_reads(tmp_path):
    rows = prove.read_report(_report(tmp_path, _proved(1.0, allowed_ps=5.0001), _proved(1.0, direct=30.0, slew_ps=40.0)))
    assert [row["allowed_ps"] for row in rows[1:]] == ["5.0001", "2.0"]


def test_zero_allowance_fails(tmp_path):
    _refused(_report(tmp_path, _proved(0.0, allowed_ps=0.0, passed=True)), "allowed_ps 0.0 is not positive")


@pytest.mark.parametrize("error", [1.0002, 0.9998, -1.0, 101.0])
def test_error_other_than_table_less_direct_fails(tmp_path, error):
    _refused(_report(tmp_path, _proved(1.0, error_ps=error)), "is not table_ps - direct_ps")


@pytest.mark.parametrize("key", ["slew_ps", "table_ps", "direct_ps", "error_ps", "error_pct", "allowed_ps"])
@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_figure_that_is_not_finite_fails(tmp_path, key, value):
    _refused(_report(tmp_path, _proved(1.0, **{key: value})), f"{key} {value} is not a finite number")


@pytest.mark.parametrize("change, what", [
    ({"cell": "sg13g2_inv_1"}, "cell sg13g2_inv_1 has no characterisation plan"),
    ({"corner": "worst"}, "corner worst is not one of typ, slow, fast"),
    ({"arc": "D_high"}, "sg13g2_dfrbp_2 has no pulse-width, recovery, removal or delay arc D_high"),
    ({"cell": "sg13g2_dlhq_1"}, "sg13g2_dlhq_1 has no pulse-width, recovery, removal or delay arc CLK_high"),
])
def test_row_outside_the_plan_fails(tmp_path, change, what):
    _refused(_report(tmp_path, _proved(1.0, **change)), what)


def test_committed_report_reads():
    rows = prove.read_report(COMMITTED)
    assert rows
    assert all(isinstance(row["passed"], bool) for row in rows)


CONSTRAINED = [18.6, 41.2, 516.36, 1263.0, 2507.4]
RELATED = [10.0, 95.0, 180.0, 240.0]
SKEW_INDEXES = {"constrained_slews_ps": CONSTRAINED, "related_slews_ps": RELATED, "checks": []}


def _interval(value, index):
    return next(i for i, (low, high) in enumerate(zip(index, index[1:])) if low < value < high)


@pytest.mark.parametrize("count", [1, 3])
def test_skew_draw_lies_off_the_grid_in_both_axes_with_both_last_intervals_together(count):
    points = prove.skew_points(SKEW_INDEXES, count, 1, "sg13g2_dfrbp_2", "typ", "RESET_B_recovery")
    assert len(points) == count == len(set(points))
    for constrained, related in points:
        assert constrained not in CONSTRAINED and CONSTRAINED[0] < constrained < CONSTRAINED[-1]
        assert related not in RELATED and RELATED[0] < related < RELATED[-1]
    assert any(_interval(x, CONSTRAINED) == 3 and _interval(y, RELATED) == 2 for x, y in points)


def test_skew_draw_of_every_interval_covers_each_axis():
    points = prove.skew_points(SKEW_INDEXES, 0, 1, "sg13g2_dfrbp_2", "typ", "RESET_B_removal")
    assert sorted(_interval(x, CONSTRAINED) for x, _ in points) == [0, 1, 2, 3]
    assert sorted({_interval(y, RELATED) for _, y in points}) == [0, 1, 2]


def test_skew_draw_is_fixed_by_its_seed_and_names():
    first = prove.skew_points(SKEW_INDEXES, 3, 1, "sg13g2_dfrbp_2", "typ", "RESET_B_recovery")
    assert first == prove.skew_points(SKEW_INDEXES, 3, 1, "sg13g2_dfrbp_2", "typ", "RESET_B_recovery")
    assert first != prove.skew_points(SKEW_INDEXES, 3, 1, "sg13g2_dfrbp_2", "typ", "RESET_B_removal")
    assert first != prove.skew_points(SKEW_INDEXES, 3, 2, "sg13g2_dfrbp_2", "typ", "RESET_B_recovery")


@pytest.mark.parametrize("axis, key, position", [("x", "constrained_ps", 0), ("y", "related_ps", 1)])
def test_skew_draw_on_a_probed_slew_is_an_error(axis, key, position):
    point = prove.skew_points(SKEW_INDEXES, 1, 1, "a", "b", "c")[0]
    probed = dict(SKEW_INDEXES, checks=[{"axis": axis, key: point[position]}])
    with pytest.raises(ProofError, match="used"):
        prove.skew_points(probed, 1, 1, "a", "b", "c")


# every corner differs, and so does every point of one axis from every point of the other
TABLE = {
    "constrained_slews_ps": [10.0, 20.0, 40.0],
    "related_slews_ps": [100.0, 200.0, 400.0],
    "values_ps": [[1.0, 2.0, 4.0], [8.0, 16.0, 32.0], [64.0, 128.0, 256.0]],
    "cases": {"D1_capture": {"values_ps": [[-50.0, -40.0, -20.0], [-30.0, -10.0, 5.0], [0.0, 12.0, 30.0]]}},
}


@pytest.mark.parametrize("constrained, related, value", [
    (35.0, 250.0, 125.0),
    (30.0, 125.0, 45.0),
    (12.5, 350.0, 9.625),
    (15.0, 150.0, 6.75),
])
def test_skew_table_is_bilinear_off_the_grid_in_both_axes(constrained, related, value):
    assert prove.skew_table_ps(TABLE, constrained, related) == pytest.approx(value)


def test_skew_prediction_is_the_case_own_bilinear_value_in_the_last_intervals():
    assert prove.skew_table_ps(TABLE, 35.0, 250.0, "D1_capture") == pytest.approx(10.8125)


@pytest.mark.parametrize("constrained, related", [(45.0, 250.0), (35.0, 450.0), (250.0, 35.0)])
def test_skew_point_outside_the_table_is_an_error(constrained, related):
    with pytest.raises(TableError, match="outside"):
        prove.skew_table_ps(TABLE, constrained, related)


@pytest.mark.parametrize("table, passed", [(-94.99, False), (-95.01, True), (-104.99, True), (-105.01, False),
                                           (5.01, False), (-4.99, True)])
def test_skew_bound_is_five_ps_whatever_the_skew(table, passed):
    direct = 0.0 if abs(table) < 10 else -100.0
    error, allowed, verdict = prove.compare_skew(table, direct)
    assert (error, allowed, verdict) == (pytest.approx(table - direct), limits.SKEW_BOUND_PS, passed)


def test_skew_tables_refuse_a_planned_arc_the_results_lack():
    plan = cells.cell("sg13g2_dfrbp_2")
    results = {"corner": "typ", "recovery_removal": [{"pin": "RESET_B", "kind": "removal"}]}
    with pytest.raises(ProofError, match="no recovery, removal, setup or hold table for RESET_B_recovery"):
        prove.skew_tables(results, plan)
    assert [arc.name for arc, _ in prove.skew_tables(results, plan, skip={"RESET_B_recovery"})] == ["RESET_B_removal"]
    assert prove.skew_tables(results, plan, skip={"RESET_B_recovery", "RESET_B_removal"}) == []


def test_skew_tables_refuse_an_arc_outside_the_plan():
    results = {"corner": "typ", "recovery_removal": [{"pin": "SET_B", "kind": "recovery"}]}
    with pytest.raises(ProofError, match="SET_B_recovery, which the cell's plan lacks"):
        prove.skew_tables(results, cells.cell("sg13g2_dfrbp_2"), skip={"RESET_B_recovery", "RESET_B_removal"})


def _skewed(error, direct=-100.0, **changes):
    """A recovery or removal row as a proof run writes it, then with the given columns changed."""
    row = {"cell": "sg13g2_dfrbp_2", "corner": "typ", "arc": "RESET_B_removal", "slew_ps": 30.0,
           "related_slew_ps": 300.0, "table_ps": round(direct + error, 4), "direct_ps": direct, "error_ps": error,
           "error_pct": None, "allowed_ps": limits.SKEW_BOUND_PS, "criterion": "no_switch",
           "binding_case": "D1_ignore", "passed": abs(error) <= limits.SKEW_BOUND_PS}
    row.update(changes)
    return row


@pytest.mark.parametrize("errors", [(2.0, -4.5), (-4.5, 2.0)])
def test_worst_skew_row_is_the_largest_error_in_either_order(errors):
    rows = [_skewed(errors[0], related_slew_ps=300.0), _skewed(errors[1], related_slew_ps=400.0),
            _proved(4.0, arc="CLK_low")]
    found = prove.worst(rows)
    assert found[("sg13g2_dfrbp_2", "typ", "RESET_B_removal")]["error_ps"] == -4.5
    assert found[("sg13g2_dfrbp_2", "typ", "CLK_low")]["error_ps"] == 4.0
    assert prove.missed_arcs(rows) == {}


@pytest.mark.parametrize("errors", [(-5.5, 3.0), (3.0, -5.5)])
def test_missed_skew_arc_carries_its_worst_error_in_either_order(errors):
    rows = [_skewed(errors[0], related_slew_ps=300.0), _skewed(errors[1], related_slew_ps=400.0),
            _skewed(1.0, arc="RESET_B_recovery")]
    missed = prove.missed_arcs(rows)
    assert list(missed) == [("typ", "sg13g2_dfrbp_2", "RESET_B_removal")]
    assert missed[("typ", "sg13g2_dfrbp_2", "RESET_B_removal")]["error_ps"] == -5.5


def test_skew_rows_read_back_beside_pulse_rows(tmp_path):
    rows = [_skewed(1.0, direct=0.2), _skewed(-6.0, arc="RESET_B_recovery", direct=130.0), _proved(1.0)]
    prove.write_report(rows, tmp_path / "proof.csv", COMMAND)
    back = prove.read_report(tmp_path / "proof.csv")
    assert [(r["arc"], r["related_slew_ps"], r["error_pct"], r["passed"]) for r in back] == [
        ("CLK_high", "", "1.0", True), ("RESET_B_recovery", "300.0", "", False), ("RESET_B_removal", "300.0", "", True)]
    assert list(prove.missed_arcs(back)) == [("typ", "sg13g2_dfrbp_2", "RESET_B_recovery")]


@pytest.mark.parametrize("row", [
    _skewed(5.0002, passed=True),
    _skewed(-5.0002, passed=True),
    _skewed(4.9998, passed=False),
    _skewed(0.5, direct=0.01, passed=False),
])
def test_skew_verdict_that_disagrees_with_the_error_fails(tmp_path, row):
    _refused(_report(tmp_path, row), "passed is")


@pytest.mark.parametrize("row, passed", [
    (_skewed(5.0001, passed=True), True),
    (_skewed(-5.0002), False),
    (_skewed(-4.9998), True),
])
def test_skew_verdict_at_the_allowance_stands_within_the_rounding(tmp_path, row, passed):
    assert prove.read_report(_report(tmp_path, row))[1]["passed"] is passed


@pytest.mark.parametrize("allowed", [5.0002, 4.9998, 2.0, 10.0])
def test_skew_allowance_other_than_five_ps_fails(tmp_path, allowed):
    row = _skewed(1.0, direct=200.0, allowed_ps=allowed)
    _refused(_report(tmp_path, row), "is not the specification's 5.0000 ps for every recovery and removal arc")


@pytest.mark.parametrize("error", [1.0002, 0.9998, -1.0])
def test_skew_error_other_than_table_less_direct_fails(tmp_path, error):
    _refused(_report(tmp_path, _skewed(1.0, error_ps=error)), "is not table_ps - direct_ps")


@pytest.mark.parametrize("row, what", [
    (_skewed(1.0, related_slew_ps=None), "related_slew_ps is missing"),
    (_skewed(1.0, related_slew_ps=-300.0), "related_slew_ps -300.0 is not positive"),
    (_skewed(1.0, slew_ps=0.0), "slew_ps 0.0 is not positive"),
    (_skewed(1.0, error_pct=-1.0), "error_pct -1.0 on RESET_B_removal, whose bound is absolute"),
    (_proved(1.0, related_slew_ps=300.0), "related_slew_ps 300.0 on pulse-width arc CLK_high"),
    (_proved(1.0, error_pct=None), "error_pct is missing on pulse-width arc CLK_high"),
    (_skewed(1.0, cell="sg13g2_dlhq_1"),
     "sg13g2_dlhq_1 has no pulse-width, recovery, removal or delay arc RESET_B_removal"),
])
def test_garbled_skew_row_fails(tmp_path, row, what):
    _refused(_report(tmp_path, row), what)


@pytest.mark.parametrize("value, what", [("3OO", "related_slew_ps '3OO' is not a number"),
                                         ("inf", "related_slew_ps inf is not a finite number"),
                                         ("300.0,", "garbled row")])
def test_related_slew_that_is_no_number_fails(tmp_path, value, what):
    path = _report(tmp_path, _skewed(1.0, related_slew_ps=300.0))
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace(",300.0,", f",{value},")
    path.write_text("\n".join(lines) + "\n")
    _refused(path, what)


def test_report_without_related_slews_reads_its_pulse_rows_and_refuses_a_skew_row(tmp_path):
    prove.write_report([_proved(1.0, corner="fast"), _proved(2.0), _skewed(1.0)], tmp_path / "proof.csv", COMMAND)
    lines = (tmp_path / "proof.csv").read_text().splitlines()
    columns = [lines[1].split(",").index(name) for name in ("table", "related_slew_ps", "load_ff")]
    cut = [",".join(v for i, v in enumerate(line.split(",")) if i not in columns) for line in lines[1:]]
    (tmp_path / "proof.csv").write_text("\n".join(lines[:1] + cut[:3]) + "\n")
    assert [row["error_ps"] for row in prove.read_report(tmp_path / "proof.csv")] == ["1.0", "2.0"]
    (tmp_path / "proof.csv").write_text("\n".join(lines[:1] + cut) + "\n")
    _refused(tmp_path / "proof.csv", "related_slew_ps is missing", line=5)


def test_summary_names_the_related_slew_and_leaves_out_a_skew_percentage():
    assert prove.summary(_skewed(-1.25, slew_ps=30.5, related_slew_ps=300.25)) == (
        "pass sg13g2_dfrbp_2 typ RESET_B_removal: worst -1.25 ps at 30.5 ps and related slew 300.25 ps, "
        "allowed 5.0 ps")
    assert prove.summary(_proved(-3.0, direct=50.0)) == (
        "MISS sg13g2_dfrbp_2 typ CLK_high: worst -3.00 ps (-6.00 %) at 30.0 ps, allowed 2.5 ps")


def test_report_of_the_columns_before_delay_arcs_reads(tmp_path):
    prove.write_report([_proved(1.0), _skewed(-2.0)], tmp_path / "proof.csv", COMMAND)
    lines = (tmp_path / "proof.csv").read_text().splitlines()
    columns = [lines[1].split(",").index(name) for name in ("table", "load_ff")]
    cut = [",".join(v for i, v in enumerate(line.split(",")) if i not in columns) for line in lines[1:]]
    (tmp_path / "proof.csv").write_text("\n".join(lines[:1] + cut) + "\n")
    back = prove.read_report(tmp_path / "proof.csv")
    assert [(r["arc"], r["table"], r["load_ff"], r["passed"]) for r in back] == [
        ("CLK_high", "", "", True), ("RESET_B_removal", "", "", True)]


SLEWS = [18.6, 37.2, 74.4, 148.8, 297.6, 595.2, 1190.4]
LOADS = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0]
DELAY_INDEXES = {"slews_ps": SLEWS, "loads_ff": LOADS}


@pytest.mark.parametrize("count", [1, 3])
def test_delay_draw_lies_off_the_grid_in_both_axes_with_both_last_intervals_together(count):
    points = prove.delay_points(DELAY_INDEXES, count, 1, "sg13g2_inv_2", "typ", "A_Y")
    assert len(points) == count == len(set(points))
    for slew, load in points:
        assert slew not in SLEWS and SLEWS[0] < slew < SLEWS[-1]
        assert load not in LOADS and LOADS[0] < load < LOADS[-1]
    assert (_interval(points[0][0], SLEWS), _interval(points[0][1], LOADS)) == (5, 6)


def test_delay_draw_of_every_interval_covers_each_axis_as_often_as_the_longer_index_has_intervals():
    points = prove.delay_points(DELAY_INDEXES, 0, 1, "sg13g2_inv_2", "typ", "A_Y")
    assert len(points) == len(set(points)) == 7
    assert sorted({_interval(x, SLEWS) for x, _ in points}) == [0, 1, 2, 3, 4, 5]
    assert sorted(_interval(y, LOADS) for _, y in points) == [0, 1, 2, 3, 4, 5, 6]


def test_delay_draw_is_fixed_by_its_seed_and_names():
    first = prove.delay_points(DELAY_INDEXES, 3, 1, "sg13g2_dfrbp_2", "typ", "CLK_Q")
    assert first == prove.delay_points(DELAY_INDEXES, 3, 1, "sg13g2_dfrbp_2", "typ", "CLK_Q")
    assert first != prove.delay_points(DELAY_INDEXES, 3, 1, "sg13g2_dfrbp_2", "typ", "CLK_Q_N")
    assert first != prove.delay_points(DELAY_INDEXES, 3, 2, "sg13g2_dfrbp_2", "typ", "CLK_Q")


def test_delay_draw_avoids_the_middle_of_every_interval_of_both_indexes(monkeypatch):
    avoided = []
    draw = prove.sample

    def recording(index, *arguments, **options):
        avoided.append((list(index), list(options["avoid"])))
        return draw(index, *arguments, **options)

    monkeypatch.setattr(prove, "sample", recording)
    prove.delay_points(DELAY_INDEXES, 1, 1, "a", "b", "c")
    assert avoided == [(SLEWS, [27.9, 55.8, 111.6, 223.2, 446.4, 892.8]),
                       (LOADS, [1.5, 3.0, 6.0, 12.0, 24.0, 48.0, 96.0])]


def test_delay_draw_on_an_index_of_one_point_is_an_error():
    with pytest.raises(ProofError, match="cannot draw"):
        prove.delay_points({"slews_ps": SLEWS, "loads_ff": [5.0]}, 1, 1, "a")


@functools.lru_cache(maxsize=1)
def _kit():
    return Kit()


def _others(*names):
    """The planned delay arcs of sg13g2_dfrbp_2 other than those named."""
    return {arc.name for arc in cells.cell("sg13g2_dfrbp_2").delays} - set(names)


def _delay_results(cell="sg13g2_dfrbp_2", corner="typ", arcs=None, value=50.0):
    """Delay results with flat tables, so that every point of a table reads the same value."""
    plan = cells.cell(cell)
    entries = []
    for arc in plan.delays if arcs is None else [plan.delay(name) for name in arcs]:
        names = [t for direction in arc.directions() for t in prove.DELAY_TABLES[direction]]
        entries.append({"related_pin": arc.related, "pin": arc.output, "slews_ps": SLEWS[:4], "loads_ff": LOADS[:3],
                        "tables": {name: {"values_ps": [[value] * 3] * 4} for name in names}})
    section = _kit().corner(corner)
    return {"cell": cell, "corner": corner, "kit": "ihp-sg13g2", "section": section.section, "vdd": section.vdd,
            "temperature": section.temperature, "delay": entries}


def _fake_direct(monkeypatch, figures, other=(50.0, 50.0)):
    """Direct runs that give each named case its own figures and every other case the figures `other`."""
    asked = []

    def direct(cell, corner, kit, requests, build_dir):
        asked.append([(arc.name, points) for arc, _, points in requests])
        return {arc.name: {point: {case.name: figures.get(case.name, other) for case in arc.cases}
                           for point in points} for arc, _, points in requests}

    monkeypatch.setattr(prove, "direct_delays", direct)
    return asked


@pytest.mark.parametrize("direct, table, passed", [
    (20.0, 21.99, True), (20.0, 22.01, False), (20.0, 18.01, True), (20.0, 17.99, False),
    (300.0, 314.99, True), (300.0, 315.01, False), (300.0, 285.01, True), (300.0, 284.99, False),
])
def test_delay_row_is_bound_by_two_ps_on_a_small_value_and_five_percent_on_a_large_one(monkeypatch, direct, table,
                                                                                        passed):
    assert limits.arc_bound() == (5.0, 2.0)
    _fake_direct(monkeypatch, {"CLK0_D0": (direct, direct)}, other=(10.0, 10.0))
    rows = prove.prove_delays(_delay_results(arcs=["RESET_B_Q"], value=table), 1, 1, "build", kit=_kit(),
                              skip=_others("RESET_B_Q"))
    assert [row["table"] for row in rows] == ["cell_fall", "fall_transition"]
    for row in rows:
        assert (row["table_ps"], row["direct_ps"], row["passed"]) == (pytest.approx(table), direct, passed)
        assert row["allowed_ps"] == max(2.0, direct / 20)
        assert row["error_pct"] == pytest.approx(100 * (table - direct) / direct, abs=1e-3)
        assert row["binding_case"] == "CLK0_D0" and row["criterion"] is None and row["related_slew_ps"] is None


@pytest.mark.parametrize("slower", ["CLK0_D0", "CLK1_D1"])
def test_delay_row_takes_the_slowest_case_of_its_direction_in_either_order(monkeypatch, slower):
    _fake_direct(monkeypatch, {"CLK0_D0": (40.0, 10.0), "CLK1_D1": (40.0, 10.0), slower: (60.0, 12.0)})
    rows = prove.prove_delays(_delay_results(arcs=["RESET_B_Q"], value=60.0), 1, 1, "build", kit=_kit(),
                              bound=(5.0, 2.0), skip=_others("RESET_B_Q"))
    found = {row["table"]: (row["direct_ps"], row["binding_case"]) for row in rows}
    assert found["cell_fall"] == (60.0, slower)


def test_delay_rows_cover_every_point_of_every_table_and_leave_out_skipped_arcs(monkeypatch):
    asked = _fake_direct(monkeypatch, {})
    rows = prove.prove_delays(_delay_results(), 2, 1, "build", kit=_kit(), bound=(5.0, 2.0),
                              skip={"CLK_Q_N", "RESET_B_Q_N"})
    assert [[name for name, _ in run] for run in asked] == [["CLK_Q", "RESET_B_Q"]]
    tables = {}
    for row in rows:
        tables.setdefault(row["arc"], set()).add(row["table"])
        assert row["passed"] and (row["slew_ps"], row["load_ff"]) in dict(asked[0])[row["arc"]]
    assert tables == {"CLK_Q": {"cell_rise", "rise_transition", "cell_fall", "fall_transition"},
                      "RESET_B_Q": {"cell_fall", "fall_transition"}}
    assert len(rows) == 2 * 4 + 2 * 2


@pytest.mark.parametrize("count", [1, 0])
def test_delay_table_value_is_bilinear_in_slew_and_load(monkeypatch, count):
    """A table linear in both axes, which bilinear lookup reads exactly off the grid."""
    _fake_direct(monkeypatch, {})
    results = _delay_results(arcs=["RESET_B_Q"])
    entry = results["delay"][0]
    entry["loads_ff"] = LOADS[:5]
    for table in entry["tables"].values():
        table["values_ps"] = [[2 * slew + 3 * load for load in LOADS[:5]] for slew in SLEWS[:4]]
    rows = prove.prove_delays(results, count, 1, "build", kit=_kit(), skip=_others("RESET_B_Q"))
    assert len(rows) == 2 * (4 if count == 0 else 1)
    for row in rows:
        assert row["table_ps"] == pytest.approx(2 * row["slew_ps"] + 3 * row["load_ff"], abs=1e-4)


def test_delay_arc_that_the_results_lack_is_an_error(monkeypatch):
    _fake_direct(monkeypatch, {})
    with pytest.raises(ProofError, match="delay results hold no table for CLK_Q_N, RESET_B_Q_N"):
        prove.prove_delays(_delay_results(arcs=["CLK_Q", "RESET_B_Q"]), 1, 1, "build", kit=_kit(), bound=(5.0, 2.0))


INV_CONSTRAINTS = {"cell": "sg13g2_inv_2", "corner": "typ", "pulse_width": [], "recovery_removal": []}


def test_cell_with_delay_arcs_only_is_proved_on_its_delay_results(monkeypatch):
    _fake_direct(monkeypatch, {})
    with pytest.raises(ProofError, match="sg13g2_inv_2 typ: no arc to prove"):
        prove.prove_cell(INV_CONSTRAINTS, 1, 1, "build", kit=_kit(), bound=(5.0, 2.0))
    rows = prove.prove_cell(INV_CONSTRAINTS, 1, 1, "build", kit=_kit(), bound=(5.0, 2.0),
                            delays=_delay_results("sg13g2_inv_2"))
    assert sorted(row["table"] for row in rows) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    with pytest.raises(ProofError, match="delay results are of sg13g2_buf_4 typ"):
        prove.prove_cell(INV_CONSTRAINTS, 1, 1, "build", kit=_kit(), delays=_delay_results("sg13g2_buf_4"))


def _delayed(error, direct=100.0, **changes):
    """A delay row as a proof run writes it, then with the given columns changed."""
    allowed = limits.allowed_ps(direct, limits.arc_bound())
    row = {"cell": "sg13g2_dfrbp_2", "corner": "typ", "arc": "CLK_Q", "table": "cell_rise", "slew_ps": 30.0,
           "related_slew_ps": None, "load_ff": 5.5, "table_ps": round(direct + error, 4), "direct_ps": direct,
           "error_ps": error, "error_pct": round(100 * error / direct, 3), "allowed_ps": allowed, "criterion": None,
           "binding_case": "Q_rise", "passed": abs(error) <= allowed}
    row.update(changes)
    return row


def test_delay_rows_read_back_beside_pulse_and_skew_rows(tmp_path):
    rows = [_delayed(1.0, table="fall_transition"), _delayed(-6.0, arc="RESET_B_Q", table="cell_fall"),
            _skewed(1.0), _proved(1.0)]
    prove.write_report(rows, tmp_path / "proof.csv", COMMAND)
    back = prove.read_report(tmp_path / "proof.csv")
    assert [(r["arc"], r["table"], r["load_ff"], r["related_slew_ps"], r["criterion"], r["passed"]) for r in back] == [
        ("CLK_Q", "fall_transition", "5.5", "", "", True), ("CLK_high", "", "", "", "pushout", True),
        ("RESET_B_Q", "cell_fall", "5.5", "", "", False), ("RESET_B_removal", "", "", "300.0", "no_switch", True)]
    assert list(prove.missed_arcs(back)) == [("typ", "sg13g2_dfrbp_2", "RESET_B_Q")]


@pytest.mark.parametrize("row", [
    _delayed(1.0, passed=False),
    _delayed(5.0002, passed=True),
    _delayed(-4.9998, passed=False),
    _delayed(2.0002, direct=20.0, passed=True),
    _delayed(-1.9998, direct=20.0, passed=False),
])
def test_delay_verdict_that_disagrees_with_the_error_fails(tmp_path, row):
    _refused(_report(tmp_path, row), "passed is")


@pytest.mark.parametrize("row, passed", [
    (_delayed(2.0001, direct=20.0, passed=True), True),
    (_delayed(-2.0002, direct=20.0), False),
    (_delayed(4.9998), True),
])
def test_delay_verdict_at_the_allowance_stands_within_the_rounding(tmp_path, row, passed):
    assert prove.read_report(_report(tmp_path, row))[1]["passed"] is passed


@pytest.mark.parametrize("row, what", [
    (_delayed(1.0, allowed_ps=2.0), "allowed_ps 2.0 is not the specification's 5.0000 ps for direct_ps 100.0"),
    (_delayed(1.0, error_ps=1.5), "is not table_ps - direct_ps"),
    (_delayed(1.0, table="cell_rise", arc="RESET_B_Q"), "table 'cell_rise' is not one of RESET_B_Q's cell_fall"),
    (_delayed(1.0, table=None), "table '' is not one of CLK_Q's"),
    (_delayed(1.0, load_ff=None), "load_ff is missing on delay arc CLK_Q"),
    (_delayed(1.0, load_ff=0.0), "load_ff 0.0 is not positive"),
    (_delayed(1.0, criterion="pushout"), "criterion pushout on delay arc CLK_Q"),
    (_delayed(1.0, related_slew_ps=300.0), "related_slew_ps 300.0 on delay arc CLK_Q"),
    (_delayed(1.0, error_pct=None), "error_pct is missing on delay arc CLK_Q"),
    (_delayed(1.0, cell="sg13g2_inv_2"), "sg13g2_inv_2 has no pulse-width, recovery, removal or delay arc CLK_Q"),
    (_proved(1.0, table="cell_rise"), "table cell_rise on CLK_high, which is no delay arc"),
    (_skewed(1.0, load_ff=5.5), "load_ff 5.5 on RESET_B_removal, which has no load axis"),
    (_proved(1.0, criterion=None), "criterion is missing on CLK_high"),
])
def test_garbled_delay_row_fails(tmp_path, row, what):
    _refused(_report(tmp_path, row), what)


@pytest.mark.parametrize("value, what", [("5.S", "load_ff '5.S' is not a number"),
                                         ("nan", "load_ff nan is not a finite number"),
                                         ("5.5,", "garbled row")])
def test_load_that_is_no_number_fails(tmp_path, value, what):
    path = _report(tmp_path, _delayed(1.0, load_ff=5.5))
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace(",5.5,", f",{value},")
    path.write_text("\n".join(lines) + "\n")
    _refused(path, what)


@pytest.mark.parametrize("errors", [(1.5, -6.5), (-6.5, 1.5)])
def test_worst_delay_row_spans_the_tables_of_its_arc_in_either_order(errors):
    rows = [_delayed(errors[0], table="cell_rise"), _delayed(errors[1], table="rise_transition", slew_ps=40.0),
            _delayed(0.5, arc="CLK_Q_N")]
    found = prove.worst(rows)
    assert found[("sg13g2_dfrbp_2", "typ", "CLK_Q")]["error_ps"] == -6.5
    assert found[("sg13g2_dfrbp_2", "typ", "CLK_Q_N")]["error_ps"] == 0.5
    missed = prove.missed_arcs(rows)
    assert list(missed) == [("typ", "sg13g2_dfrbp_2", "CLK_Q")] and missed[("typ", "sg13g2_dfrbp_2", "CLK_Q")][
        "error_ps"] == -6.5


@pytest.mark.parametrize("errors", [(1.9, 2.1), (2.1, 1.9)])
def test_worst_delay_row_is_the_largest_share_of_its_allowance_in_either_order(errors):
    rows = [_delayed(errors[0], direct=20.0, table="cell_rise"), _delayed(errors[1], direct=20.0, table="cell_fall")]
    assert prove.worst(rows)[("sg13g2_dfrbp_2", "typ", "CLK_Q")]["error_ps"] == 2.1
    assert list(prove.missed_arcs(rows)) == [("typ", "sg13g2_dfrbp_2", "CLK_Q")]


def test_summary_names_the_table_and_the_load_of_a_delay_row():
    assert prove.summary(_delayed(-6.0, table="cell_fall", slew_ps=30.5, load_ff=12.25)) == (
        "MISS sg13g2_dfrbp_2 typ CLK_Q: worst -6.00 ps (-6.00 %) in cell_fall at 30.5 ps and 12.25 fF, "
        "allowed 5.0 ps")


def _inv_files(folder, value):
    """Constraint and delay results of sg13g2_inv_2 at typ on the kit's indexes, with flat tables."""
    corner = _kit().corner("typ")
    conditions = {"cell": "sg13g2_inv_2", "corner": "typ", "kit": "ihp-sg13g2", "section": corner.section,
                  "vdd": corner.vdd, "temperature": corner.temperature, "ngspice": "ngspice-45"}
    constraints = dict(conditions, load_ff=1.0, nominal_delay_ps=None, capacitance_ff={"A": {"rise": 4.0, "fall": 4.0}},
                       pulse_width=[], recovery_removal=[])
    slews = delay.slew_index_ps(corner)
    loads = delay.load_index_ff(corner, "sg13g2_inv_2", "Y")
    tables = {}
    for name in delay.TABLES:
        case = "Y_rise" if "rise" in name else "Y_fall"
        tables[name] = {"values_ps": [[value[name]] * len(loads)] * len(slews),
                        "binding_case": [[case] * len(loads)] * len(slews)}
    arc = {"related_pin": "A", "pin": "Y", "timing_type": "combinational", "timing_sense": "negative_unate",
           "when": {}, "slews_ps": slews, "loads_ff": loads, "tables": tables,
           "checks": {name: {"count": 1, "worst": {"slew_ps": 57.6, "load_ff": loads[0], "direct_ps": value[name],
                                                   "interpolated_ps": value[name], "error_ps": 0.0,
                                                   "tolerance_ps": 0.5 * limits.allowed_ps(value[name],
                                                                                           limits.arc_bound())}}
                      for name in delay.TABLES},
           "unsettled": {"slew": [], "load": []}}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sg13g2_inv_2.json").write_text(json.dumps(constraints))
    (folder / "sg13g2_inv_2.delay.json").write_text(json.dumps(dict(conditions, delay=[arc])))
    return folder / "sg13g2_inv_2.json", folder / "sg13g2_inv_2.delay.json"


def test_direct_delays_of_sg13g2_inv_2_against_tables_built_here(tmp_path, monkeypatch):
    """One point of sg13g2_inv_2 at typ simulated on the kit's netlist, first against tables far off
    and then against tables of the direct values themselves."""
    build = tmp_path / "build"
    job = (*_inv_files(tmp_path / "far", dict.fromkeys(delay.TABLES, 5000.0)), None, "typ", set(), 1, 1, build)
    rows = degrade_correlator.__main__._prove_job(job)
    assert sorted(row["table"] for row in rows) == sorted(delay.TABLES)
    assert len({(row["slew_ps"], row["load_ff"]) for row in rows}) == 1
    slew, load = rows[0]["slew_ps"], rows[0]["load_ff"]
    assert 1263.0 < slew < 2507.4 and 360.0 < load < 600.0
    for row in rows:
        assert 0 < row["direct_ps"] < 5000.0 and row["table_ps"] == 5000.0 and not row["passed"]
        assert row["binding_case"] == ("Y_rise" if "rise" in row["table"] else "Y_fall")
    assert list(prove.missed_arcs(rows)) == [("typ", "sg13g2_inv_2", "A_Y")]

    folder = build / "proof" / "typ" / "sg13g2_inv_2" / "delay"
    assert f".include {_kit().netlist}\n" in (folder / "delay.sp").read_text()
    logs = sorted(folder.glob("delay.round*.log"))
    # the runs are sized from the table, so no pilot round comes first
    assert [log.name for log in logs] == ["delay.round1.log"]

    direct = {row["table"]: row["direct_ps"] for row in rows}
    job = (*_inv_files(tmp_path / "near", direct), None, "typ", set(), 1, 1, build)
    again = degrade_correlator.__main__._prove_job(job)
    assert [row["table"] for row in again] == [row["table"] for row in rows]
    for row in again:
        assert row["passed"] and abs(row["error_pct"]) < 0.5


def test_missing_delay_results_fail_before_any_run(tmp_path):
    constraints, delays = _inv_files(tmp_path / "results", dict.fromkeys(delay.TABLES, 50.0))
    delays.unlink()
    with pytest.raises(LibertyWriterError, match=f"delay results file {delays} is missing"):
        degrade_correlator.__main__._prove_job((constraints, delays, None, "typ", set(), 1, 1, tmp_path / "build"))
    assert not (tmp_path / "build").exists()


def _prove_command(tmp_path, *arguments):
    environment = dict(os.environ, PDK_ROOT="/opt/pdk", PYTHONPATH=str(Path(__file__).resolve().parent.parent))
    return subprocess.run([sys.executable, "-m", "degrade_correlator", "prove", "--cells", "sg13g2_inv_2",
                           "--results", "results", "--points", "1", "--report", "proof.csv", "--build", "build",
                           "--jobs", "1", "--pending", pending.PENDING, *arguments],
                          cwd=tmp_path, env=environment, capture_output=True, text=True)


def test_missed_delay_arc_fails_the_command_unless_recorded(tmp_path):
    _inv_files(tmp_path / "results" / "typ", dict.fromkeys(delay.TABLES, 5000.0))
    result = _prove_command(tmp_path)
    assert result.returncode == 1
    assert result.stderr == "python -m degrade_correlator prove: 1 arcs miss the proof's bound, as proof.csv shows\n"
    assert "MISS sg13g2_inv_2 typ A_Y: worst " in result.stdout
    rows = prove.read_report(tmp_path / "proof.csv")
    assert sorted(row["table"] for row in rows) == sorted(delay.TABLES)
    assert list(prove.missed_arcs(rows)) == [("typ", "sg13g2_inv_2", "A_Y")]

    (tmp_path / "proof.csv").unlink()
    result = _prove_command(tmp_path, "--record")
    assert result.returncode == 0, result.stderr
    assert [row["direct_ps"] for row in prove.read_report(tmp_path / "proof.csv")] == [row["direct_ps"] for row in rows]


# each point once, and error_pct from the row (E5)

def test_repeated_row_fails(tmp_path):
    path = _report(tmp_path, _proved(1.0), _proved(1.0))
    _refused(path, "the point of this row stands already on line 4", line=5)


@pytest.mark.parametrize("first, second", [
    (_proved(1.0), _proved(-1.5, direct=101.0)),
    (_delayed(1.0), _delayed(2.0, direct=90.0)),
    (_skewed(1.0), _skewed(-2.0)),
])
def test_two_rows_for_one_point_fail(tmp_path, first, second):
    _refused(_report(tmp_path, first, second), "stands already on line 4", line=5)


@pytest.mark.parametrize("row", [_proved(1.0, slew_ps=30.5), _delayed(1.0, table="cell_fall"),
                                 _delayed(1.0, load_ff=6.5), _skewed(1.0, related_slew_ps=301.0)])
def test_rows_that_differ_in_one_coordinate_read(tmp_path, row):
    first = _delayed(1.0) if "load_ff" in row else _skewed(1.0) if "related_slew_ps" in row else _proved(1.0)
    assert len(prove.read_report(_report(tmp_path, first, row))) == 3


@pytest.mark.parametrize("share, passes", [(-48.5, False), (1.0007, False), (0.9993, False), (1.0004, True),
                                           (0.9996, True)])
def test_error_pct_other_than_error_over_direct_fails(tmp_path, share, passes):
    path = _report(tmp_path, _proved(1.0, error_pct=share))
    if passes:
        assert prove.read_report(path)[1]["error_pct"] == str(share)
    else:
        _refused(path, "is not 100 error_ps / direct_ps, 1.000 %")


def test_error_pct_of_a_small_delay_holds_the_rounding():
    """A 2.5 ps transition with an error of 0.0001 ps prints as 0.004 %, within the rounding of both figures."""
    row = {"error_pct": "0.004", "error_ps": "0.0001", "direct_ps": "2.5"}
    prove._check_share({"error_pct": 0.004, "error_ps": 0.0001, "direct_ps": 2.5}, row, "here", 0.00005 + 1e-9)
    with pytest.raises(ProofError, match="is not 100 error_ps / direct_ps"):
        prove._check_share({"error_pct": 0.01, "error_ps": 0.0001, "direct_ps": 2.5}, row, "here", 0.00005 + 1e-9)


def test_prove_prints_each_job_as_it_ends(tmp_path):
    _inv_files(tmp_path / "results" / "typ", dict.fromkeys(delay.TABLES, 5000.0))
    result = _prove_command(tmp_path, "--record")
    assert result.returncode == 0, result.stderr
    assert "proved sg13g2_inv_2 at typ (delay): 4 rows after " in result.stdout


# pulse-width arcs over slew and load

LOADED_SLEWS = [18.6, 41.2, 516.36, 1263.0, 2507.4]
LOADED_LOADS = [1.0, 23.4, 64.8, 300.0]
LOADED_INDEXES = {"slews_ps": LOADED_SLEWS, "loads_ff": LOADED_LOADS, "checks": []}
LOADED_NAMES = ("sg13g2_slgcp_1", "typ", "CLK_high")


@pytest.mark.parametrize("count", [1, 3])
def test_loaded_draw_lies_off_the_grid_in_both_axes_with_both_last_intervals_together(count):
    points = prove.pulse_points(LOADED_INDEXES, count, 1, *LOADED_NAMES)
    assert len(points) == count == len(set(points))
    for slew, load in points:
        assert slew not in LOADED_SLEWS and LOADED_SLEWS[0] < slew < LOADED_SLEWS[-1]
        assert load not in LOADED_LOADS and LOADED_LOADS[0] < load < LOADED_LOADS[-1]
    assert (_interval(points[0][0], LOADED_SLEWS), _interval(points[0][1], LOADED_LOADS)) == (3, 2)


def test_loaded_draw_of_every_interval_covers_each_axis():
    points = prove.pulse_points(LOADED_INDEXES, 0, 1, *LOADED_NAMES)
    assert len(points) == len(set(points)) == 4
    assert sorted(_interval(x, LOADED_SLEWS) for x, _ in points) == [0, 1, 2, 3]
    assert sorted({_interval(y, LOADED_LOADS) for _, y in points}) == [0, 1, 2]


def test_loaded_draw_is_fixed_by_its_seed_and_names():
    first = prove.pulse_points(LOADED_INDEXES, 3, 1, *LOADED_NAMES)
    assert first == prove.pulse_points(LOADED_INDEXES, 3, 1, *LOADED_NAMES)
    assert first != prove.pulse_points(LOADED_INDEXES, 3, 2, *LOADED_NAMES)
    assert first != prove.pulse_points(LOADED_INDEXES, 3, 1, "sg13g2_slgcp_1", "slow", "CLK_high")


@pytest.mark.parametrize("kind", prove.PROBE_KINDS)
@pytest.mark.parametrize("key, position", [("slew_ps", 0), ("load_ff", 1)])
def test_loaded_draw_on_a_probed_place_is_an_error(kind, key, position):
    point = prove.pulse_points(LOADED_INDEXES, 1, 1, *LOADED_NAMES)[0]
    probed = dict(LOADED_INDEXES, checks=[{"kind": kind, key: point[position]}])
    with pytest.raises(ProofError, match="used"):
        prove.pulse_points(probed, 1, 1, *LOADED_NAMES)


def test_loaded_draw_keeps_off_no_fill_probe():
    point = prove.pulse_points(LOADED_INDEXES, 1, 1, *LOADED_NAMES)[0]
    probed = dict(LOADED_INDEXES, checks=[{"kind": "fill", "slew_ps": point[0], "load_ff": point[1]}])
    assert prove.pulse_points(probed, 1, 1, *LOADED_NAMES) == [point]


# the corners of TABLE over loads of 1, 2 and 4 fF in place of its related slews
LOADED_TABLE = {
    "slews_ps": TABLE["constrained_slews_ps"], "loads_ff": [1.0, 2.0, 4.0], "widths_ps": TABLE["values_ps"],
    "cases": {"GCLK_pulse": {"widths_ps": [[100.0, 200.0, 400.0], [150.0, 300.0, 600.0], [250.0, 500.0, 1000.0]]},
              "narrow": {"widths_ps": TABLE["cases"]["D1_capture"]["values_ps"]}},
}


@pytest.mark.parametrize("slew, load, value", [(35.0, 2.5, 125.0), (30.0, 1.25, 45.0), (12.5, 3.5, 9.625),
                                               (15.0, 1.5, 6.75)])
def test_loaded_table_is_bilinear_off_the_grid_in_both_axes(slew, load, value):
    assert prove.width_table_ps(LOADED_TABLE, slew, load) == pytest.approx(value)


def test_loaded_prediction_is_the_case_own_bilinear_value_in_the_last_intervals():
    """0.25 x 0.75 x 300 + 0.25 x 0.25 x 600 + 0.75 x 0.75 x 500 + 0.75 x 0.25 x 1000, above the
    58.33 ps full-swing width of 35 ps at typ."""
    assert prove.table_prediction(LOADED_TABLE, "GCLK_pulse", 35.0, _kit().corner("typ"), 2.5) == \
        pytest.approx(562.5)


def test_loaded_prediction_never_lies_below_the_full_swing_width():
    corner = _kit().corner("typ")
    assert prove.width_table_ps(LOADED_TABLE, 35.0, 2.5, "narrow") == pytest.approx(10.8125)
    assert prove.table_prediction(LOADED_TABLE, "narrow", 35.0, corner, 2.5) == stimulus.floor_ps(35.0, corner)


@pytest.mark.parametrize("slew, load", [(35.0, 4.01), (35.0, 0.99), (40.01, 2.5)])
def test_loaded_point_outside_the_table_is_an_error(slew, load):
    with pytest.raises(TableError, match="outside"):
        prove.width_table_ps(LOADED_TABLE, slew, load)


def _loaded_results(**changes):
    """Constraint results of sg13g2_slgcp_1 at typ with CLK_high over slew and load, every width different."""
    widths = [[round(70.0 + 100.0 * row + 7.0 * load, 4) for load in LOADED_LOADS]
              for row in range(len(LOADED_SLEWS))]
    arc = {"pin": "CLK", "level": "high", "when": {"GATE": 1, "SCE": 0}, "output": "GCLK",
           "slews_ps": LOADED_SLEWS, "loads_ff": LOADED_LOADS, "widths_ps": widths,
           "criteria": [["pushout"] * len(LOADED_LOADS)] * len(LOADED_SLEWS),
           "binding_case": [["GCLK_pulse"] * len(LOADED_LOADS)] * len(LOADED_SLEWS),
           "nominal_delays_ps": [70.0 + 3.0 * load for load in LOADED_LOADS],
           "cases": {"GCLK_pulse": {"widths_ps": [[w + 1.0 for w in row] for row in widths]}},
           "checks": [], "unsettled": {"slew": [], "load": []}}
    arc.update(changes)
    return {"cell": "sg13g2_slgcp_1", "corner": "typ", "pulse_width": [arc], "recovery_removal": []}


def _fake_searches(monkeypatch, direct):
    """Direct searches that end at direct(search); the searches asked are kept."""
    asked = []

    def run(cell, corner, kit, searches, build_dir, name):
        asked.extend(searches)
        return [search.Outcome(s, direct(s), 0.0, "pushout") for s in searches]

    monkeypatch.setattr(prove, "direct_searches", run)
    return asked


def test_loaded_arc_is_searched_at_each_point_load_against_its_case_prediction(monkeypatch):
    asked = _fake_searches(monkeypatch, lambda s: s.prediction_ps)
    results = _loaded_results()
    corner = _kit().corner("typ")
    rows = prove.prove_cell(results, 3, 1, "build", kit=_kit(), skip={"CLK_low"})
    points = prove.pulse_points(results["pulse_width"][0], 3, 1, *LOADED_NAMES)
    assert [(s.slew_ps, s.load_ff) for s in asked] == points
    arc = results["pulse_width"][0]
    for found in asked:
        assert found.case.name == "GCLK_pulse" and found.arc.output == "GCLK"
        assert found.prediction_ps == pytest.approx(
            prove.table_prediction(arc, "GCLK_pulse", found.slew_ps, corner, found.load_ff))
    assert [(row["slew_ps"], row["load_ff"]) for row in rows] == points
    for row in rows:
        table = prove.width_table_ps(arc, row["slew_ps"], row["load_ff"])
        assert row["table_ps"] == pytest.approx(table, abs=1e-4)
        assert row["related_slew_ps"] is None and row["criterion"] == "pushout"
        assert row["binding_case"] == "GCLK_pulse"
        assert row["allowed_ps"] == pytest.approx(max(2.0, row["direct_ps"] / 20), abs=1e-4)
        assert row["error_pct"] == pytest.approx(100 * row["error_ps"] / row["direct_ps"], abs=1e-3)


@pytest.mark.parametrize("share, passed", [(0.0499, True), (0.0501, False), (-0.0499, True), (-0.0501, False)])
def test_loaded_row_passes_within_five_percent_of_its_direct_width(monkeypatch, share, passed):
    arc = _loaded_results()["pulse_width"][0]
    _fake_searches(monkeypatch, lambda s: prove.width_table_ps(arc, s.slew_ps, s.load_ff) / (1 + share))
    rows = prove.prove_cell(_loaded_results(), 1, 1, "build", kit=_kit(), bound=(5.0, 2.0), skip={"CLK_low"})
    assert [row["passed"] for row in rows] == [passed]
    assert rows[0]["error_pct"] == pytest.approx(100 * share, abs=1e-3)


@pytest.mark.parametrize("drop, what", [
    ("loads_ff", "results hold CLK_high without a load axis on GCLK, which its plan gives it"),
    ("output", "results hold CLK_high without a load axis on GCLK, which its plan gives it"),
])
def test_loaded_arc_without_its_load_axis_is_an_error(monkeypatch, drop, what):
    _fake_searches(monkeypatch, lambda s: s.prediction_ps)
    results = _loaded_results()
    del results["pulse_width"][0][drop]
    with pytest.raises(ProofError, match=f"sg13g2_slgcp_1 typ: {what}"):
        prove.prove_cell(results, 1, 1, "build", kit=_kit(), skip={"CLK_low"})


def test_plain_arc_with_a_load_axis_is_an_error(monkeypatch):
    _fake_searches(monkeypatch, lambda s: s.prediction_ps)
    results = _loaded_results(pin="CLK", level="low", when={"SCE": 0})
    with pytest.raises(ProofError, match="results hold CLK_low over slew and load, but its plan has no load axis"):
        prove.prove_cell(results, 1, 1, "build", kit=_kit(), skip={"CLK_high"})


def _committed_rows():
    lines = COMMITTED.read_text().splitlines()[1:]
    return list(csv.DictReader(lines))


def test_committed_rows_of_arcs_without_a_load_axis_come_out_of_the_same_draw(monkeypatch):
    """The committed report was made with --points 0 and the default seed from the committed results."""
    _fake_searches(monkeypatch, lambda s: s.prediction_ps)
    committed = {}
    for row in _committed_rows():
        if not row["table"]:
            point = (float(row["slew_ps"]), float(row["related_slew_ps"]) if row["related_slew_ps"] else None)
            committed.setdefault((row["cell"], row["corner"], row["arc"]), []).append(point)
    root = COMMITTED.parent.parent / "results"
    compared = 0
    for corner in ("typ", "slow", "fast"):
        for name, plan in cells.CELLS.items():
            path = root / corner / f"{name}.json"
            if not path.is_file():
                continue
            results = json.loads(path.read_text())
            skip = {arc.name for arc in plan.arcs if arc.output}
            if not results["pulse_width"] and not results["recovery_removal"]:
                continue
            found = {}
            for row in prove.prove_cell(results, 0, 1, "build", kit=_kit(), skip=skip):
                found.setdefault((name, corner, row["arc"]), []).append((row["slew_ps"], row["related_slew_ps"]))
            for key, points in found.items():
                assert sorted(points) == sorted(committed[key]), key
                compared += len(points)
    assert compared > 300


def _loaded(error, direct=100.0, **changes):
    """A row of sg13g2_slgcp_1 CLK_high as a proof run writes it, then with the given columns changed."""
    return _proved(error, direct, **{"cell": "sg13g2_slgcp_1", "arc": "CLK_high", "load_ff": 23.4,
                                     "binding_case": "GCLK_pulse", **changes})


def test_loaded_rows_read_back_beside_plain_rows(tmp_path):
    rows = [_loaded(1.0), _loaded(-6.0, load_ff=64.8), _proved(1.0, cell="sg13g2_slgcp_1", arc="CLK_low")]
    prove.write_report(rows, tmp_path / "proof.csv", COMMAND)
    back = prove.read_report(tmp_path / "proof.csv")
    assert [(r["arc"], r["slew_ps"], r["load_ff"], r["related_slew_ps"], r["passed"]) for r in back] == [
        ("CLK_high", "30.0", "23.4", "", True), ("CLK_high", "30.0", "64.8", "", False),
        ("CLK_low", "30.0", "", "", True)]
    assert list(prove.missed_arcs(back)) == [("typ", "sg13g2_slgcp_1", "CLK_high")]


@pytest.mark.parametrize("row, what", [
    (_loaded(1.0, load_ff=None), "load_ff is missing on pulse-width arc CLK_high, whose width depends on the load "
                                 "on GCLK"),
    (_loaded(1.0, load_ff=0.0), "load_ff 0.0 is not positive"),
    (_loaded(1.0, load_ff=-23.4), "load_ff -23.4 is not positive"),
    (_proved(1.0, load_ff=5.5), "load_ff 5.5 on CLK_high, which has no load axis"),
    (_proved(1.0, cell="sg13g2_slgcp_1", arc="CLK_low", load_ff=5.5), "load_ff 5.5 on CLK_low, which has no load axis"),
    (_loaded(1.0, related_slew_ps=300.0), "related_slew_ps 300.0 on pulse-width arc CLK_high"),
    (_loaded(1.0, table="cell_rise"), "table cell_rise on CLK_high, which is no delay arc"),
    (_loaded(1.0, error_pct=None), "error_pct is missing on pulse-width arc CLK_high"),
    (_loaded(1.0, allowed_ps=2.0), "allowed_ps 2.0 is not the specification's 5.0000 ps for direct_ps 100.0"),
    (_loaded(5.0002, passed=True), "passed is True but error_ps 5.0002 lies outside"),
    (_loaded(-4.9998, passed=False), "passed is False but error_ps -4.9998 lies within"),
])
def test_garbled_loaded_row_fails(tmp_path, row, what):
    _refused(_report(tmp_path, row), what)


def test_load_just_above_zero_reads(tmp_path):
    assert prove.read_report(_report(tmp_path, _loaded(1.0, load_ff=0.001)))[1]["load_ff"] == "0.001"


@pytest.mark.parametrize("value, what", [("23.A", "load_ff '23.A' is not a number"),
                                         ("inf", "load_ff inf is not a finite number")])
def test_loaded_row_whose_load_is_no_number_fails(tmp_path, value, what):
    path = _report(tmp_path, _loaded(1.0))
    path.write_text(path.read_text().replace(",23.4,", f",{value},"))
    _refused(path, what)


def test_loaded_point_twice_fails_and_another_load_reads(tmp_path):
    _refused(_report(tmp_path, _loaded(1.0), _loaded(-1.0, direct=102.0)), "stands already on line 4", line=5)
    assert len(prove.read_report(_report(tmp_path, _loaded(1.0), _loaded(1.0, load_ff=23.5)))) == 3


def test_report_without_loads_refuses_a_loaded_row(tmp_path):
    prove.write_report([_proved(1.0), _loaded(1.0)], tmp_path / "proof.csv", COMMAND)
    lines = (tmp_path / "proof.csv").read_text().splitlines()
    columns = [lines[1].split(",").index(name) for name in ("table", "load_ff")]
    cut = [",".join(v for i, v in enumerate(line.split(",")) if i not in columns) for line in lines[1:]]
    (tmp_path / "proof.csv").write_text("\n".join(lines[:1] + cut) + "\n")
    _refused(tmp_path / "proof.csv", "load_ff is missing on pulse-width arc CLK_high", line=4)


def test_summary_names_the_load_of_a_loaded_row():
    assert prove.summary(_loaded(-6.0, slew_ps=30.5, load_ff=64.8)) == (
        "MISS sg13g2_slgcp_1 typ CLK_high: worst -6.00 ps (-6.00 %) at 30.5 ps and 64.8 fF, allowed 5.0 ps")


@pytest.mark.parametrize("errors", [(4.0, -5.5), (-5.5, 4.0)])
def test_worst_loaded_row_spans_its_loads_in_either_order(errors):
    loads = (23.4, 64.8)
    missed = prove.missed_arcs([_loaded(error, load_ff=load) for error, load in zip(errors, loads)])
    assert list(missed) == [("typ", "sg13g2_slgcp_1", "CLK_high")]
    worst = missed[("typ", "sg13g2_slgcp_1", "CLK_high")]
    assert (worst["error_ps"], worst["load_ff"]) == (-5.5, loads[errors.index(-5.5)])

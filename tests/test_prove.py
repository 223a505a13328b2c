from pathlib import Path

import pytest

from degrade_correlator import cells, limits, prove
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
    rows = prove.read_report(_report(tmp_path, _proved(1.0, allowed_ps=5.0001), _proved(1.0, direct=30.0)))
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
    ({"arc": "D_high"}, "sg13g2_dfrbp_2 has no pulse-width, recovery or removal arc D_high"),
    ({"cell": "sg13g2_dlhq_1"}, "sg13g2_dlhq_1 has no pulse-width, recovery or removal arc CLK_high"),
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
    with pytest.raises(ProofError, match="no recovery or removal table for RESET_B_recovery"):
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
    (_skewed(1.0, cell="sg13g2_dlhq_1"), "sg13g2_dlhq_1 has no pulse-width, recovery or removal arc RESET_B_removal"),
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
    column = lines[1].split(",").index("related_slew_ps")
    cut = [",".join(v for i, v in enumerate(line.split(",")) if i != column) for line in lines[1:]]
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

from pathlib import Path

import pytest

from degrade_correlator import limits, prove
from degrade_correlator.prove import ProofError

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


def _refused(path, what):
    with pytest.raises(ProofError) as error:
        prove.read_report(path)
    message = str(error.value)
    assert message.startswith(f"{path}:4: "), message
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
    ({"arc": "D_high"}, "sg13g2_dfrbp_2 has no pulse-width arc D_high"),
    ({"cell": "sg13g2_dlhq_1"}, "sg13g2_dlhq_1 has no pulse-width arc CLK_high"),
])
def test_row_outside_the_plan_fails(tmp_path, change, what):
    _refused(_report(tmp_path, _proved(1.0, **change)), what)


def test_committed_report_reads():
    rows = prove.read_report(COMMITTED)
    assert rows
    assert all(isinstance(row["passed"], bool) for row in rows)

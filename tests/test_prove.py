import pytest

from degrade_correlator import prove
from degrade_correlator.prove import ProofError

INDEX = [18.6, 45.8, 51.5, 516.36, 1263.0, 2507.4]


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
    rows = [_row("CLK_high", 1.0), _row("CLK_low", -3.0, allowed=2.5)]
    prove.write_report(rows, tmp_path / "proof.csv", "python -m degrade_correlator prove")
    back = prove.read_report(tmp_path / "proof.csv")
    assert [r["passed"] for r in back] == [True, False]
    assert list(prove.missed_arcs(back)) == [("typ", "sg13g2_dfrbp_2", "CLK_low")]


def test_missing_report_is_an_error(tmp_path):
    with pytest.raises(ProofError, match="missing"):
        prove.read_report(tmp_path / "proof.csv")


@pytest.mark.parametrize("damage", ["first_line", "column", "number", "short"])
def test_garbled_report_is_an_error(tmp_path, damage):
    prove.write_report([_row("CLK_high", 1.0)], tmp_path / "proof.csv", "python -m degrade_correlator prove")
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

import pytest

from degrade_correlator import bench
from degrade_correlator.bench import BenchError


def _trial(search, n, phase, full=1):
    begin = 0 if full else 3.6e-9
    return (f"trial search={search} n={n} phase={phase} w=1e-11 ok=1 full={full} begin={begin} skew=1e-11 "
            f"tlast=1e-9 tstop=1e-9")


def _result(search, trials, value, pred, origin="followed", skew=True):
    span = " span=7e-10" if skew else ""
    return (f"result search={search} status=1 value={value} lo=0 res=5e-13{span} trials={trials} widened=0 "
            f"pred={pred} origin={origin}")


LOG = "\n".join([
    "nominal delay=2.2e-10",
    _trial(0, 1, 0), _trial(0, 2, 1, 0), _trial(0, 3, 2, 0), _trial(0, 4, 5), _trial(0, 5, 6),
    _result(0, 5, "7.38e-11", "7.54e-11"),
    _trial(1, 1, 0), _trial(1, 2, 1), _trial(1, 3, 4), _trial(1, 4, 3),
    _result(1, 4, "9.9e-11", "0", origin="cold", skew=False),
])


def test_tally_counts_each_phase_and_the_prediction_error():
    first, second = bench.tally(LOG, "recorded")
    assert first == {"quantity": "skew", "origin": "followed", "error_ps": pytest.approx(1.6), "resumed": 2,
                     "phases": {"reference": 1, "ends": 2, "secant": 1, "confirm": 1}}
    assert second == {"quantity": "width", "origin": "cold", "error_ps": None, "resumed": 0,
                      "phases": {"reference": 1, "ends": 1, "widening": 1, "halving": 1}}


def test_window_check_trials_count_apart():
    log = "\n".join(["nominal delay=2.2e-10", _trial(0, 1, 0), _trial(0, 2, 4), _trial(0, 3, 4),
                     "result search=0 status=1 trials=3"])
    [entry] = bench.tally(log, "recorded")
    assert entry["quantity"] == "fixed" and entry["origin"] == "check"
    assert entry["phases"] == {"reference": 1, "widening": 2}


def test_trial_neither_full_nor_resumed_fails():
    with pytest.raises(BenchError, match="neither full nor resumed"):
        bench.tally(LOG.replace("n=4 phase=5 w=1e-11 ok=1 full=1", "n=4 phase=5 w=1e-11 ok=1 full=2"), "recorded")


def test_summary_gives_transients_per_search_of_each_kind():
    rows = bench.summary(bench.tally(LOG, "recorded") * 2)
    assert rows["skew", "followed"]["searches"] == 2
    assert rows["skew", "followed"]["transients"] == 10
    assert rows["skew", "followed"]["resumed"] == 4
    assert rows["width", "cold"]["phases"] == {"reference": 2, "ends": 2, "widening": 2, "halving": 2}


def test_result_announcing_more_trials_than_printed_fails():
    with pytest.raises(BenchError, match="announces 6 trials, 5 were printed"):
        bench.tally(LOG.replace("status=1 value=7.38e-11 lo=0 res=5e-13 span=7e-10 trials=5",
                                "status=1 value=7.38e-11 lo=0 res=5e-13 span=7e-10 trials=6"), "recorded")


def test_result_without_an_origin_fails():
    with pytest.raises(BenchError, match="names no origin"):
        bench.tally(LOG.replace(" origin=cold", ""), "recorded")


def test_garbled_phase_fails():
    with pytest.raises(BenchError, match="cannot read phase"):
        bench.tally(LOG.replace("n=4 phase=5", "n=4 phase=5x"), "recorded")


def test_unknown_phase_fails():
    with pytest.raises(BenchError, match="unknown phase 7"):
        bench.tally(LOG.replace("n=4 phase=5", "n=4 phase=7"), "recorded")


def test_trials_without_a_result_fail():
    with pytest.raises(BenchError, match="without a result"):
        bench.tally(LOG.rsplit("\n", 1)[0], "recorded")


def test_missing_session_log_fails(tmp_path):
    with pytest.raises(BenchError, match="no session log"):
        bench.session_tally(tmp_path, "sg13g2_dlhq_1 typ")


def _job(cell, corner, searches, transients, seconds):
    return {"cell": cell, "corner": corner, "searches": searches, "transients": transients,
            "rate": seconds / transients, "seconds": seconds}


@pytest.mark.parametrize("order", [1, -1])
def test_comparison_takes_the_longest_session_per_corner_in_either_order(order):
    jobs = [_job("sg13g2_dllrq_1", "slow", 280, 1400, 600.0), _job("sg13g2_sdfbbp_1", "slow", 786, 4000, 5400.0)]
    lines = bench.compare(jobs[::order])
    assert "longest session at slow: sg13g2_sdfbbp_1 90.0 min here, sg13g2_sdfbbp_1 163.7 min at cd788c3" in lines


def test_comparison_sums_transients_over_searches():
    """(1400 + 4000) / (280 + 786) = 5.07 against (2358 + 6836) / (280 + 786) = 8.62."""
    jobs = [_job("sg13g2_dllrq_1", "slow", 280, 1400, 600.0), _job("sg13g2_sdfbbp_1", "slow", 786, 4000, 5400.0)]
    assert bench.compare(jobs)[0] == "transients per search: 5.07 here, 8.62 at cd788c3 on the same 2 jobs"

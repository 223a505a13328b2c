import pytest

from degrade_correlator import cells, search, stimulus
from degrade_correlator.kit import Kit
from degrade_correlator.search import SearchError

VDD = 1.2


@pytest.fixture(scope="module")
def corner():
    corner = Kit().corner("typ")
    assert corner.vdd == VDD
    return corner


def _case(arc_name, case_name, cell_name="sg13g2_dfrbp_2"):
    arc = cells.cell(cell_name).arc(arc_name)
    return arc, next(c for c in arc.cases if c.name == case_name)


def _figures(q_end=1.2, q_peak=1.2, q_delay=100e-12, qn_end=0.0, qn_peak=0.0, qn_delay=100e-12):
    return {"q_ve": q_end, "q_pk": q_peak, "q_dq": q_delay, "q_n_ve": qn_end, "q_n_pk": qn_peak, "q_n_dq": qn_delay}


REFERENCE = {"q": 100e-12, "q_n": 100e-12}


def test_switching_output_passes(corner):
    _, case = _case("CLK_high", "Q_rise")
    assert search.judge(case, _figures(), REFERENCE, corner, 3) == (True, "")


@pytest.mark.parametrize("end, verdict", [(0.6001, True), (0.5999, False)])
def test_end_value_just_either_side_of_the_threshold(corner, end, verdict):
    _, case = _case("CLK_high", "Q_rise")
    passed, criterion = search.judge(case, _figures(q_end=end), REFERENCE, corner, 3)
    assert passed == verdict and criterion == ("" if verdict else "no_switch")


@pytest.mark.parametrize("peak, verdict", [(1.0801, True), (1.0799, False)])
def test_rising_peak_just_either_side_of_ninety_percent(corner, peak, verdict):
    _, case = _case("CLK_high", "Q_rise")
    passed, criterion = search.judge(case, _figures(q_peak=peak), REFERENCE, corner, 3)
    assert passed == verdict and criterion == ("" if verdict else "peak")


@pytest.mark.parametrize("peak, verdict", [(0.1199, True), (0.1201, False)])
def test_falling_peak_just_either_side_of_ten_percent(corner, peak, verdict):
    _, case = _case("CLK_high", "Q_rise")
    passed, criterion = search.judge(case, _figures(qn_peak=peak), REFERENCE, corner, 3)
    assert passed == verdict and criterion == ("" if verdict else "peak")


@pytest.mark.parametrize("delay, verdict", [(109.99e-12, True), (110.01e-12, False)])
def test_pushout_just_either_side_of_ten_percent(corner, delay, verdict):
    _, case = _case("CLK_high", "Q_rise")
    passed, criterion = search.judge(case, _figures(qn_delay=delay), REFERENCE, corner, 3)
    assert passed == verdict and criterion == ("" if verdict else "pushout")


def test_reference_trial_is_not_judged_on_pushout(corner):
    _, case = _case("CLK_high", "Q_rise")
    assert search.judge(case, _figures(q_delay=500e-12), None, corner, 0) == (True, "")


def test_first_failed_criterion_is_named_in_order(corner):
    _, case = _case("CLK_high", "Q_rise")
    late_and_low = _figures(q_peak=1.0, qn_delay=300e-12)
    assert search.judge(case, late_and_low, REFERENCE, corner, 3) == (False, "peak")
    assert search.judge(case, dict(late_and_low, q_n_ve=1.2), REFERENCE, corner, 3) == (False, "no_switch")


def _search(corner, number=0, arc_name="GATE_high", case_name="Q_fall"):
    cell = cells.cell("sg13g2_dlhq_1")
    arc = cell.arc(arc_name)
    case = next(c for c in arc.cases if c.name == case_name)
    return search.Search(number, arc, case, 18.6, stimulus.timeline(cell, arc, case, 18.6, corner))


def _trial(n, phase, width_ps, ok, end=0.0, peak=0.0, delay=150e-12, full=1):
    begin = 0 if full else 1.9e-9
    return (f"trial search=0 n={n} phase={phase} w={width_ps * 1e-12:.6g} ok={ok} full={full} begin={begin} "
            f"width={width_ps * 1e-12:.6g} "
            f"tlast=3e-09 tstop=3e-09 q_ve={end} q_vb=1.2 q_pk={peak} q_dq={delay}")


def _session(*lines, nominal="nominal delay=1.45e-10"):
    return "\n".join([nominal, *lines])


GOOD = [
    _trial(1, 0, 321.0, 1),
    _trial(2, 1, 31.0, 0, end=1.2, peak=1.19, delay=-1),
    _trial(3, 3, 56.0, 1, delay=160e-12),
    _trial(4, 3, 55.5, 0, delay=170e-12),
    "result search=0 status=1 value=5.6e-11 lo=5.55e-11 res=5e-13 trials=4 widened=0",
]


def test_session_gives_the_passing_end_and_the_criterion_of_the_failing_end(corner):
    nominal, outcomes = search.parse(_session(*GOOD), [_search(corner)], corner)
    assert nominal == pytest.approx(145.0)
    assert outcomes[0].width_ps == pytest.approx(56.0)
    assert outcomes[0].criterion == "pushout"
    assert len(outcomes[0].trials) == 4


def test_deck_verdict_that_differs_from_ours_is_an_error(corner):
    lines = list(GOOD)
    lines[2] = _trial(3, 3, 56.0, 1, delay=200e-12)
    with pytest.raises(SearchError, match="our judge"):
        search.parse(_session(*lines), [_search(corner)], corner)


@pytest.mark.parametrize("ok", [0, 1])
def test_delay_on_its_pushout_limit_at_the_printed_digits_takes_the_decks_verdict(corner, ok):
    """RESET_B recovery of sg13g2_dfrbpq_1 at fast printed a delay equal to its limit, and ngspice's
    reading of the printed digits put it just over where ours put it just under."""
    lines = list(GOOD)
    lines[2] = _trial(3, 3, 56.0, ok, delay=165e-12)
    if not ok:
        lines[3] = _trial(4, 3, 55.5, 1, delay=160e-12)
        lines[-1] = "result search=0 status=1 value=5.55e-11 lo=5.6e-11 res=5e-13 trials=4 widened=0"
    _, trials, _ = search.read_session(_session(*lines), [_search(corner)], corner)
    assert trials[0][2].passed is bool(ok)
    assert trials[0][2].criterion == ("" if ok else "pushout")


@pytest.mark.parametrize("delay, ok", [(166e-12, 1), (164e-12, 0)])
def test_delay_a_printed_digit_past_its_limit_is_no_tie(corner, delay, ok):
    lines = list(GOOD)
    lines[2] = _trial(3, 3, 56.0, ok, delay=delay)
    with pytest.raises(SearchError, match="our judge"):
        search.read_session(_session(*lines), [_search(corner)], corner)


def test_garbled_trial_line_is_an_error(corner):
    lines = list(GOOD)
    lines[1] = lines[1].replace("q_pk=1.19", "q_pk=1.1.9")
    with pytest.raises(SearchError, match="cannot read"):
        search.parse(_session(*lines), [_search(corner)], corner)


def test_trial_line_missing_a_figure_is_an_error(corner):
    lines = list(GOOD)
    lines[1] = lines[1].replace(" q_dq=-1", "")
    with pytest.raises(SearchError, match="off"):
        search.parse(_session(*lines), [_search(corner)], corner)


def test_resumed_trials_inside_a_bracket_of_full_ends_are_read(corner):
    lines = [GOOD[0], _trial(2, 1, 31.0, 0, end=1.2, peak=1.19, delay=-1, full=0),
             _trial(3, 3, 56.0, 1, delay=160e-12, full=0), _trial(4, 3, 55.5, 0, delay=170e-12),
             _trial(5, 6, 56.0, 1, delay=160e-12), GOOD[-1].replace("trials=4", "trials=5")]
    _, [outcome] = search.parse(_session(*lines), [_search(corner)], corner)
    assert outcome.width_ps == pytest.approx(56.0)
    assert [t.figures["full"] for t in outcome.trials] == [1, 0, 0, 1, 1]


@pytest.mark.parametrize("end", [2, 3])
def test_an_end_of_the_final_bracket_without_a_full_run_is_an_error(corner, end):
    lines = list(GOOD)
    number, phase, width, ok, delay = [(3, 3, 56.0, 1, 160e-12), (4, 3, 55.5, 0, 170e-12)][end - 2]
    lines[end] = _trial(number, phase, width, ok, delay=delay, full=0)
    with pytest.raises(SearchError, match="no full (passing|failing) trial"):
        search.parse(_session(*lines), [_search(corner)], corner)


def test_full_runs_that_disagree_at_an_end_are_an_error(corner):
    lines = GOOD[:-1] + [_trial(5, 6, 55.5, 1, delay=160e-12), GOOD[-1].replace("trials=4", "trials=5")]
    with pytest.raises(SearchError, match="disagree"):
        search.parse(_session(*lines), [_search(corner)], corner)


@pytest.mark.parametrize("full, begin", [(1, "1.9e-09"), (0, "0"), (2, "0")])
def test_a_trial_whose_start_does_not_match_its_kind_is_an_error(corner, full, begin):
    lines = list(GOOD)
    lines[2] = lines[2].replace("full=1 begin=0", f"full={full} begin={begin}")
    with pytest.raises(SearchError, match="says full="):
        search.parse(_session(*lines), [_search(corner)], corner)


def test_missing_result_is_an_error(corner):
    with pytest.raises(SearchError, match="no result"):
        search.parse(_session(*GOOD[:-1]), [_search(corner)], corner)


def test_missing_nominal_delay_is_an_error(corner):
    with pytest.raises(SearchError, match="nominal"):
        search.parse(_session(*GOOD, nominal=""), [_search(corner)], corner)


def test_broken_search_is_an_error(corner):
    with pytest.raises(SearchError, match="broken"):
        search.parse(_session(*GOOD[:-1], "broken search=0 n=4 settled=1 formed=0"), [_search(corner)], corner)


def test_result_without_its_passing_trial_is_an_error(corner):
    lines = list(GOOD)
    lines[-1] = lines[-1].replace("value=5.6e-11", "value=5.58e-11")
    with pytest.raises(SearchError, match="no full passing trial"):
        search.parse(_session(*lines), [_search(corner)], corner)


def test_final_bracket_wider_than_its_step_is_an_error(corner):
    lines = list(GOOD)
    lines[3] = _trial(4, 3, 54.0, 0, delay=170e-12)
    lines[-1] = lines[-1].replace("lo=5.55e-11", "lo=5.4e-11")
    with pytest.raises(SearchError, match="wider than its step"):
        search.parse(_session(*lines), [_search(corner)], corner)


def test_full_swing_result_is_recorded_as_input_swing(corner):
    lines = [_trial(1, 0, 321.0, 1), _trial(2, 1, 31.0, 1, delay=150e-12),
             "result search=0 status=1 value=3.1e-11 lo=3.1e-11 res=0 trials=2 widened=0"]
    _, outcomes = search.parse(_session(*lines), [_search(corner)], corner)
    assert outcomes[0].criterion == "input_swing"
    assert outcomes[0].width_ps == pytest.approx(31.0)


def test_failing_wide_reference_is_an_error(corner):
    """R13: a reference trial that fails ends the search with an error, never a width."""
    lines = [_trial(1, 0, 321.0, 0, end=1.2, peak=1.2, delay=-1), "broken search=0 n=1 reference=fails",
             "result search=0 status=2 value=0 lo=0 res=0 trials=1 widened=0"]
    with pytest.raises(SearchError, match="reference=fails"):
        search.parse(_session(*lines), [_search(corner)], corner)

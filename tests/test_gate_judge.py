import pytest

from degrade_correlator import cells, characterise, ngspice, search, stimulus
from degrade_correlator.kit import Kit
from degrade_correlator.search import SearchError
from degrade_correlator.session import Session

CELL = "sg13g2_slgcp_1"
VDD = 1.2
REFERENCE = {"gclk": 60e-12}


@pytest.fixture(scope="module")
def kit():
    ngspice.version()
    return Kit()


@pytest.fixture(scope="module")
def corner(kit):
    corner = kit.corner("typ")
    assert corner.vdd == VDD
    return corner


def _case(arc_name, case_name):
    arc = cells.cell(CELL).arc(arc_name)
    return arc, next(c for c in arc.cases if c.name == case_name)


def _quiet(end=0.0, peak=0.0, delay=62e-12, glitch=0.08):
    return {"gclk_ve": end, "gclk_vb": VDD, "gclk_pk": peak, "gclk_dq": delay, "gclk_gl": glitch}


def _pulse(end=0.0, peak=VDD, delay=62e-12):
    return {"gclk_ve": end, "gclk_vb": 0.0, "gclk_pk": peak, "gclk_dq": delay}


def test_roles_of_the_gate_cases():
    _, quiet = _case("CLK_low", "GCLK_quiet")
    _, pulse = _case("CLK_high", "GCLK_pulse")
    assert search.roles(quiet) == {"GCLK": ("switch", True)}
    assert search.figure_names(quiet) == {"gclk": ["ve", "vb", "pk", "dq", "gl"]}
    assert search.roles(pulse) == {"GCLK": ("pulse", False)}
    assert search.figure_names(pulse) == {"gclk": ["ve", "vb", "pk", "dq"]}


def test_quiet_gclk_that_stays_low_passes(corner):
    _, case = _case("CLK_low", "GCLK_quiet")
    assert search.judge(case, _quiet(), REFERENCE, corner, 3) == (True, "")


@pytest.mark.parametrize("glitch, verdict", [(0.1199, True), (0.1201, False)])
def test_quiet_gclk_glitch_just_either_side_of_ten_percent(corner, glitch, verdict):
    _, case = _case("CLK_low", "GCLK_quiet")
    passed, criterion = search.judge(case, _quiet(glitch=glitch), REFERENCE, corner, 3)
    assert (passed, criterion) == (verdict, "" if verdict else "glitch")


def test_quiet_gclk_that_pulses_high_again_fails_on_no_switch_first(corner):
    _, case = _case("CLK_low", "GCLK_quiet")
    assert search.judge(case, _quiet(end=VDD, glitch=VDD), REFERENCE, corner, 3) == (False, "no_switch")


@pytest.mark.parametrize("peak, first", [(0.1199, "glitch"), (0.1201, "peak")])
def test_quiet_gclk_fall_is_judged_on_peak_before_glitch(corner, peak, first):
    _, case = _case("CLK_low", "GCLK_quiet")
    assert search.judge(case, _quiet(peak=peak, glitch=0.13), REFERENCE, corner, 3) == (False, first)


@pytest.mark.parametrize("peak, verdict", [(1.0801, True), (1.0799, False)])
def test_gclk_pulse_peak_just_either_side_of_ninety_percent(corner, peak, verdict):
    _, case = _case("CLK_high", "GCLK_pulse")
    passed, criterion = search.judge(case, _pulse(peak=peak), REFERENCE, corner, 3)
    assert (passed, criterion) == (verdict, "" if verdict else "peak")


@pytest.mark.parametrize("end, verdict", [(0.5999, True), (0.6001, False)])
def test_gclk_pulse_must_return_low(corner, end, verdict):
    _, case = _case("CLK_high", "GCLK_pulse")
    passed, criterion = search.judge(case, _pulse(end=end), REFERENCE, corner, 3)
    assert (passed, criterion) == (verdict, "" if verdict else "no_switch")


@pytest.mark.parametrize("delay, verdict", [(65.99e-12, True), (66.01e-12, False)])
def test_gclk_pulse_pushout_just_either_side_of_ten_percent(corner, delay, verdict):
    _, case = _case("CLK_high", "GCLK_pulse")
    passed, criterion = search.judge(case, _pulse(delay=delay), REFERENCE, corner, 3)
    assert (passed, criterion) == (verdict, "" if verdict else "pushout")


def _search(corner):
    cell = cells.cell(CELL)
    arc, case = _case("CLK_low", "GCLK_quiet")
    return search.Search(0, arc, case, 18.6, stimulus.timeline(cell, arc, case, 18.6, corner))


def _trial(n, phase, width_ps, ok, end=0.0, peak=0.0, delay=62e-12, glitch=0.08):
    return (f"trial search=0 n={n} phase={phase} w={width_ps * 1e-12:.6g} ok={ok} full=1 begin=0 width={width_ps * 1e-12:.6g} "
            f"tlast=2e-09 tstop=2e-09 gclk_ve={end} gclk_vb=1.2 gclk_pk={peak} gclk_dq={delay} gclk_gl={glitch}")


LINES = [
    "nominal delay=7.04e-11",
    _trial(1, 0, 171.894, 1, delay=60e-12),
    _trial(2, 1, 31.0, 0, end=1.2, peak=1.16, delay=-1, glitch=0),
    _trial(3, 3, 120.0, 1),
    _trial(4, 3, 119.5, 0, glitch=0.13),
    "result search=0 status=1 value=1.2e-10 lo=1.195e-10 res=5e-13 trials=4 widened=0",
]


def test_gate_session_gives_the_glitch_at_the_failing_end(corner):
    nominal, [outcome] = search.parse("\n".join(LINES), [_search(corner)], corner)
    assert nominal == pytest.approx(70.4)
    assert outcome.width_ps == pytest.approx(120.0)
    assert outcome.failing_ps == pytest.approx(119.5)
    assert outcome.criterion == "glitch"
    assert [t.criterion for t in outcome.trials] == ["", "no_switch", "", "glitch"]


def test_glitch_the_deck_passed_is_an_error(corner):
    lines = list(LINES)
    lines[3] = _trial(3, 3, 120.0, 1, glitch=0.1201)
    with pytest.raises(SearchError, match="our judge says glitch"):
        search.parse("\n".join(lines), [_search(corner)], corner)


def test_gate_trial_without_its_glitch_figure_is_an_error(corner):
    lines = list(LINES)
    lines[3] = lines[3].replace(" gclk_gl=0.08", "")
    with pytest.raises(SearchError, match="gclk_gl"):
        search.parse("\n".join(lines), [_search(corner)], corner)


def test_garbled_glitch_figure_is_an_error(corner):
    lines = list(LINES)
    lines[3] = lines[3].replace("gclk_gl=0.08", "gclk_gl=0..08")
    with pytest.raises(SearchError, match="cannot read gclk_gl"):
        search.parse("\n".join(lines), [_search(corner)], corner)


def test_quiet_gclk_in_ngspice_fails_narrow_and_passes_wide(kit, corner, tmp_path):
    """At 80 ps GCLK falls and comes back, since the enable latch had no time to take GATE low.
    At 150 ps it stays low (typ, 18.6 ps slew)."""
    cell = cells.cell(CELL)
    found = _search(corner)
    ports, _ = kit.subcircuit(CELL)
    text = search.session_deck(cell, corner, kit, kit.netlist, ports, characterise.load_ff(corner))
    commands = search.round_commands(cell, corner, [found], widths={0: [150.0, 80.0]})
    with Session(text, tmp_path, kit) as session:
        output = session.run(commands)
    _, trials, results = search.read_session(output, [found], corner)
    reference, wide, narrow = trials[0]
    assert results[0]["status"] == "1"
    assert reference.phase == 0 and reference.passed
    assert wide.width_ps == pytest.approx(150.0) and wide.passed
    assert wide.figures["gclk_gl"] <= 0.1 * corner.vdd
    assert narrow.width_ps == pytest.approx(80.0) and not narrow.passed
    assert narrow.criterion in ("no_switch", "glitch")
    assert narrow.figures["gclk_pk"] <= 0.1 * corner.vdd

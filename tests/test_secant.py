"""The bracket and secant logic of the skew and width searches, run in ngspice on synthetic trials.

Each synthetic trial takes the output delay from a formula of the searched value in place of a
transient, and is judged by the same nutmeg lines as a real trial, so the control blocks, the
margin lines and our own judge in Python all see it.
"""

import math
import re
import subprocess

import pytest

from degrade_correlator import cells, deck, ngspice, search, stimulus
from degrade_correlator.kit import Kit

CELL = "sg13g2_dfrbp_2"
SLEW_PS = 18.6
NOMINAL_PS = 40.0
REFERENCE_PS = 100.0

DECK = """* synthetic search
.control
set num_threads=1
let dnom = {nominal}
echo nominal delay=$&dnom
{block}
quit 0
.endc
.end
"""

# switched above the flip point; the delay rises steeply towards it and may first dip
TRIAL = """  set wv = "$&w"
  let w = $wv
  let n = n + 1
  let x = (w - {flip})/{scale}
  let up = (x gt 0)*((w lt {window_low}) + (w gt {window_high}))
  let late = {late}*(w lt {window_low})
  let y = (w - {start})/{scale}
  let dly = {reference}*(1 + late + {rise}*exp(-y*(y gt 0)) - {dip}*y*exp(1 - y)*(y gt 0))
{figures}
  let {measured} = w
  let tlast = 10n
  let ts = 10n
  let settled = {settled}
  let formed = 1
  let push = (ph eq 0) + (ph ne 0)*({pushout})
  let ok = {passes}*push
{margin}
  echo trial search={number} n=$&n phase=$&ph w=$&w ok=$&ok full=$&full begin=0 {measured}=$&{measured} tlast=$&tlast tstop=$&ts {report}
"""


@pytest.fixture(scope="module")
def corner():
    ngspice.version()
    return Kit().corner("typ")


def _skew_search(corner, prediction):
    cell = cells.cell(CELL)
    arc = cell.skew("RESET_B_recovery")
    line = stimulus.skew_timeline(cell, arc, arc.cases[0], SLEW_PS, SLEW_PS, corner)
    return search.Search(3, arc, arc.cases[0], SLEW_PS, line, prediction, (), SLEW_PS)


def _width_search(corner, prediction):
    cell = cells.cell(CELL)
    arc = cell.arc("CLK_high")
    case = arc.cases[0]
    return search.Search(3, arc, case, SLEW_PS, stimulus.timeline(cell, arc, case, SLEW_PS, corner), prediction)


def _figures(case, vdd):
    lines = []
    for pin, (role, glitch) in search.roles(case).items():
        name = pin.lower()
        before = case.before[pin]
        final = before if role == "pulse" else case.after[pin]
        rising = final == 1 if role == "switch" else before == 0
        good = {"ve": final * vdd, "vb": before * vdd, "pk": vdd if rising else 0.0, "gl": 0.01}
        bad = {"ve": (1 - final) * vdd, "vb": before * vdd, "pk": before * vdd, "gl": 0.01}
        for key in search.figure_names(case)[name]:
            if key == "dq":
                lines.append(f"  let dq_{name} = dly*up - (1 - up)")
            else:
                lines.append(f"  let {key}_{name} = {good[key]:.6g}*up + {bad[key]:.6g}*(1 - up)")
    return "\n".join(lines)


def _run(monkeypatch, tmp_path, found, corner, flip_ps, scale_ps=3.0, rise=2.0, dip=0.0, nominal_ps=NOMINAL_PS,
         window_ps=(-1e6, -1e6), late=0.0, start_ps=None):
    blocks = search._judge_blocks(found.case, corner.vdd, corner.delay_fraction * corner.vdd)
    measured = "skew" if found.kind == "skew" else "width"
    start_ps = flip_ps if start_ps is None else start_ps
    trial = TRIAL.format(flip=f"({flip_ps * 1e-12:.9e})", start=f"({start_ps * 1e-12:.9e})", scale=f"({scale_ps * 1e-12:.9e})",
                         reference=f"({REFERENCE_PS * 1e-12:.9e})", rise=rise, dip=dip, late=late,
                         window_low=f"({window_ps[0] * 1e-12:.9e})", window_high=f"({window_ps[1] * 1e-12:.9e})",
                         figures=_figures(found.case, corner.vdd), measured=measured,
                         settled=blocks["settled"], pushout=blocks["pushout"], passes=blocks["passes"],
                         margin=blocks["margin"], number=found.number, report=blocks["report"])
    template = deck.template("skew.sp" if found.kind == "skew" else "search.sp")
    fill = deck.fill

    def synthetic(text, **values):
        if text == template:
            values = dict(values, trial=trial)
        return fill(text, **values)

    monkeypatch.setattr(deck, "fill", synthetic)
    try:
        block = search.search_block(found, corner, search.slot_counts(cells.cell(CELL), corner))
    finally:
        monkeypatch.setattr(deck, "fill", fill)
    (tmp_path / "search.sp").write_text(DECK.format(nominal=deck.seconds(nominal_ps), block=block))
    result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not ngspice.errors(output.splitlines()), output
    return output


def _threshold(flip_ps, scale_ps=3.0, rise=2.0, dip=0.0):
    """Where the synthetic delay reaches the pushout limit, on the side away from the flip."""
    def excess(w):
        x = (w - flip_ps) / scale_ps
        return rise * math.exp(-x) - dip * x * math.exp(1 - x) - (search.PUSHOUT_FACTOR - 1)
    low, high = flip_ps + 1e-9, flip_ps + 40 * scale_ps
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    return high


def _phases(output):
    return [int(float(m)) for m in re.findall(r"^trial \S+ n=\S+ phase=(\S+)", output, re.M)]


def _outcome(output, found, corner):
    _, [outcome] = search.parse(output, [found], corner)
    passing = [t for t in outcome.trials if t.passed and t.width_ps == pytest.approx(outcome.width_ps, abs=1e-6)]
    failing = [t for t in outcome.trials if not t.passed and t.width_ps == pytest.approx(outcome.failing_ps, abs=1e-6)]
    assert passing and failing
    return outcome


@pytest.mark.parametrize("prediction", [60.0, 75.0, 90.0])
def test_skew_secant_ends_on_a_pass_and_a_fail_within_half_a_ps(monkeypatch, tmp_path, corner, prediction):
    found = _skew_search(corner, prediction)
    output = _run(monkeypatch, tmp_path, found, corner, flip_ps=70.0)
    outcome = _outcome(output, found, corner)
    threshold = _threshold(70.0)
    assert outcome.failing_ps < threshold <= outcome.width_ps
    assert outcome.width_ps - outcome.failing_ps <= search.SKEW_RESOLUTION_PS * 1.00001
    assert outcome.criterion == "pushout"
    assert 5 in _phases(output)


def test_secant_takes_fewer_trials_than_halving(monkeypatch, tmp_path, corner):
    """On a 10 ps bracket whose ends both switch late, every step after them is a secant step."""
    monkeypatch.setattr(search, "SKEW_MARGIN_ABSOLUTE_PS", 5.0)
    found = _skew_search(corner, 79.5)
    output = _run(monkeypatch, tmp_path, found, corner, flip_ps=70.0)
    phases = _phases(output)
    assert phases[:3] == [0, 1, 2]
    assert set(phases[3:]) == {5}
    _, [outcome] = search.parse(output, [found], corner)
    first, second = outcome.trials[1].width_ps, outcome.trials[2].width_ps
    halvings = math.ceil(math.log2(abs(second - first) / search.SKEW_RESOLUTION_PS))
    assert len(phases) - 3 < halvings


def test_secant_step_into_a_flipped_capture_still_closes_the_bracket(monkeypatch, tmp_path, corner):
    """Between 74 and 77 ps the capture flips, below it the output is late: the secant from a late
    failing end lands among the flipped trials, and the bracket must still close on 77 ps."""
    found = _skew_search(corner, None)
    output = _run(monkeypatch, tmp_path, found, corner, flip_ps=-1e5, scale_ps=3.0, rise=0.09,
                  window_ps=(74.0, 77.0), late=1.0, start_ps=77.0)
    outcome = _outcome(output, found, corner)
    assert any(not t.passed and t.criterion == "no_switch" and t.phase == 5 for t in outcome.trials), output
    assert outcome.failing_ps <= 77.0 < outcome.width_ps
    assert outcome.width_ps - outcome.failing_ps <= search.SKEW_RESOLUTION_PS * 1.00001


def test_margin_that_rises_before_it_falls_still_closes_the_bracket(monkeypatch, tmp_path, corner):
    """The delay first dips below the reference as the skew shrinks, then rises past the limit."""
    found = _skew_search(corner, 70.0)
    output = _run(monkeypatch, tmp_path, found, corner, flip_ps=60.0, scale_ps=4.0, rise=0.5, dip=0.3)
    outcome = _outcome(output, found, corner)
    dips = [t for t in outcome.trials if t.phase and 0 < t.figures["q_dq"] < REFERENCE_PS * 1e-12]
    assert dips, output
    threshold = _threshold(60.0, 4.0, 0.5, 0.3)
    assert outcome.failing_ps < threshold <= outcome.width_ps
    assert outcome.width_ps - outcome.failing_ps <= search.SKEW_RESOLUTION_PS * 1.00001


def test_no_secant_from_a_passing_end_below_its_reference_delay(monkeypatch, tmp_path, corner):
    found = _skew_search(corner, 70.0)
    output = _run(monkeypatch, tmp_path, found, corner, flip_ps=60.0, scale_ps=4.0, rise=0.5, dip=0.3)
    _, [outcome] = search.parse(output, [found], corner)
    trials = outcome.trials
    for index, trial in enumerate(trials):
        if trial.phase != 5:
            continue
        passing = [t for t in trials[:index] if t.passed and t.phase]
        nearest = min(passing, key=lambda t: t.width_ps)
        assert nearest.figures["q_dq"] > REFERENCE_PS * 1e-12


def test_skew_stop_rule_ends_at_half_a_ps_on_a_2769_ps_bracket(monkeypatch, tmp_path, corner):
    """R18: a cold bracket as wide as RESET_B recovery of sg13g2_sdfbbp_1 at slow still stops at 0.5 ps."""
    found = _skew_search(corner, None)
    line = found.line
    nominal = (1384.5 - line.ramp_ps - line.related_ramp_ps) / stimulus.SKEW_DELAYS
    assert 2 * line.span_ps(nominal) == pytest.approx(2769.0)
    output = _run(monkeypatch, tmp_path, found, corner, flip_ps=-400.0, scale_ps=30.0, nominal_ps=nominal)
    result = re.search(r"^result search=3 .*", output, re.M).group(0)
    fields = dict(re.findall(r"(\w+)=(\S+)", result))
    assert float(fields["res"]) * 1e12 == pytest.approx(0.5)
    value, low = float(fields["value"]) * 1e12, float(fields["lo"]) * 1e12
    assert 0 < value - low <= 0.5 * 1.00001


@pytest.mark.parametrize("prediction", [95.0, 104.0, 120.0])
def test_width_secant_ends_within_the_resolution(monkeypatch, tmp_path, corner, prediction):
    found = _width_search(corner, prediction)
    output = _run(monkeypatch, tmp_path, found, corner, flip_ps=90.0, nominal_ps=200.0)
    outcome = _outcome(output, found, corner)
    threshold = _threshold(90.0)
    assert outcome.failing_ps < threshold <= outcome.width_ps
    assert outcome.width_ps - outcome.failing_ps <= search.RESOLUTION_ABSOLUTE_PS * 1.00001

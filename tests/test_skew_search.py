import re
import subprocess

import pytest

from degrade_correlator import cells, deck, ngspice, search, stimulus
from degrade_correlator.kit import Kit
from degrade_correlator.search import SearchError

CELL = "sg13g2_dfrbp_2"
SLEW_PS = 18.6
NOMINAL_PS = 40.0
STEP_PS = search.SKEW_RESOLUTION_PS

# control-only deck around the real bisection
DECK = """* synthetic skew search
.control
set num_threads=1
let dnom = {nominal}
echo nominal delay=$&dnom
{block}
quit 0
.endc
.end
"""

TRIAL = """  set wv = "$&w"
  let w = $wv
  let n = n + 1
  let ok = (w ge {threshold})
  let sk = w
  let tlast = 10n
  let ts = 10n
{figures}
  let settled = {settled}
  let formed = 1
  let mg = -1
  let mv = 0
  echo trial search={number} n=$&n phase=$&ph w=$&w ok=$&ok full=$&full begin=0 skew=$&sk tlast=$&tlast tstop=$&ts {report}
"""


@pytest.fixture(scope="module")
def corner():
    ngspice.version()
    return Kit().corner("typ")


def _search(corner, kind, prediction=None, number=3):
    cell = cells.cell(CELL)
    arc = cell.skew(f"RESET_B_{kind}")
    case = arc.cases[0]
    line = stimulus.skew_timeline(cell, arc, case, SLEW_PS, SLEW_PS, corner)
    return search.Search(number, arc, case, SLEW_PS, line, prediction, (), SLEW_PS)


def _span_ps(found):
    return found.line.span_ps(NOMINAL_PS)


def _figures(case, vdd):
    """Nutmeg lines that set each printed figure to a clean pass, or to a clear failure where ok is 0."""
    lines = []
    for pin, (role, glitch) in search.roles(case).items():
        name = pin.lower()
        before = case.before[pin]
        final = before if role == "pulse" else case.after[pin]
        rising = final == 1 if role == "switch" else before == 0
        good = {"ve": final * vdd, "vb": before * vdd, "pk": vdd if rising else 0.0, "dq": 100e-12, "gl": 0.01}
        bad = {"ve": (1 - final) * vdd, "vb": before * vdd, "pk": before * vdd, "dq": -1.0, "gl": vdd}
        for key in search.figure_names(case)[name]:
            lines.append(f"  let {key}_{name} = {good[key]:.6g}*ok + {bad[key]:.6g}*(1 - ok)")
    return "\n".join(lines)


def _block(monkeypatch, found, corner, threshold_ps):
    """The search block as search.py writes it, its trial replaced by the synthetic one."""
    blocks = search._judge_blocks(found.case, corner.vdd, corner.delay_fraction * corner.vdd)
    trial = TRIAL.format(threshold=f"({threshold_ps * 1e-12:.9e})", figures=_figures(found.case, corner.vdd),
                         settled=blocks["settled"], number=found.number, report=blocks["report"])
    template = deck.template("skew.sp")
    fill = deck.fill

    def synthetic(text, **values):
        if text == template:
            values = dict(values, trial=trial)
        return fill(text, **values)

    monkeypatch.setattr(deck, "fill", synthetic)
    try:
        return search.search_block(found, corner, search.slot_counts(cells.cell(CELL), corner))
    finally:
        monkeypatch.setattr(deck, "fill", fill)


def _run(monkeypatch, tmp_path, found, corner, threshold_ps):
    text = DECK.format(nominal=deck.seconds(NOMINAL_PS), block=_block(monkeypatch, found, corner, threshold_ps))
    (tmp_path / "skew.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "skew.sp"], cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (tmp_path / "skew.log").write_text(output)
    assert result.returncode == 0, output
    assert not ngspice.errors(output.splitlines()), output
    return output


def _result(output, number=3):
    lines = [line for line in output.splitlines() if line.startswith(f"result search={number} ")]
    assert len(lines) == 1, output
    fields = dict(re.findall(r"(\w+)=(\S+)", lines[0]))
    return {k: float(v) * (1e12 if k in ("value", "lo", "res", "span") else 1) for k, v in fields.items()
            if k != "origin"}


def _trials(output):
    found = []
    for line in output.splitlines():
        if line.startswith("trial "):
            fields = dict(re.findall(r"(\w+)=(\S+)", line))
            found.append((int(float(fields["phase"])), float(fields["w"]) * 1e12, int(float(fields["ok"]))))
    return found


def _check_found(result, threshold_ps, span_ps):
    assert result["status"] == 1
    assert threshold_ps <= result["value"] <= threshold_ps + STEP_PS
    assert result["lo"] < threshold_ps
    assert result["value"] - result["lo"] <= STEP_PS * 1.00001
    assert result["span"] == pytest.approx(span_ps, abs=1e-4)


@pytest.mark.parametrize("kind", ["removal", "recovery"])
@pytest.mark.parametrize("threshold", [-37.3, 61.7])
def test_cold_bracket_finds_the_threshold(monkeypatch, tmp_path, corner, kind, threshold):
    found = _search(corner, kind)
    output = _run(monkeypatch, tmp_path, found, corner, threshold)
    span = _span_ps(found)
    result = _result(output)
    _check_found(result, threshold, span)
    assert result["widened"] == 0

    # reference at +span, then -span
    trials = _trials(output)
    assert trials[0] == (0, pytest.approx(span, abs=1e-4), 1)
    assert trials[1] == (1, pytest.approx(-span, abs=1e-4), 0)
    assert result["trials"] == len(trials)

    nominal, [outcome] = search.parse(output, [found], corner)
    assert nominal == pytest.approx(NOMINAL_PS)
    assert outcome.width_ps == pytest.approx(result["value"], abs=1e-6)
    assert outcome.failing_ps == pytest.approx(result["lo"], abs=1e-6)
    assert outcome.span_ps == pytest.approx(span, abs=1e-4)
    assert outcome.criterion == "no_switch"
    assert len(outcome.trials) == len(trials)


@pytest.mark.parametrize("kind", ["removal", "recovery"])
@pytest.mark.parametrize("prediction, threshold", [(-120.0, -37.3), (60.0, -37.3), (-20.0, 41.9)])
def test_missed_prediction_widens_the_bracket(monkeypatch, tmp_path, corner, kind, prediction, threshold):
    found = _search(corner, kind, prediction)
    output = _run(monkeypatch, tmp_path, found, corner, threshold)
    result = _result(output)
    _check_found(result, threshold, _span_ps(found))
    assert result["widened"] >= 1


@pytest.mark.parametrize("kind", ["removal", "recovery"])
@pytest.mark.parametrize("prediction, threshold", [(-120.0, -37.3), (60.0, -37.3), (-40.0, -37.3)])
def test_predicted_search_is_read_back(monkeypatch, tmp_path, corner, kind, prediction, threshold):
    found = _search(corner, kind, prediction)
    output = _run(monkeypatch, tmp_path, found, corner, threshold)
    result = _result(output)
    _, [outcome] = search.parse(output, [found], corner)
    assert outcome.width_ps == pytest.approx(result["value"], abs=1e-6)
    assert outcome.failing_ps == pytest.approx(result["lo"], abs=1e-6)


def test_predicted_search_needs_fewer_trials_than_a_cold_one(monkeypatch, tmp_path, corner):
    cold = _result(_run(monkeypatch, tmp_path, _search(corner, "removal"), corner, -37.3))
    near = _result(_run(monkeypatch, tmp_path, _search(corner, "removal", -37.9), corner, -37.3))
    assert near["widened"] == 0
    assert near["trials"] < cold["trials"]


@pytest.mark.parametrize("kind", ["removal", "recovery"])
@pytest.mark.parametrize("prediction", [None, -120.0, 60.0])
def test_widened_bracket_runs_no_skew_twice(monkeypatch, tmp_path, corner, kind, prediction):
    """After the bracket widens downwards its upper end has already passed, and is not run again."""
    output = _run(monkeypatch, tmp_path, _search(corner, kind, prediction), corner, -37.3)
    skews = [round(w, 4) for _, w, _ in _trials(output)]
    assert len(skews) == len(set(skews)), skews


@pytest.mark.parametrize("kind", ["removal", "recovery"])
@pytest.mark.parametrize("prediction, threshold", [(-40.0, 160.0), (0.0, 175.0), (30.0, -175.0)])
def test_no_trial_runs_outside_the_span(monkeypatch, tmp_path, corner, kind, prediction, threshold):
    """An upward widening that reaches past +span is cut to +span before it is run."""
    found = _search(corner, kind, prediction)
    span = _span_ps(found)
    output = _run(monkeypatch, tmp_path, found, corner, threshold)
    skews = [w for _, w, _ in _trials(output)]
    assert all(-span - 1e-4 <= w <= span + 1e-4 for w in skews), (span, skews)


@pytest.mark.parametrize("kind", ["removal", "recovery"])
@pytest.mark.parametrize("prediction", [None, 150.0])
def test_threshold_just_inside_the_top_end_is_found(monkeypatch, tmp_path, corner, kind, prediction):
    """A threshold within one step of +span is a result, since both ends of the final bracket were run."""
    found = _search(corner, kind, prediction)
    threshold = _span_ps(found) - 0.05
    output = _run(monkeypatch, tmp_path, found, corner, threshold)
    result = _result(output)
    assert result["status"] == 1, output
    _, [outcome] = search.parse(output, [found], corner)
    assert threshold <= outcome.width_ps <= threshold + STEP_PS


@pytest.mark.parametrize("kind", ["removal", "recovery"])
@pytest.mark.parametrize("prediction", [None, -150.0])
def test_threshold_just_inside_the_bottom_end_is_found(monkeypatch, tmp_path, corner, kind, prediction):
    """A threshold within one step of -span is a result, since both ends of the final bracket were run."""
    found = _search(corner, kind, prediction)
    threshold = -_span_ps(found) + 0.3
    output = _run(monkeypatch, tmp_path, found, corner, threshold)
    result = _result(output)
    _check_found(result, threshold, _span_ps(found))
    _, [outcome] = search.parse(output, [found], corner)
    assert outcome.width_ps == pytest.approx(result["value"], abs=1e-6)


def _broken(output, number=3):
    lines = [line for line in output.splitlines() if line.startswith(f"broken search={number} ")]
    assert len(lines) == 1, output
    return lines[0]


@pytest.mark.parametrize("kind", ["removal", "recovery"])
@pytest.mark.parametrize("prediction", [None, -170.0])
def test_both_ends_passing_is_an_error(monkeypatch, tmp_path, corner, kind, prediction):
    found = _search(corner, kind, prediction)
    output = _run(monkeypatch, tmp_path, found, corner, -_span_ps(found) - 0.3)
    assert _result(output)["status"] == 2
    assert _broken(output).endswith(" ends=pass")
    with pytest.raises(SearchError, match="ends=pass"):
        search.parse(output, [found], corner)


@pytest.mark.parametrize("kind, prediction, broken", [
    ("removal", None, "reference=fails"),
    ("recovery", None, "reference=fails"),
    ("removal", 170.0, "ends=fail"),
    ("recovery", 170.0, "reference=fails"),
])
def test_both_ends_failing_is_an_error(monkeypatch, tmp_path, corner, kind, prediction, broken):
    found = _search(corner, kind, prediction)
    output = _run(monkeypatch, tmp_path, found, corner, _span_ps(found) + 0.3)
    assert _result(output)["status"] == 2
    assert _broken(output).endswith(f" {broken}")
    with pytest.raises(SearchError, match=broken):
        search.parse(output, [found], corner)


def _cold_output(monkeypatch, tmp_path, corner):
    found = _search(corner, "removal")
    return found, _run(monkeypatch, tmp_path, found, corner, -37.3)


def test_trial_line_with_width_instead_of_skew_is_an_error(monkeypatch, tmp_path, corner):
    found, output = _cold_output(monkeypatch, tmp_path, corner)
    with pytest.raises(SearchError, match="off"):
        search.parse(output.replace(" skew=", " width="), [found], corner)


def test_garbled_skew_is_an_error(monkeypatch, tmp_path, corner):
    found, output = _cold_output(monkeypatch, tmp_path, corner)
    garbled = re.sub(r" skew=(\S+)", r" skew=\1x", output, count=1)
    with pytest.raises(SearchError, match="cannot read"):
        search.parse(garbled, [found], corner)


def test_result_whose_passing_end_was_never_run_is_an_error(monkeypatch, tmp_path, corner):
    found, output = _cold_output(monkeypatch, tmp_path, corner)
    moved = re.sub(r"(result search=3 status=1 value=)(\S+)", lambda m: m.group(1) + "-3.7e-11", output)
    with pytest.raises(SearchError, match="no full passing trial"):
        search.parse(moved, [found], corner)


def test_result_outside_the_span_is_an_error(monkeypatch, tmp_path, corner):
    found, output = _cold_output(monkeypatch, tmp_path, corner)
    narrow = re.sub(r" span=(\S+)", " span=3.0e-11", output)
    with pytest.raises(SearchError, match="not inside"):
        search.parse(narrow, [found], corner)


@pytest.mark.parametrize("pin, glitch, verdict", [
    ("q", 0.1199, True), ("q", 0.1201, False), ("q_n", 0.1199, True), ("q_n", 0.1201, False)])
def test_removal_output_glitch_just_either_side_of_ten_percent(corner, pin, glitch, verdict):
    case = _search(corner, "removal").case
    figures = {"q_ve": 0.0, "q_vb": 0.0, "q_gl": 0.01, "q_n_ve": 1.2, "q_n_vb": 1.2, "q_n_gl": 0.01}
    figures[f"{pin}_gl"] = glitch
    assert search.judge(case, figures, None, corner, 3) == (verdict, "" if verdict else "glitch")

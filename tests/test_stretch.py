import re
import subprocess

import pytest

from degrade_correlator import cache, cells, characterise, deck, ngspice, search, stimulus
from degrade_correlator.kit import Kit
from degrade_correlator.session import Session
from test_skew_search import _figures

CELL = "sg13g2_dfrbp_2"
SLEW_PS = 18.6
RECOVERY_PS = 132.968
CROSSING_PS = 0.2


@pytest.fixture(scope="module")
def kit():
    ngspice.version()
    return Kit()


@pytest.fixture(scope="module")
def corner(kit):
    return kit.corner("typ")


def _evaluate(expression, w_ps, start_ps=0.0):
    text = re.sub(r"(\d)p\b", r"\1e-12", expression)
    return eval(text, {}, {"w": w_ps * 1e-12, "tstr": start_ps * 1e-12})


def _vector(lines, pin, w_ps, start_ps=0.0):
    found = {}
    for text in lines.splitlines():
        match = re.fullmatch(rf"\s*let [pq]v_{pin.lower()}\[(\d+)\] = (.+)", text)
        if match:
            found[int(match.group(1))] = match.group(2)
    values = [_evaluate(found[index], w_ps, start_ps) for index in range(len(found))]
    return [(time * 1e12, level) for time, level in zip(values[0::2], values[1::2])]


# vectors set by alter

@pytest.mark.parametrize("kind", ["width", "skew"])
def test_full_vectors_are_the_built_waveforms(corner, kind):
    cell = cells.cell(CELL)
    counts = search.slot_counts(cell, corner)
    if kind == "width":
        arc = cell.arc("CLK_high")
        line = stimulus.timeline(cell, arc, arc.cases[0], 516.36, corner)
        value = 1200.0
    else:
        arc = cell.skew("RESET_B_recovery")
        line = stimulus.skew_timeline(cell, arc, arc.cases[0], 516.36, 1263.0, corner)
        value = -57.3
    lines = search._vectors(line, counts, corner.vdd)
    for pin, edges in line.edges.items():
        built = stimulus.points(line.start[pin], edges, value, corner.vdd)
        got = _vector(lines, pin, value)
        assert [t for t, _ in got[:len(built)]] == pytest.approx([t for t, _ in built], abs=1e-6)
        assert [v for _, v in got[:len(built)]] == pytest.approx([v for _, v in built], abs=1e-6)
        assert all(t > 1e5 for t, _ in got[len(built):])


def test_tail_vectors_start_at_the_stretch_end_with_the_written_levels(corner):
    cell = cells.cell(CELL)
    counts = search.slot_counts(cell, corner)
    arc = cell.skew("RESET_B_recovery")
    line = stimulus.skew_timeline(cell, arc, arc.cases[0], SLEW_PS, SLEW_PS, corner)
    start = line.first_ps(RECOVERY_PS) - search.STRETCH_MARGIN_PS
    full = search._vectors(line, counts, corner.vdd)
    tail = search._vectors(line, counts, corner.vdd, shifted=True)
    for pin in line.edges:
        whole = _vector(full, pin, RECOVERY_PS)
        resumed = _vector(tail, pin, RECOVERY_PS, start)
        before = [v for t, v in whole if t <= start]
        assert resumed[0] == (0.0, pytest.approx(before[-1]))
        assert [(t - start, v) for t, v in whole if t > start] == [
            (pytest.approx(t, abs=1e-6), pytest.approx(v)) for t, v in resumed[1:]]


def test_a_write_after_the_earliest_stretch_end_is_refused(corner, monkeypatch):
    cell = cells.cell(CELL)
    counts = search.slot_counts(cell, corner)
    arc = cell.arc("CLK_high")
    line = stimulus.timeline(cell, arc, arc.cases[0], SLEW_PS, corner)
    monkeypatch.setattr(search, "STRETCH_MARGIN_PS", stimulus.GAP_PS - 25.0)
    with pytest.raises(search.SearchError, match="after the earliest stretch end"):
        search._vectors(line, counts, corner.vdd)


# nodes and tail deck

def test_nodes_are_the_outputs_and_the_internal_nets():
    cell = cells.cell("sg13g2_dlhq_1")
    text = ("* cut\n.subckt sg13g2_dlhq_1 Q D GATE VDD VSS\n"
            "XP1 net1 D VDD VDD sg13_lv_pmos w=1u l=130n\n"
            "XN1 Q net1 VSS VSS sg13_lv_nmos w=1u l=130n\n"
            "XN2 Net2 GATE net1 VSS sg13_lv_nmos w=1u l=130n\n.ends\n")
    assert search.ic_nodes(cell, ["Q", "D", "GATE", "VDD", "VSS"], text) == ["q", "xcell.net1", "xcell.net2"]


def test_a_subcircuit_line_that_is_not_a_transistor_is_refused():
    cell = cells.cell("sg13g2_dlhq_1")
    text = ".subckt sg13g2_dlhq_1 Q D GATE VDD VSS\nR1 Q net1 1k\n.ends\n"
    with pytest.raises(search.SearchError, match="line 2 is not a transistor"):
        search.ic_nodes(cell, ["Q", "D", "GATE", "VDD", "VSS"], text)


def test_tail_deck_includes_the_voltages_before_its_control_block(corner, kit):
    cell = cells.cell(CELL)
    ports, _ = kit.subcircuit(CELL)
    text = search.session_deck(cell, corner, kit, kit.netlist, ports, 1.0)
    tail = search.tail_deck(text)
    assert tail.replace(f".include {search.STRETCH_IC}\n", "", 1) == text
    assert tail.index(search.STRETCH_IC) < tail.index(".control")
    with pytest.raises(search.SearchError, match="no control block"):
        search.tail_deck(text.replace(".control", "* control"))


# the cache key (R21)

def test_a_changed_tail_or_stretch_simulates_again(kit, tmp_path):
    cell = cells.cell(CELL)
    corner = kit.corner("typ")
    ports, subcircuit = kit.subcircuit(CELL)
    text = search.session_deck(cell, corner, kit, kit.netlist, ports, 1.0)
    tail = (search.TAIL_DECK, search.tail_deck(text))
    arc = cell.skew("RESET_B_recovery")
    line = stimulus.skew_timeline(cell, arc, arc.cases[0], SLEW_PS, SLEW_PS, corner)
    probe = search.Search(0, arc, arc.cases[0], SLEW_PS, line, RECOVERY_PS, (), SLEW_PS)
    nodes = search.ic_nodes(cell, ports, subcircuit)
    commands = search.round_commands(cell, corner, [probe], nodes=nodes)
    folder = ngspice.prepare(tmp_path, kit)
    base = cache.key(text, folder, kit, subcircuit, commands=commands, tail=tail)
    assert cache.key(text, folder, kit, subcircuit, commands=commands, tail=tail) == base

    # the tail deck, and the stretch's end, which the round's commands hold
    changed_tail = (tail[0], tail[1].replace(".control", "* another tail\n.control", 1))
    assert cache.key(text, folder, kit, subcircuit, commands=commands, tail=changed_tail) != base
    later = commands.replace(deck.seconds(search.STRETCH_MARGIN_PS), deck.seconds(search.STRETCH_MARGIN_PS + 5))
    assert later != commands
    assert cache.key(text, folder, kit, subcircuit, commands=later, tail=tail) != base

    # the voltages the stretch writes are not part of it
    (folder / search.STRETCH_IC).write_text(".ic v(q)=1.2\n")
    assert cache.key(text, folder, kit, subcircuit, commands=commands, tail=tail) == base


# resumed trials in ngspice (R21, R22)

def _earliest_ps(line, skew):
    return min(line.release_ps + line.factor * skew, line.related_ps)


@pytest.fixture(scope="module")
def recovery_searches(kit, corner, tmp_path_factory):
    """RESET_B recovery of sg13g2_dfrbp_2 at typ: from the committed value, from a prediction 4 ps
    short (the bracket widens towards earlier releases), and cold (the bracket spans both signs)."""
    cell = cells.cell(CELL)
    arc = cell.skew("RESET_B_recovery")
    case = arc.cases[0]
    line = stimulus.skew_timeline(cell, arc, case, SLEW_PS, SLEW_PS, corner)
    found = [search.Search(number, arc, case, SLEW_PS, line, prediction, (), SLEW_PS)
             for number, prediction in enumerate([RECOVERY_PS, RECOVERY_PS - 4.0, None])]
    ports, subcircuit = kit.subcircuit(CELL)
    text = search.session_deck(cell, corner, kit, kit.netlist, ports, characterise.load_ff(corner))
    folder = tmp_path_factory.mktemp("stretch")
    with Session(text, folder, kit, tail=(search.TAIL_DECK, search.tail_deck(text))) as session:
        output = session.run(search.round_commands(cell, corner, found,
                                                   nodes=search.ic_nodes(cell, ports, subcircuit)))
    _, outcomes = search.parse(output, found, corner)
    return line, outcomes


def test_resumed_trial_gives_its_full_run_outcome_and_crossing(recovery_searches):
    _, outcomes = recovery_searches
    pairs = 0
    for outcome in outcomes:
        for resumed in (t for t in outcome.trials if t.figures["full"] == 0):
            for full in (t for t in outcome.trials if t.figures["full"] == 1 and t.width_ps == resumed.width_ps):
                pairs += 1
                assert full.passed == resumed.passed
                for name in ("q_dq", "q_n_dq"):
                    if resumed.figures[name] > 0:
                        assert abs(full.figures[name] - resumed.figures[name]) * 1e12 <= CROSSING_PS
    assert pairs >= 1


def test_written_value_is_bracketed_by_full_runs(recovery_searches):
    _, outcomes = recovery_searches
    for outcome in outcomes:
        ends = [t for t in outcome.trials if t.figures["full"] == 1]
        assert any(t.passed and t.width_ps == pytest.approx(outcome.width_ps, abs=1e-6) for t in ends)
        assert any(not t.passed and t.width_ps == pytest.approx(outcome.failing_ps, abs=1e-6) for t in ends)
        assert outcome.width_ps - outcome.failing_ps <= search.SKEW_RESOLUTION_PS * 1.00001
    values = [o.width_ps for o in outcomes]
    assert max(values) - min(values) <= 2 * search.SKEW_RESOLUTION_PS


def test_stretch_ends_before_both_edges_of_every_resumed_trial(recovery_searches):
    line, outcomes = recovery_searches
    for outcome in outcomes:
        for trial in outcome.trials:
            begin = trial.figures["begin"] * 1e12
            if trial.figures["full"] == 0:
                assert 0 < begin <= _earliest_ps(line, trial.width_ps) - search.STRETCH_MARGIN_PS + 1e-3


def test_cold_bracket_spanning_both_signs_resumes_from_one_stretch(recovery_searches):
    _, outcomes = recovery_searches
    cold = outcomes[2]
    resumed = [t for t in cold.trials if t.figures["full"] == 0]
    assert min(t.width_ps for t in cold.trials) < 0 < max(t.width_ps for t in cold.trials)
    assert resumed and len({round(t.figures["begin"] * 1e12, 3) for t in resumed}) == 1


def test_widening_past_the_stretch_starts_a_new_one(recovery_searches):
    line, outcomes = recovery_searches
    short = outcomes[1]
    assert short.search.prediction_ps < short.failing_ps
    begins = []
    for trial in short.trials:
        if trial.figures["full"] == 0:
            begin = round(trial.figures["begin"] * 1e12, 3)
            if not begins or begins[-1] != begin:
                begins.append(begin)
    assert len(begins) >= 2
    assert begins == sorted(begins, reverse=True)


# a full run that flips a resumed end (synthetic trials, no circuit)

DECK = """* synthetic search with resumed trials
.control
set num_threads=1
let dnom = 40p
echo nominal delay=$&dnom
let tstr = 0
{block}
quit 0
.endc
.end
"""

TRIAL = """  set wv = "$&w"
  let w = $wv
  let off = (1 - full)*1n
  let n = n + 1
  let ok = (w ge {full_threshold})*full + (w ge {resumed_threshold})*(1 - full)
  let sk = w
  let tlast = 10n
  let ts = 10n
{figures}
  let settled = {settled}
  let formed = 1
  let mg = -1
  let mv = 0
  echo trial search=0 n=$&n phase=$&ph w=$&w ok=$&ok full=$&full begin=$&off skew=$&sk tlast=$&tlast tstop=$&ts {report}
"""


def _flipped(monkeypatch, tmp_path, corner, full_ps, resumed_ps, prediction_ps):
    cell = cells.cell(CELL)
    arc = cell.skew("RESET_B_removal")
    case = arc.cases[0]
    line = stimulus.skew_timeline(cell, arc, case, SLEW_PS, SLEW_PS, corner)
    found = search.Search(0, arc, case, SLEW_PS, line, prediction_ps, (), SLEW_PS)
    blocks = search._judge_blocks(case, corner.vdd, corner.delay_fraction * corner.vdd)
    trial = TRIAL.format(full_threshold=f"({full_ps * 1e-12:.9e})", resumed_threshold=f"({resumed_ps * 1e-12:.9e})",
                         figures=_figures(case, corner.vdd), settled=blocks["settled"], report=blocks["report"])
    template = deck.template("skew.sp")
    fill = deck.fill

    def synthetic(text, **values):
        if text == template:
            values = dict(values, trial=trial)
        return fill(text, **values)

    monkeypatch.setattr(deck, "fill", synthetic)
    try:
        block = search.search_block(found, corner, search.slot_counts(cell, corner), nodes=["q"], key=1)
    finally:
        monkeypatch.setattr(deck, "fill", fill)
    (tmp_path / "flip.sp").write_text(DECK.format(block=block))
    result = subprocess.run(["ngspice", "-b", "flip.sp"], cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    _, [outcome] = search.parse(output, [found], corner)
    return outcome


@pytest.mark.parametrize("full_ps, resumed_ps, prediction_ps", [(-37.3, -37.75, -37.6), (-37.3, -36.85, -37.0)])
def test_full_run_that_flips_an_end_moves_the_bracket_in_full_runs(monkeypatch, tmp_path, corner, full_ps,
                                                                   resumed_ps, prediction_ps):
    """Resumed trials optimistic, so the passing end fails in full, and pessimistic, so the failing
    end passes in full."""
    outcome = _flipped(monkeypatch, tmp_path, corner, full_ps, resumed_ps, prediction_ps)
    assert full_ps <= outcome.width_ps <= full_ps + search.SKEW_RESOLUTION_PS
    assert outcome.failing_ps < full_ps
    assert outcome.width_ps - outcome.failing_ps <= search.SKEW_RESOLUTION_PS * 1.00001

    # one full run disagreed with a resumed run at the same skew
    flips = [(r, f) for r in outcome.trials for f in outcome.trials
             if r.figures["full"] == 0 and f.figures["full"] == 1 and r.width_ps == f.width_ps
             and r.passed != f.passed]
    assert flips
    after = outcome.trials[outcome.trials.index(flips[0][1]) + 1:]
    assert after and all(t.figures["full"] == 1 for t in after)


def test_full_runs_that_agree_end_the_search_on_the_resumed_bracket(monkeypatch, tmp_path, corner):
    outcome = _flipped(monkeypatch, tmp_path, corner, -37.3, -37.3, -37.0)
    assert -37.3 <= outcome.width_ps <= -37.3 + search.SKEW_RESOLUTION_PS
    assert sum(t.figures["full"] == 0 for t in outcome.trials) >= 2


# the settle window check (R17)

def test_window_checks_take_the_kit_grid_at_its_smallest_slew(corner):
    cell = cells.cell(CELL)
    table = characterise.SkewTable(cell.skew("RESET_B_recovery"), corner)
    pulse = characterise.Table(cell.arc("CLK_high"), corner, None)
    slews = corner.kit_slews_ps
    requests = [(table, table.arc.cases[0], (x, y), None, ()) for x in slews for y in slews]
    requests += [(pulse, case, slew, None, ()) for case in pulse.arc.cases for slew in slews]
    outcomes = [search.Outcome(None, 10.0 + number, 9.5 + number, "pushout") for number in range(len(requests))]
    outcomes[-1] = search.Outcome(None, 4179.0, None, "input_swing")
    chosen = characterise.window_checks(corner, requests, outcomes)
    points = [request[2] for request, _ in chosen]
    assert points == [(slews[0], slews[0]), slews[0], slews[0]]
    assert chosen[0][1] == [10.0, 9.5]
    assert chosen[1][1] == [26.0, 25.5]


def test_window_check_of_a_full_swing_end_runs_that_end_alone(corner):
    cell = cells.cell(CELL)
    pulse = characterise.Table(cell.arc("CLK_high"), corner, None)
    requests = [(pulse, pulse.arc.cases[0], corner.kit_slews_ps[0], None, ())]
    chosen = characterise.window_checks(corner, requests, [search.Outcome(None, 31.0, None, "input_swing")])
    assert chosen[0][1] == [31.0]


def test_window_check_runs_both_ends_again_in_both_windows(kit, corner, tmp_path):
    """The check reruns a final bracket of sg13g2_dlhq_1 at a 1 ps step in both windows. The
    bracket searched at 5 ps is not one at 1 ps here, which the check records apart from its verdict."""
    cell = cells.cell("sg13g2_dlhq_1")
    table = characterise.Table(cell.arc("GATE_high"), corner, None)
    case = table.arc.cases[0]
    ports, subcircuit = kit.subcircuit(cell.name)
    text = search.session_deck(cell, corner, kit, kit.netlist, ports, characterise.load_ff(corner))
    request = (table, case, SLEW_PS, 76.05, ())
    timing = []
    with Session(text, tmp_path, kit, tail=(search.TAIL_DECK, search.tail_deck(text))) as session:
        _, [outcome], _, _, _ = characterise.run_round(session, cell, corner, 1, [request],
                                                    search.ic_nodes(cell, ports, subcircuit))
        ends = [outcome.width_ps, outcome.failing_ps]
        checks = characterise.check_windows(session, cell, corner, [(request, ends)], timing)
    [check] = checks["GATE_high"]
    assert check["short_passes"] == check["long_passes"] == [False, False]
    assert check["agrees"] is True
    assert check["as_searched"] is False
    assert timing[0]["session"] == "window check"
    assert timing[0]["checks"] == 2 and "searches" not in timing[0]


def test_window_check_disagrees_when_the_long_window_changes_an_outcome():
    """The verdict itself, on recorded outcomes in both orders."""
    assert characterise.window_verdict([True, False], [True, False]) == (True, True)
    assert characterise.window_verdict([True, False], [False, False]) == (False, False)
    assert characterise.window_verdict([False, False], [True, False]) == (False, True)
    assert characterise.window_verdict([True], [True]) == (True, True)


def _one_search(kit, folder, corner_name, cell_name, arc_name, slews, prediction_ps):
    corner = kit.corner(corner_name)
    cell = cells.cell(cell_name)
    arc = cell.skew(arc_name)
    line = stimulus.skew_timeline(cell, arc, arc.cases[0], *slews, corner)
    found = search.Search(0, arc, arc.cases[0], slews[0], line, prediction_ps, (), slews[1])
    ports, subcircuit = kit.subcircuit(cell.name)
    text = search.session_deck(cell, corner, kit, kit.netlist, ports, characterise.load_ff(corner))
    with Session(text, folder, kit, tail=(search.TAIL_DECK, search.tail_deck(text))) as session:
        output = session.run(search.round_commands(cell, corner, [found],
                                                   nodes=search.ic_nodes(cell, ports, subcircuit)))
    return search.parse(output, [found], corner)[1][0]


def test_stretch_that_ended_off_the_print_grid_now_ends_on_it(kit, tmp_path):
    """RESET_B removal of sg13g2_dllrq_1 at fast, 889.68 ps against 391.92 ps: a stretch that stopped
    at 6,808.4985 ps ended in "timestep too small" at its last point. It now stops on the 1 ps grid."""
    outcome = _one_search(kit, tmp_path, "fast", "sg13g2_dllrq_1", "RESET_B_removal", (889.68, 391.92), 25.4985)
    begins = {t.figures["begin"] * 1e12 for t in outcome.trials if t.figures["full"] == 0}
    assert begins and all(abs(begin - round(begin)) < 1e-3 for begin in begins)
    assert outcome.width_ps - outcome.failing_ps <= search.SKEW_RESOLUTION_PS * 1.00001


def test_full_trial_that_stopped_off_the_print_grid_now_stops_on_it(kit, tmp_path):
    """RESET_B recovery of sg13g2_dfrbpq_1 at slow, 703.02 ps against 1,574.1 ps: a full trial after
    the stretch stopped at 11,886.4 ps and ended in "timestep too small" at its last point."""
    outcome = _one_search(kit, tmp_path, "slow", "sg13g2_dfrbpq_1", "RESET_B_recovery", (703.02, 1574.1), 251.641)
    stops = {t.figures["tstop"] * 1e12 for t in outcome.trials}
    assert all(abs(stop - round(stop)) < 1e-3 for stop in stops)
    assert any(t.figures["full"] == 1 for t in outcome.trials if t.phase != 0)


class _StandInSession:
    simulated = 0
    peak_kib = None
    process = None
    rounds = 0

    def __init__(self, *arguments, **options):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False


def test_arc_whose_window_check_disagrees_searches_its_first_round_again_with_the_long_window(
        corner, monkeypatch, tmp_path):
    cell = cells.cell(CELL)
    tables = [characterise.Table(cell.arc(name), corner, None) for name in ("CLK_high", "CLK_low")]
    calls = []

    def run_round(session, cell_given, corner_given, round_number, requests, nodes=None, windows=None):
        calls.append(([(r[0].arc.name, r[1].name, r[2]) for r in requests], dict(windows)))
        width = 100.0 + 10 * len(calls)
        return 150.0, [search.Outcome(None, width, width - 0.25, "pushout") for _ in requests], 1.0, True, {}

    def check_windows(session, cell_given, corner_given, chosen, timing):
        return {request[0].arc.name: [{"agrees": request[0].arc.name == "CLK_high"}] for request, _ in chosen}

    monkeypatch.setattr(characterise, "run_round", run_round)
    monkeypatch.setattr(characterise, "check_windows", check_windows)
    monkeypatch.setattr(characterise, "Session", _StandInSession)
    monkeypatch.setattr(characterise, "ROUND_LIMIT", 1)
    monkeypatch.setattr(characterise, "SKEW_FILL_ROUNDS", 0)
    monkeypatch.setattr(characterise.search, "session_deck", lambda *arguments: "")
    monkeypatch.setattr(characterise.search, "tail_deck", lambda text: "")
    timing, windows = [], {}
    characterise._search_session(cell, corner, Kit(), tmp_path, None, "", [], 0.0, tables, [], timing, windows)

    assert [w["delays"] for w in windows.values()] == [search.SETTLE_FACTOR, search.LONG_SETTLE_FACTOR]
    assert len(calls) == 2
    again, long_windows = calls[1]
    assert {name for name, _, _ in again} == {"CLK_low"}
    assert len(again) == len(tables[1].arc.cases) * len(corner.kit_slews_ps)
    assert long_windows == {"CLK_high": search.SETTLE_FACTOR, "CLK_low": search.LONG_SETTLE_FACTOR}
    assert [t["session"] for t in timing] == ["round1", "long window", "ngspice"]
    assert tables[0].written(corner.kit_slews_ps[0])[0] == 110.0
    assert tables[1].written(corner.kit_slews_ps[0])[0] == 120.0

"""Second simulations of the written pulse widths, recovery, removal, setup and hold, in plain decks that share
no stimulus or judge with the characteriser, and the bench's cross-check against the sign-off's
pulse case (R1)."""

import json
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from degrade_correlator import cells, deck, liberty_writer, limits, ngspice, search, stimulus
from degrade_correlator.kit import Kit
from degrade_correlator.session import Session

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
# a functional threshold below the written width by more than this share means the table
# holds another pin's or level's figure, or a factor of 2
SHARE = 0.8


@pytest.fixture(scope="module")
def kit():
    ngspice.version()
    return Kit()


def _bench(kit, folder, cell, corner, probe, widths_ps):
    """Trials of one case at fixed widths in the characteriser's own session, after its reference trial."""
    ports, _ = kit.subcircuit(cell.name)
    text = search.session_deck(cell, corner, kit, kit.netlist, ports, 1.0)
    with Session(text, folder, kit) as session:
        output = session.run(search.round_commands(cell, corner, [probe], widths={0: widths_ps}))
    return search.read_session(output, [probe], corner)[1][0]


def _written_ps(corner, cell, pin, table):
    """First entry of a pulse-width table in the committed library, in ps."""
    library = parse_liberty((ROOT / "liberty" / f"sg13g2_dc_{corner}.lib").read_text())
    group = library.get_group("cell", cell).get_group("pin", pin)
    for timing in group.get_groups("timing"):
        if timing["timing_type"] == "min_pulse_width" and timing.get_groups(table):
            return float(timing.get_groups(table)[0].get_array("values").flatten()[0]) * 1000.0
    raise AssertionError(f"{cell} {pin} has no {table}")


def _plain(kit, corner, template, tmp_path, new, widths_ps):
    """Functional verdict (Q at its new value long after the pulse) for each width."""
    text = deck.fill((CASES / template).read_text(), header=deck.header(kit, corner, kit.netlist),
                     ramp=deck.seconds(stimulus.ramp_ps(corner.kit_slews_ps[0], corner)), new=new,
                     widths=" ".join(f"{w:.4f}p" for w in widths_ps))
    output = ngspice.run(text, tmp_path, kit, "plain")
    found = re.findall(r"^plain width=(\S+) q_end=(\S+)$", output, re.M)
    assert len(found) == len(widths_ps)
    half = corner.vdd * corner.delay_fraction
    return [(float(end) > half) == bool(new) for _, end in found]


@pytest.mark.parametrize("template, pin, table", [
    ("plain_clk_high.sp", "CLK", "rise_constraint"),
    ("plain_clk_low.sp", "CLK", "fall_constraint"),
])
def test_written_width_works_and_a_fifth_less_fails_in_a_plain_deck(kit, tmp_path, template, pin, table):
    corner = kit.corner("typ")
    written = _written_ps("typ", "sg13g2_dfrbp_2", pin, table)
    widths = [written * share for share in (0.5, SHARE, 1.0)]
    verdicts = {new: _plain(kit, corner, template, tmp_path, new, widths) for new in (0, 1)}
    assert all(verdicts[new][2] for new in (0, 1)), f"a write fails at the written {written:.2f} ps"
    assert not all(verdicts[new][1] for new in (0, 1)), \
        f"both writes still work at {SHARE:.0%} of the written {written:.2f} ps"
    assert not any(verdicts[new][0] for new in (0, 1))


def test_latch_gate_width_works_and_a_fifth_less_fails_in_a_plain_deck(kit, tmp_path):
    corner = kit.corner("typ")
    written = _written_ps("typ", "sg13g2_dlhq_1", "GATE", "rise_constraint")
    widths = [written * SHARE, written]
    verdicts = {new: _plain(kit, corner, "plain_gate_high.sp", tmp_path, new, widths) for new in (0, 1)}
    assert verdicts[0][1] and verdicts[1][1]
    assert not (verdicts[0][0] and verdicts[1][0])


def test_plain_latch_deck_fails_at_50_and_works_at_52_ps(kit, tmp_path):
    """The falling write of sg13g2_dlhq_1 at typ and 18.6 ps, width between crossings."""
    corner = kit.corner("typ")
    assert _plain(kit, corner, "plain_gate_high.sp", tmp_path, 0, [50.0, 52.0]) == [False, True]


def test_bench_agrees_with_the_signoff_pulse_case(kit, tmp_path):
    """From D=0 GATE=0 Q=1 the sign-off fails the cell at 47.29 ps and passes it at 55.29 ps.

    The sign-off judges the function alone, so we compare our bench's switch and peak
    criteria; the written width also holds the pushout criterion.
    """
    corner = kit.corner("typ")
    cell = cells.cell("sg13g2_dlhq_1")
    arc = cell.arc("GATE_high")
    case = next(c for c in arc.cases if c.name == "Q_fall")
    assert case.levels_before_pulse() == {"D": 0, "GATE": 0} and case.before == {"Q": 1}
    line = stimulus.timeline(cell, arc, case, 18.6, corner)
    probe = search.Search(0, arc, case, 18.6, line)
    reference, narrow, wide = _bench(kit, tmp_path, cell, corner, probe, [47.29, 55.29])
    assert reference.passed
    assert narrow.width_ps == pytest.approx(47.29) and narrow.criterion == "no_switch"
    assert wide.width_ps == pytest.approx(55.29) and wide.criterion in ("", "pushout")


def test_late_capture_fails_on_pushout_alone(kit, tmp_path):
    """Second review, case 4: just above its functional edge the latch captures, but late."""
    corner = kit.corner("typ")
    cell = cells.cell("sg13g2_dlhq_1")
    arc = cell.arc("GATE_high")
    case = next(c for c in arc.cases if c.name == "Q_fall")
    probe = search.Search(0, arc, case, 18.6, stimulus.timeline(cell, arc, case, 18.6, corner))
    reference, late = _bench(kit, tmp_path, cell, corner, probe, [51.0])
    delay, wide = late.figures["q_dq"] * 1e12, reference.figures["q_dq"] * 1e12
    print(f"Q falls {delay:.1f} ps after GATE opens at 51 ps, {wide:.1f} ps for a wide pulse")
    assert late.figures["q_ve"] < 0.1 * corner.vdd and late.figures["q_pk"] < 0.1 * corner.vdd
    assert late.criterion == "pushout" and delay > 1.5 * wide


SKEW_CELL = "sg13g2_dfrbp_2"
SKEW_DECK = CASES / "second_simulation" / "plain_reset_release.sp"
SKEW_RESULTS = ROOT / "results" / "typ" / f"{SKEW_CELL}.json"

# recovery releases RESET_B before the clock edge, removal after it
RELEASE_SIGN = {"recovery": -1, "removal": 1}
REFERENCE_SKEW_PS = 800.0

# pass criteria of the architecture, typed here so that the characteriser's own figures are not reused
PUSHOUT_SHARE = 1.1
RAIL_SHARE = 0.1
BUILT_TOLERANCE_PS = 0.01


def _written_skew(corner, kind):
    """The written value at the smallest slews on both pins, from the committed results file."""
    results = liberty_writer.read_results(SKEW_RESULTS, corner)
    table = next(t for t in results["recovery_removal"] if (t["pin"], t["kind"]) == ("RESET_B", kind))
    smallest = corner.kit_slews_ps[0]
    row = table["constrained_slews_ps"].index(smallest)
    column = table["related_slews_ps"].index(smallest)
    return table["values_ps"][row][column]


def _release_case(kind):
    """The plan's case, refused unless its writes are the ones the plain deck plays."""
    case = cells.cell(SKEW_CELL).skew(f"RESET_B_{kind}").cases[0]
    assert (case.start["RESET_B"], case.start["CLK"]) == (1, 0), case
    assert [pin for pin, _ in case.writes] == ["RESET_B", "D"] and case.writes[0][1] == 0, case
    return case


def _skew_trials(kit, corner, folder, kind, skews_ps):
    case = _release_case(kind)
    ramp = deck.seconds(stimulus.ramp_ps(corner.kit_slews_ps[0], corner))
    text = deck.fill(SKEW_DECK.read_text(), header=deck.header(kit, corner, kit.netlist), sign=RELEASE_SIGN[kind],
                     write_ramp=ramp, release_ramp=ramp, clock_ramp=ramp, d_start=case.start["D"],
                     d_written=case.writes[1][1], vmid=f"{corner.vdd * corner.delay_fraction:g}",
                     skews=" ".join(f"{s:.4f}p" for s in skews_ps))
    output = ngspice.run(text, folder, kit, f"plain_{kind}")
    trials = []
    for line in output.splitlines():
        fields = dict(re.findall(r"(\w+)=(\S+)", line))
        if line.startswith("plain skew="):
            trials.append({"built_ps": float(fields["built"]) * 1e12, "outputs": {}})
        elif line.startswith("plain output="):
            trials[-1]["outputs"][fields["output"].upper()] = {
                k: float(v) * (1e12 if k == "delay" else 1.0) for k, v in fields.items() if k != "output"}
    assert len(trials) == len(skews_ps) and all(set(t["outputs"]) == {"Q", "Q_N"} for t in trials), output
    return case, trials


def _failures(case, trial, reference, corner):
    """What the plain judge finds wrong with one trial; nothing when the trial passes."""
    vmid = corner.vdd * corner.delay_fraction
    found = []
    for pin, final in case.after.items():
        figures = trial["outputs"][pin]
        if (figures["before"] > vmid) != bool(case.before[pin]):
            found.append(f"{pin} is not {case.before[pin]} before the edges")
        if (figures["end"] > vmid) != bool(final):
            found.append(f"{pin} ends at {figures['end']:.3f} V")
        elif final != case.before[pin]:
            limit = PUSHOUT_SHARE * reference["outputs"][pin]["delay"]
            if figures["delay"] > limit:
                found.append(f"{pin} switches {figures['delay']:.2f} ps after CLK, later than {limit:.2f} ps")
        elif pin in case.quiet:
            stray = figures["high"] if final == 0 else corner.vdd - figures["low"]
            if stray > RAIL_SHARE * corner.vdd:
                found.append(f"{pin} leaves its rail by {stray:.3f} V")
    return found


@pytest.fixture(scope="module")
def skew_runs(kit, tmp_path_factory):
    """Per kind: the written skew, the reference trial, the trial at the written skew and the one 5 ps smaller."""
    corner = kit.corner("typ")
    runs = {}
    for kind in RELEASE_SIGN:
        written = _written_skew(corner, kind)
        skews = [REFERENCE_SKEW_PS, written, written - limits.SKEW_BOUND_PS]
        case, trials = _skew_trials(kit, corner, tmp_path_factory.mktemp(kind), kind, skews)
        reference, at_written, smaller = trials
        runs[kind] = {"skews": skews, "case": case, "trials": trials, "reference": reference,
                      "written": (written, _failures(case, at_written, reference, corner)),
                      "smaller": (written - limits.SKEW_BOUND_PS, _failures(case, smaller, reference, corner))}
    return runs


@pytest.mark.parametrize("kind", list(RELEASE_SIGN))
def test_plain_deck_builds_the_asked_skew_so_a_sign_swapped_deck_fails(skew_runs, kind):
    run = skew_runs[kind]
    assert [t["built_ps"] for t in run["trials"]] == pytest.approx(run["skews"], abs=BUILT_TOLERANCE_PS)


def test_recovery_reference_captures_so_a_dead_deck_fails(kit, skew_runs):
    run = skew_runs["recovery"]
    assert _failures(run["case"], run["reference"], run["reference"], kit.corner("typ")) == []


def test_recovery_captures_at_the_written_skew_so_a_swapped_sign_or_edge_fails(skew_runs):
    written, failures = skew_runs["recovery"]["written"]
    assert failures == [], f"recovery fails at the written {written:.3f} ps"


def test_recovery_misses_five_ps_smaller_so_a_pessimistic_table_fails(skew_runs):
    smaller, failures = skew_runs["recovery"]["smaller"]
    assert failures, f"recovery still captures at {smaller:.3f} ps, 5 ps below the written value"


def test_removal_keeps_the_reset_at_the_written_skew_so_an_optimistic_table_fails(skew_runs):
    written, failures = skew_runs["removal"]["written"]
    assert failures == [], f"removal fails at the written {written:.3f} ps"


def test_removal_captures_five_ps_smaller_so_a_swapped_sign_or_edge_fails(skew_runs):
    smaller, failures = skew_runs["removal"]["smaller"]
    assert failures, f"removal still keeps the reset at {smaller:.3f} ps, 5 ps below the written value"


def _latch_data(kit, corner, tmp_path, new, skews_ps):
    """Q's end, its extremes after 1.5 ns and the D to Q delay for each skew of D before GATE falls."""
    ramp = stimulus.ramp_ps(corner.kit_slews_ps[0], corner)
    half = corner.vdd * corner.delay_fraction
    text = deck.fill((CASES / "plain_latch_data.sp").read_text(), header=deck.header(kit, corner, kit.netlist),
                     ramp=deck.seconds(ramp), new=new, half=f"{half:.6g}", half_ramp=deck.seconds(ramp / 2),
                     skews=" ".join(f"{s:.4f}p" for s in skews_ps))
    output = ngspice.run(text, tmp_path, kit, "plain")
    found = re.findall(r"^plain skew=(\S+) q_end=(\S+) q_low=(\S+) q_high=(\S+) dq=(\S+)$", output, re.M)
    assert len(found) == len(skews_ps)
    return [{"end": float(end), "low": float(low), "high": float(high), "delay_ps": float(dq) * 1e12}
            for _, end, low, high, dq in found]


def _written_check(corner, kind, table):
    path = ROOT / "results" / corner / "sg13g2_dlhq_1.checks.json"
    results = json.loads(path.read_text())
    arc = next(a for a in results["setup_hold"] if (a["pin"], a["kind"], a["table"]) == ("D", kind, table))
    assert arc["constrained_slews_ps"][0] == arc["related_slews_ps"][0] == 18.6
    return arc["values_ps"][0][0]


def test_latch_setup_captures_at_the_written_skew_and_misses_five_ps_less(kit, tmp_path):
    """D rising before GATE falls on sg13g2_dlhq_1 at typ and 18.6 ps: the written setup keeps the
    D to Q delay within a tenth of its wide reference, 5 ps less does not, and the same skew on the
    other side of the closing edge never reaches Q, so a swapped sign or edge fails."""
    corner = kit.corner("typ")
    written = _written_check("typ", "setup", "rise_constraint")
    wide, at, less, after = _latch_data(kit, corner, tmp_path, 1, [500.0, written, written - 5.0, -written])
    half = corner.vdd * corner.delay_fraction
    assert wide["end"] > half and 0 < wide["delay_ps"]
    assert at["end"] > half and at["delay_ps"] <= search.PUSHOUT_FACTOR * wide["delay_ps"], at
    assert less["end"] < half or less["delay_ps"] > search.PUSHOUT_FACTOR * wide["delay_ps"], less
    assert after["end"] < half


def test_latch_hold_keeps_q_a_ps_past_the_written_skew_and_not_five_ps_short(kit, tmp_path):
    """D falling near the fall of GATE on sg13g2_dlhq_1 at typ and 18.6 ps, Q holding 1: 1 ps past the
    written hold Q stays within a tenth of the swing of its rail, and 5 ps short of it Q leaves it.

    The written hold is the passing end of a 0.5 ps bracket, and this deck writes the latch 1.7 ns
    closer to the tested edges than the characteriser does. Its own threshold lay between 33.7 and
    33.9 ps before the closing edge, within 0.3 ps of the written -33.97 ps, so it gets 1 ps."""
    corner = kit.corner("typ")
    written = _written_check("typ", "hold", "fall_constraint")

    # hold counts D after the closing edge, the deck's skew D before it
    at, less = _latch_data(kit, corner, tmp_path, 0, [-(written + 1.0), -(written - 5.0)])
    rail = (1 - search.SETTLED_SHARE) * corner.vdd
    assert at["low"] >= rail, at
    assert less["low"] < rail, less

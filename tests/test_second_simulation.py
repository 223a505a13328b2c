"""Second simulations of the written pulse widths, in plain decks that share no stimulus or judge
with the characteriser, and the bench's cross-check against the sign-off's pulse case (R1)."""

import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from degrade_correlator import cells, deck, ngspice, search, stimulus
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

import dataclasses

import pytest
from spicelib import RawRead

from degrade_correlator import cells, ngspice, stimulus
from degrade_correlator.kit import Kit
from degrade_correlator.stimulus import StimulusError


@pytest.fixture(scope="module")
def corner():
    return Kit().corner("typ")


def _line(cell_name, arc_name, case_name, slew, corner):
    cell = cells.cell(cell_name)
    arc = cell.arc(arc_name)
    case = next(c for c in arc.cases if c.name == case_name)
    return stimulus.timeline(cell, arc, case, slew, corner)


def test_ramp_lasts_slew_over_share_between_thresholds(corner):
    assert stimulus.ramp_ps(18.6, corner) == pytest.approx(31.0)
    assert stimulus.floor_ps(516.36, corner) == pytest.approx(860.6)


@pytest.mark.parametrize("arc, case", [("CLK_high", "Q_rise"), ("CLK_low", "Q_fall"), ("RESET_B_low", "Q_fall_CLK1_D0")])
def test_built_pulse_measures_the_width_between_crossings(corner, arc, case):
    line = _line("sg13g2_dfrbp_2", arc, case, 18.6, corner)
    for width in (31.0, 47.29, 55.29, 400.0):
        assert stimulus.check(line, width, corner.vdd) == pytest.approx(width, abs=1e-9)


def test_width_is_not_the_flat_top(corner):
    line = _line("sg13g2_dlhq_1", "GATE_high", "Q_fall", 18.6, corner)
    corners = stimulus.points(line.start["GATE"], line.edges["GATE"], 52.0, corner.vdd)
    top = [t for t, v in corners if v == corner.vdd and t >= line.open_ps]
    assert top[1] - top[0] == pytest.approx(52.0 - 31.0)
    assert stimulus.measured_width(line, 52.0, corner.vdd) == pytest.approx(52.0)


def test_pulse_below_full_swing_is_refused(corner):
    line = _line("sg13g2_dlhq_1", "GATE_high", "Q_fall", 18.6, corner)
    with pytest.raises(StimulusError, match="full-swing"):
        stimulus.check(line, 30.9, corner.vdd)


def test_pulse_whose_edges_differ_is_refused(corner):
    line = _line("sg13g2_dlhq_1", "GATE_high", "Q_fall", 18.6, corner)
    edges = list(line.edges["GATE"])
    edges[-1] = dataclasses.replace(edges[-1], ramp_ps=edges[-1].ramp_ps * 2)
    bent = dataclasses.replace(line, edges=dict(line.edges, GATE=tuple(edges)))
    with pytest.raises(StimulusError, match="measures"):
        stimulus.check(bent, 60.0, corner.vdd)


def test_write_that_changes_nothing_is_refused(corner):
    cell = cells.cell("sg13g2_dlhq_1")
    arc = cell.arc("GATE_high")
    case = dataclasses.replace(arc.cases[0], writes=(("GATE", 1), ("GATE", 1), ("GATE", 0)))
    with pytest.raises(StimulusError, match="leaves GATE"):
        stimulus.timeline(cell, arc, case, 18.6, corner)


def test_pulse_from_the_wrong_level_is_refused(corner):
    cell = cells.cell("sg13g2_dlhq_1")
    arc = cell.arc("GATE_high")
    case = dataclasses.replace(arc.cases[0], writes=(("GATE", 1),))
    with pytest.raises(StimulusError, match="is not 0 before a high pulse"):
        stimulus.timeline(cell, arc, case, 18.6, corner)


def test_unused_slots_sit_far_past_the_run(corner):
    lines = [_line("sg13g2_dfrbp_2", "CLK_high", "Q_rise", 18.6, corner),
             _line("sg13g2_dfrbp_2", "RESET_B_low", "Q_fall_CLK1_D1", 18.6, corner)]
    counts = stimulus.slot_count(lines)
    assert counts == {"CLK": 4, "D": 1, "RESET_B": 2}
    values = stimulus.slot_values(lines[1], counts)
    assert values["CLK_t2"] >= stimulus.FAR_PS
    assert values["CLK_v2"] == values["CLK_v1"] == 1


def test_ngspice_plays_the_pulse_that_was_asked(corner, tmp_path):
    """The slot sources run in ngspice, and the raw file's crossings give the width asked for."""
    kit = Kit()
    line = _line("sg13g2_dfrbp_2", "CLK_low", "Q_rise", 18.6, corner)
    counts = stimulus.slot_count([line])
    values = stimulus.slot_values(line, counts)
    width = 47.29
    text = "\n".join([
        "slot sources alone",
        f".param vdd={corner.vdd:g} w={width}p",
        ".param " + " ".join(f"{k}={v}" for k, v in values.items()),
        *stimulus.source_lines(counts),
        ".control",
        "set num_threads=1",
        f"tran 0.1p {line.close_end_ps(width) + 100:.3f}p 0 1p",
        "write pulse.raw",
        ".endc",
        ".end",
    ])
    ngspice.run(text, tmp_path, kit, "pulse")
    raw = RawRead(str(tmp_path / "pulse.raw"))
    time = raw.get_trace("time").get_wave()
    clock = raw.get_trace("v(clk)").get_wave()
    corners = list(zip([abs(t) * 1e12 for t in time], clock))
    found = [t for t, sense in stimulus.crossings(corners, corner.vdd / 2) if t > line.open_ps - 1]
    assert len(found) == 2
    assert found[1] - found[0] == pytest.approx(width, abs=0.05)


@pytest.mark.parametrize("stretch, refused", [(0.018, False), (0.022, True)])
def test_width_tolerance_just_either_side(corner, stretch, refused):
    """A longer closing ramp moves its 50 % crossing by half the stretch."""
    line = _line("sg13g2_dlhq_1", "GATE_high", "Q_fall", 18.6, corner)
    edges = list(line.edges["GATE"])
    edges[-1] = dataclasses.replace(edges[-1], ramp_ps=edges[-1].ramp_ps + stretch)
    bent = dataclasses.replace(line, edges=dict(line.edges, GATE=tuple(edges)))
    if refused:
        with pytest.raises(StimulusError, match="measures"):
            stimulus.check(bent, 60.0, corner.vdd)
    else:
        assert stimulus.check(bent, 60.0, corner.vdd) == pytest.approx(60.0 + stretch / 2)


@pytest.mark.parametrize("kind, edge", [("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0)])
def test_gate_check_skew_is_taken_on_the_pins_own_edge(corner, kind, edge):
    cell = cells.cell("sg13g2_slgcp_1")
    arc = next(a for a in cells.GATE_CHECKS if (a.pin, a.kind, a.edge) == ("GATE", kind, edge))
    line = stimulus.skew_timeline(cell, arc, arc.cases[0], 100.0, 300.0, corner)
    assert line.edge == edge and line.factor == (-1 if kind == "setup" else 1)
    for skew in (-40.0, 0.0, 25.0):
        assert stimulus.check_skew(line, skew, corner.vdd) == pytest.approx(skew, abs=1e-9)

    # the pin's 50 % crossing leads CLK's by the skew for setup and trails it for hold
    corners = stimulus.points(line.start["GATE"], line.edges["GATE"], 25.0, corner.vdd)
    crossing, sense = stimulus.crossings(corners, corner.vdd / 2)[-1]
    assert sense == ("rise" if edge else "fall")
    assert (line.related_mid_ps() - crossing) * line.factor == pytest.approx(-25.0)


def test_gate_check_refuses_a_pin_already_at_its_new_level(corner):
    cell = cells.cell("sg13g2_slgcp_1")
    arc = next(a for a in cells.GATE_CHECKS if (a.pin, a.kind, a.edge) == ("GATE", "setup", 1))
    case = arc.cases[0]
    wrong = cells.Case(case.name, {**case.start, "GATE": 1}, case.writes, case.before, case.after, case.launch)
    with pytest.raises(stimulus.StimulusError, match="GATE is not 0"):
        stimulus.skew_timeline(cell, arc, wrong, 100.0, 300.0, corner)


@pytest.mark.parametrize("name, related, sense", [
    ("sg13g2_dlhq_1", "GATE", "fall"), ("sg13g2_dllrq_1", "GATE_N", "rise"), ("sg13g2_dfrbpq_1", "CLK", "rise"),
    ("sg13g2_sdfbbp_1", "CLK", "rise")])
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_data_check_times_the_edge_that_closes_the_cell(corner, name, related, sense, kind):
    cell = cells.cell(name)
    arcs = cells.DATA_CHECKS.get(name) or cell.skews
    arc = next(a for a in arcs if a.name == f"D_{kind}_rise")
    assert arc.related == related and arc.timing_type == f"{kind}_{'rising' if sense == 'rise' else 'falling'}"
    line = stimulus.skew_timeline(cell, arc, arc.cases[0], 100.0, 300.0, corner)
    corners = stimulus.points(line.start[related], line.edges[related], 30.0, corner.vdd)
    assert stimulus.crossings(corners, corner.vdd / 2)[-1][1] == sense
    for skew in (-60.0, 0.0, 30.0):
        assert stimulus.check_skew(line, skew, corner.vdd) == pytest.approx(skew, abs=1e-9)

    # D leads the closing edge by the skew for setup and trails it for hold
    data = stimulus.points(line.start["D"], line.edges["D"], 30.0, corner.vdd)
    crossing, _ = stimulus.crossings(data, corner.vdd / 2)[-1]
    assert (line.related_mid_ps() - crossing) * (1 if kind == "setup" else -1) == pytest.approx(30.0)


def test_data_check_refuses_an_enable_already_closed(corner):
    cell = cells.cell("sg13g2_dlhq_1")
    arc = cell.skew("D_setup_rise")
    case = arc.cases[0]
    closed = cells.Case(case.name, case.start, (), case.before, case.after, case.launch)
    with pytest.raises(stimulus.StimulusError, match="GATE is not 1"):
        stimulus.skew_timeline(cell, arc, closed, 100.0, 300.0, corner)


def test_falling_related_edge_is_measured_on_its_fall(corner):
    cell = cells.cell("sg13g2_dlhq_1")
    arc = cell.skew("D_hold_fall")
    line = stimulus.skew_timeline(cell, arc, arc.cases[0], 18.6, 516.36, corner)
    assert stimulus.check_skew(line, 10.0, corner.vdd) == pytest.approx(10.0, abs=1e-9)

    # read on a rise, the skew would be taken from the write that opened the latch
    rising = dataclasses.replace(line, related_edge=1)
    with pytest.raises(stimulus.StimulusError, match="measures"):
        stimulus.check_skew(rising, 10.0, corner.vdd)

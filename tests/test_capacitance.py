import math
from pathlib import Path

import pytest

from degrade_correlator import capacitance, deck, ngspice
from degrade_correlator.capacitance import CapacitanceError
from degrade_correlator.kit import Kit

CASES = Path(__file__).parent / "cases"
NAMES = ["cap_d_gate0_rise", "cap_d_gate0_fall"]

# The half-swing point falls on the switching threshold of the input inverter, where its
# Miller charge arrives. With a few megohm or less the delay still depends on how fast the pin
# crosses that point, so it does not double with R, and at 10 kohm it reads a third low.
RESISTANCE = 10e6
EDGE_START_PS = 100.0
EDGE_PS = 1.0
STOP_PS = 60000.0
TOLERANCE = 0.30


@pytest.fixture(scope="module")
def kit():
    ngspice.version()
    return Kit()


def test_parser_reads_every_figure():
    output = "cap_d_gate0_rise = 2.5e-15\nnoise\ncap_d_gate0_fall = 2.6e-15\n"
    assert capacitance.read_figures(output, NAMES) == {"cap_d_gate0_rise": 2.5e-15, "cap_d_gate0_fall": 2.6e-15}


def test_parser_fails_on_a_missing_line():
    with pytest.raises(CapacitanceError, match="cap_d_gate0_fall"):
        capacitance.read_figures("cap_d_gate0_rise = 2.5e-15\n", NAMES)


@pytest.mark.parametrize("garbled", ["2.6e-15x", "2.6.1e-15", "nan", "", "--"])
def test_parser_fails_on_a_garbled_line(garbled):
    output = f"cap_d_gate0_rise = 2.5e-15\ncap_d_gate0_fall = {garbled}\n"
    with pytest.raises(CapacitanceError, match="garbled"):
        capacitance.read_figures(output, NAMES)


@pytest.mark.parametrize("value", ["0", "-2.6e-15"])
def test_parser_fails_on_a_figure_that_is_not_positive(value):
    output = f"cap_d_gate0_rise = 2.5e-15\ncap_d_gate0_fall = {value}\n"
    with pytest.raises(CapacitanceError, match="not positive"):
        capacitance.read_figures(output, NAMES)


def test_parser_fails_on_a_figure_printed_twice():
    output = "cap_d_gate0_rise = 2.5e-15\ncap_d_gate0_fall = 2.6e-15\ncap_d_gate0_rise = 2.5e-15\n"
    with pytest.raises(CapacitanceError, match="twice"):
        capacitance.read_figures(output, NAMES)


def test_rc_delay_agrees_with_the_charge(kit, tmp_path):
    corner = kit.corner("typ")
    measured = capacitance.measure("sg13g2_dlhq_1", kit, corner, tmp_path / "charge", netlist=kit.netlist)

    text = deck.fill(
        (CASES / "rc_capacitance.sp").read_text(),
        header=deck.header(kit, corner, kit.netlist),
        edge_start=deck.seconds(EDGE_START_PS),
        edge_end=deck.seconds(EDGE_START_PS + EDGE_PS),
        resistance=f"{RESISTANCE:g}",
        resistance_double=f"{2 * RESISTANCE:g}",
        load=f"{capacitance.smallest_load_f(corner):g}",
        half=f"{corner.vdd / 2:g}",
        step=deck.seconds(1.0),
        stop=deck.seconds(STOP_PS),
        max_step=deck.seconds(deck.MAX_STEP_PS),
    )
    output = ngspice.run(text, tmp_path / "rc", kit, "rc_capacitance")
    delays = ngspice.values(output, ["delay_single", "delay_double"])
    rc_capacitance_f = delays["delay_single"] / (RESISTANCE * math.log(2))

    # the delay must scale with R, or something other than R times C sets it
    assert delays["delay_double"] / delays["delay_single"] == pytest.approx(2.0, rel=0.03)
    assert RESISTANCE * rc_capacitance_f > 1000 * EDGE_PS * 1e-12
    assert rc_capacitance_f / 1e-15 == pytest.approx(measured["D"]["rise"], rel=TOLERANCE)


def test_flop_pins_are_positive_and_bounded(kit, tmp_path):
    measured = capacitance.measure("sg13g2_dfrbp_2", kit, kit.corner("typ"), tmp_path)

    assert set(measured) == {"CLK", "D", "RESET_B"}
    for pin, figures in measured.items():
        assert figures["states"] == 4, pin
        assert figures["min"] > 0, pin
        assert figures["min"] <= figures["rise"] <= figures["max"], pin
        assert figures["min"] <= figures["fall"] <= figures["max"], pin


def test_no_two_inputs_ramp_at_once():
    """Simultaneous edges on sg13g2_sdfbbp_1 stopped ngspice with a time step too small."""
    inputs = ("CLK", "D", "RESET_B", "SCD", "SCE", "SET_B")
    edges, windows, _ = capacitance.schedule(inputs, capacitance.points(inputs), 31.0, 1000.0)
    ramps = sorted((start, end, pin) for pin, corners in edges.items()
                   for (start, _), (end, _) in zip(corners[1::2], corners[2::2]))
    for (_, end, pin), (start, _, other) in zip(ramps, ramps[1:]):
        assert start >= end, f"{pin} and {other} ramp at once near {start} ps"
    for pin, direction, start, end in windows.values():
        assert all(not start < edge_start < end for edge_start, _, other in ramps if other != pin)

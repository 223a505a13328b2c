from pathlib import Path

import pytest

from degrade_correlator import capacitance, deck, ngspice
from degrade_correlator.capacitance import CapacitanceError
from degrade_correlator.kit import Kit

CASES = Path(__file__).parent / "cases"
NAMES = ["cap_d_gate0_rise", "cap_d_gate0_fall"]
REFERENCES = (1.0, 2.0, 4.0)
DELAYS = (10.0, 13.0, 21.0)

EDGE_PS = 1000.0
STOP_PS = 3000.0
AGREEMENT = 0.005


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


@pytest.mark.parametrize("delay,expected", [(11.5, 1.5), (19.0, 3.5), (10.0, 1.0), (21.0, 4.0), (13.0, 2.0)])
def test_matched_capacitance_reads_between_references(delay, expected):
    assert capacitance.matched_ff(REFERENCES, DELAYS, delay) == pytest.approx(expected)


@pytest.mark.parametrize("delay", [9.99, 21.01])
def test_delay_just_past_the_references_fails(delay):
    with pytest.raises(CapacitanceError, match="outside the references"):
        capacitance.matched_ff(REFERENCES, DELAYS, delay)


@pytest.mark.parametrize("delays", [(10.0, 13.0, 12.0), (13.0, 10.0, 21.0), (10.0, 10.0, 21.0)])
def test_references_whose_delay_does_not_rise_fail(delays):
    with pytest.raises(CapacitanceError, match="does not exceed"):
        capacitance.matched_ff(REFERENCES, delays, 20.0)


def test_references_without_their_delays_fail():
    with pytest.raises(CapacitanceError, match="3 references with 2 delays"):
        capacitance.matched_ff(REFERENCES, DELAYS[:2], 11.0)


def test_plain_capacitor_of_the_written_value_gives_the_delay_into_the_pins(kit, tmp_path):
    """A second simulation: the fit's driver into four copies of A of sg13g2_inv_2, without the
    references, against the driver into one capacitor of four times the matched value."""
    corner = kit.corner("typ")
    measured = capacitance.measure("sg13g2_inv_2", kit, corner, tmp_path / "fit", netlist=kit.netlist)["A"]
    assert measured["rise"] != pytest.approx(measured["fall"], rel=0.02)

    drive = capacitance.fit(corner)
    bare = capacitance.Drive(drive.driver, drive.fanout, drive.slew_ps)
    windows, delays = capacitance.delays_ps("sg13g2_inv_2", "A", kit, corner, tmp_path / "pins", bare,
                                            netlist=kit.netlist)
    pins = {direction: delays[window][0] for window, (_, direction, _, _) in windows.items()}

    # the fit's largest step, so that only the load differs
    ramp_ps = drive.slew_ps / corner.slew_fraction
    largest_step_ps = min(deck.MAX_STEP_PS, ramp_ps / 10)
    for direction in capacitance.DIRECTIONS:
        text = deck.fill(
            (CASES / "plain_load.sp").read_text(),
            header=deck.header(kit, corner, kit.netlist),
            fall_start=deck.seconds(EDGE_PS),
            fall_end=deck.seconds(EDGE_PS + ramp_ps),
            rise_start=deck.seconds(2 * EDGE_PS),
            rise_end=deck.seconds(2 * EDGE_PS + ramp_ps),
            load=f"{drive.fanout * measured[direction] * 1e-15:g}",
            half=f"{corner.vdd * corner.delay_fraction:g}",
            step=deck.seconds(1.0),
            stop=deck.seconds(STOP_PS),
            max_step=deck.seconds(largest_step_ps),
        )
        plain = ngspice.values(ngspice.run(text, tmp_path / direction, kit, "plain"), [direction])[direction] / 1e-12
        print(f"{direction}: {pins[direction]:.3f} ps into the pins, {plain:.3f} ps into "
              f"{drive.fanout} x {measured[direction]:.4f} fF")
        assert plain == pytest.approx(pins[direction], rel=AGREEMENT), direction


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


def test_levels_that_no_state_holds_fail(kit, tmp_path):
    drive = capacitance.Drive("sg13g2_inv_2", 1, 18.6)
    with pytest.raises(CapacitanceError, match="no state holds"):
        capacitance.delays_ps("sg13g2_dfrbp_2", "CLK", kit, kit.corner("typ"), tmp_path, drive,
                              levels={"RESET_B": 2})


def test_unknown_pin_fails(kit, tmp_path):
    drive = capacitance.Drive("sg13g2_inv_2", 1, 18.6)
    with pytest.raises(CapacitanceError, match="has no input SET_B"):
        capacitance.delays_ps("sg13g2_dfrbp_2", "SET_B", kit, kit.corner("typ"), tmp_path, drive)

"""The written pin capacitances against drivers and fan-outs that the fit never used.

The fit puts sg13g2_inv_2 into four copies of the pin at 516.36 ps. Here the same pins hang behind
one sg13g2_inv_2 at 18.6 ps and at 1.263 ns, and behind sg13g2_buf_4 with fan-out 8 at 18.6 ps, in
the states of the other inputs. The driver's delay that our tables give at the written
capacitance must agree with ngspice within 5 % or 2 ps.
"""

import functools
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from degrade_correlator import capacitance, limits, ngspice, tables
from degrade_correlator.kit import Kit

ROOT = Path(__file__).resolve().parent.parent
# every clock pin, and the other pins that the sign-off's charge comparison fails
PINS = (
    ("sg13g2_dfrbp_2", "CLK"), ("sg13g2_dfrbpq_1", "CLK"), ("sg13g2_sdfbbp_1", "CLK"), ("sg13g2_slgcp_1", "CLK"),
    ("sg13g2_dlhq_1", "GATE"), ("sg13g2_dllrq_1", "GATE_N"), ("sg13g2_buf_4", "A"), ("sg13g2_inv_2", "A"),
    ("sg13g2_dlhq_1", "D"), ("sg13g2_dllrq_1", "D"), ("sg13g2_sdfbbp_1", "RESET_B"),
)

# Pins of sg13g2_sdfbbp_1 are checked in 4 of their 32 states, which keeps CI short.
LEVELS = {
    ("sg13g2_sdfbbp_1", "CLK"): {"RESET_B": 1, "SET_B": 1, "SCE": 0},
    ("sg13g2_sdfbbp_1", "RESET_B"): {"SET_B": 1, "SCE": 0, "SCD": 0},
}
PS_PER_NS = 1000.0
FF_PER_PF = 1000.0


@pytest.fixture(scope="module")
def kit():
    ngspice.version()
    return Kit()


@functools.lru_cache(maxsize=None)
def library(corner):
    return parse_liberty((ROOT / "liberty" / f"sg13g2_dc_{corner}.lib").read_text())


def _pin(lib, cell, pin):
    found = [p for p in lib.get_groups("cell", cell)[0].get_groups("pin") if str(p.args[0]).strip('"') == pin]
    assert len(found) == 1, f"{cell} {pin}"
    return found[0]


def table_delay_ps(lib, driver, output, direction, slew_ps, load_ff):
    timing = _pin(lib, driver, output).get_groups("timing")
    assert len(timing) == 1, f"{driver} {output}"
    group = timing[0].get_groups(f"cell_{direction}")[0]
    index_1 = [v * PS_PER_NS for v in group.get_array("index_1")[0]]
    index_2 = [v * FF_PER_PF for v in group.get_array("index_2")[0]]
    values = (group.get_array("values") * PS_PER_NS).tolist()
    return tables.interpolate_2d(index_1, index_2, values, slew_ps, load_ff)


def drives(corner):
    smallest, _, slowest, _ = corner.kit_slews_ps
    assert capacitance.fit(corner).slew_ps not in (smallest, slowest)
    return [capacitance.Drive("sg13g2_inv_2", 1, smallest), capacitance.Drive("sg13g2_inv_2", 1, slowest),
            capacitance.Drive("sg13g2_buf_4", 8, smallest)]


@pytest.mark.parametrize("corner_name", ["typ", "slow", "fast"])
@pytest.mark.parametrize("cell_name,pin", PINS)
def test_driver_delay_agrees_on_unseen_fanouts(kit, tmp_path, corner_name, cell_name, pin):
    corner = kit.corner(corner_name)
    lib = library(corner_name)
    written = {direction: float(_pin(lib, cell_name, pin).get(f"{direction}_capacitance")) * FF_PER_PF
               for direction in capacitance.DIRECTIONS}
    bound = limits.arc_bound()

    misses = []
    worst = 0.0
    for drive in drives(corner):
        folder = tmp_path / f"{drive.driver}_{drive.fanout}_{drive.slew_ps:g}"
        windows, delays = capacitance.delays_ps(cell_name, pin, kit, corner, folder, drive, netlist=kit.netlist,
                                                levels=LEVELS.get((cell_name, pin)))
        for window, (_, direction, _, _) in windows.items():
            spice = delays[window][0]
            table = table_delay_ps(lib, drive.driver, drive.output(), direction, drive.slew_ps,
                                   drive.fanout * written[direction])
            worst = max(worst, abs(table - spice) / limits.allowed_ps(spice, bound))
            if abs(table - spice) > limits.allowed_ps(spice, bound):
                misses.append(f"{drive.driver} x{drive.fanout} at {drive.slew_ps:g} ps, {window}: "
                              f"table {table:.2f} ps, ngspice {spice:.2f} ps")
    print(f"{cell_name} {pin} {corner_name}: worst error {worst:.2f} of the bound")
    assert not misses, "; ".join(misses)

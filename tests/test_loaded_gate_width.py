"""The clock gate's CLK high width with a real load on GCLK, against the written library.

GCLK of sg13g2_slgcp_1 always drives clock pins, and the high pulse must reach 90 % of the swing
there, so the width the library gives must hold at a loaded GCLK too.
"""

import dataclasses
from pathlib import Path

import pytest

from degrade_correlator import cells, library_check, limits, search, stimulus
from degrade_correlator.kit import Kit
from degrade_correlator.session import Session

ROOT = Path(__file__).resolve().parent.parent
CELL = "sg13g2_slgcp_1"
ARC = "CLK_high"
SLEW_PS = 18.6
# four GATE pins of sg13g2_dlhq_1 and a short wire
LOAD_FF = 20.0


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.mark.parametrize("corner_name", ["typ", "slow", "fast"])
def test_gate_width_holds_with_gclk_loaded(kit, tmp_path, corner_name):
    table = library_check.read_table(ROOT / "liberty" / f"sg13g2_dc_{corner_name}.lib", CELL, ARC)
    written = table.width(SLEW_PS, LOAD_FF)

    # The whole session holds the load in its deck, and the plan is stripped of the load axis so that
    # no search alters it, which makes this a second simulation beside the characteriser's.
    planned = cells.cell(CELL)
    cell = dataclasses.replace(planned, arcs=tuple(dataclasses.replace(a, output=None) for a in planned.arcs))
    corner = kit.corner(corner_name)
    arc = cell.arc(ARC)
    case = arc.cases[0]
    ports, subcircuit = kit.subcircuit(CELL)
    text = search.session_deck(cell, corner, kit, kit.netlist, ports, LOAD_FF)
    line = stimulus.timeline(cell, arc, case, SLEW_PS, corner)
    found = search.Search(0, arc, case, SLEW_PS, line, 0.0)
    with Session(text, tmp_path, kit, name="loaded", tail=(search.TAIL_DECK, search.tail_deck(text))) as session:
        commands = search.round_commands(cell, corner, [found], nodes=search.ic_nodes(cell, ports, subcircuit))
        assert "cload" not in commands
        output = session.run(commands)
    _, [outcome] = search.parse(output, [found], corner)

    allowed = limits.allowed_ps(outcome.width_ps, limits.arc_bound())
    assert abs(written - outcome.width_ps) <= allowed, (
        f"{corner_name}: the library gives {written:.2f} ps at {SLEW_PS} ps and {LOAD_FF:g} fF, the cell needs "
        f"{outcome.width_ps:.2f} ps ({outcome.criterion}), allowed {allowed:.2f} ps")

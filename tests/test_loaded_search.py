import re

import pytest

from degrade_correlator import cells, ngspice, search, stimulus
from degrade_correlator.kit import Kit

GATE = "sg13g2_slgcp_1"


@pytest.fixture(scope="module")
def corner():
    return Kit().corner("typ")


def _search(corner, number=0, arc_name="CLK_high", load=None, cell_name=GATE, step=None):
    cell = cells.cell(cell_name)
    arc = cell.arc(arc_name)
    case = arc.cases[0]
    line = stimulus.timeline(cell, arc, case, 18.6, corner)
    found = search.Search(number, arc, case, 18.6, line, 100.0, load_ff=load)
    if step is not None:
        found.max_step_ps = step
    return found


def _block(commands, number):
    """The commands from one search's header to the next one's."""
    start = commands.index(f"* search {number} ")
    end = commands.find("* search ", start + 1)
    return commands[start:] if end < 0 else commands[start:end]


def test_loaded_search_sets_its_load_and_takes_the_nominal_delay_of_its_load(corner):
    commands = search.round_commands(cells.cell(GATE), corner,
                                     [_search(corner, 0, load=23.4), _search(corner, 1, "CLK_low")])
    assert "* nominal delay at 23.4 fF" in commands
    assert "echo nominal load=2.340000e-14 delay=$&dnomload1" in commands
    assert "let dnom = dnomload1\n\n* search 0 " in commands
    assert "let dnom = dnombase\n\n* search 1 " in commands
    assert set(re.findall(r"alter cload_gclk = (\S+)", _block(commands, 0))) == {"2.34e-14"}
    assert set(re.findall(r"alter cload_gclk = (\S+)", _block(commands, 1))) == {"1e-15"}
    assert "alter cload_gclk = 1e-15\ntran" in commands


def test_plain_cell_gets_no_load_lines(corner):
    commands = search.round_commands(cells.cell("sg13g2_dlhq_1"), corner,
                                     [_search(corner, 0, "GATE_high", cell_name="sg13g2_dlhq_1")])
    assert "cload" not in commands and "dnombase" not in commands


def test_a_load_on_an_arc_without_an_output_is_refused(corner):
    with pytest.raises(search.SearchError, match="without a loaded output"):
        search.round_commands(cells.cell(GATE), corner, [_search(corner, 0, "CLK_low", load=23.4)])


@pytest.mark.parametrize("load", [0.0, -1.0])
def test_a_load_that_is_not_positive_is_refused(corner, load):
    with pytest.raises(search.SearchError, match="not positive"):
        search.round_commands(cells.cell(GATE), corner, [_search(corner, 0, load=load)])


def test_searches_at_two_loads_share_no_stretch(corner):
    keys = search.stretch_keys([_search(corner, 0, load=23.4), _search(corner, 1, load=39.0),
                                _search(corner, 2, load=23.4)], search.slot_counts(cells.cell(GATE), corner))
    assert keys[0] == keys[2] != keys[1]


def test_nominal_delays_of_the_loads_are_read():
    output = "nominal delay=7.0e-11\nnominal load=2.340000e-14 delay=1.39233E-10\nnominal load=3.9e-14 delay=1.8E-10\n"
    assert search.load_nominals(output) == {23.4: pytest.approx(139.233), 39.0: pytest.approx(180.0)}


@pytest.mark.parametrize("line", ["nominal load=2.34e-14", "nominal load=2.34e-14 delay=1e-10 extra=1",
                                  "nominal load=x delay=1e-10", "nominal load=2.34e-14 delay=0",
                                  "nominal load=2.34e-14 delay=-1e-12"])
def test_garbled_or_empty_nominal_delay_of_a_load_is_an_error(line):
    with pytest.raises(search.SearchError):
        search.load_nominals(line + "\n")


def test_two_different_nominal_delays_at_one_load_are_an_error():
    with pytest.raises(search.SearchError, match="two nominal delays"):
        search.load_nominals("nominal load=2.34e-14 delay=1.4e-10\nnominal load=2.34e-14 delay=1.5e-10\n")


class _StallingSession:
    def __init__(self, errors):
        self.errors = list(errors)
        self.commands = []

    def run(self, commands, on_line=None):
        self.commands.append(commands)
        if self.errors:
            raise ngspice.NgspiceError(self.errors.pop(0))
        return "output"


def test_round_that_stalls_runs_once_more_at_seven_eighths_of_each_step(corner):
    session = _StallingSession(["ngspice reported in round 1: doAnalyses: TRAN:  Timestep too small; time = 2.575e-09"])
    output, ran = search.run(session, cells.cell(GATE), corner, [_search(corner, 0, load=39.0, step=1.0)])
    assert output == "output" and [found.max_step_ps for found in ran] == [0.875]
    assert "0.875000p" in session.commands[1] and "0.875000p" not in session.commands[0]


def test_round_that_stalls_twice_or_fails_otherwise_is_an_error(corner):
    stall = "Timestep too small; time = 2.575e-09"
    with pytest.raises(ngspice.NgspiceError):
        search.run(_StallingSession([stall, stall]), cells.cell(GATE), corner, [_search(corner, load=39.0)])
    with pytest.raises(ngspice.NgspiceError, match="singular"):
        search.run(_StallingSession(["singular matrix"]), cells.cell(GATE), corner, [_search(corner, load=39.0)])

import re

import pytest

from degrade_correlator import cells, ngspice, search, stimulus
from degrade_correlator.cache import Cache
from degrade_correlator.kit import Kit
from degrade_correlator.ngspice import NgspiceError
from degrade_correlator.search import SearchError
from degrade_correlator.session import Session

RC = """* rc
.param w=100p
v1 a 0 pulse(0 1 0 10p 10p {w} 1n)
r1 a b 1k
c1 b 0 100f
.control
set num_threads=1
set noaskquit
.endc
.end
"""

PROBE = """alterparam w = {width}
reset
tran 1p 500p
meas tran vb find v(b) at=200p
echo value=$&vb
destroy all
"""


@pytest.fixture(scope="module")
def kit():
    ngspice.version()
    return Kit()


def _value(output):
    found = re.findall(r"^value=(\S+)$", output, re.M)
    assert len(found) == 1, output
    return float(found[0])


def test_rounds_share_one_process(kit, tmp_path):
    with Session(RC, tmp_path, kit) as session:
        narrow = _value(session.run(PROBE.format(width="50p")))
        process = session.process.pid
        wide = _value(session.run(PROBE.format(width="300p")))
        assert session.process.pid == process
    assert session.rounds == 2 and session.simulated == 2
    assert 0 < narrow < wide < 1
    assert session.peak_kib > 1000


def test_cached_rounds_start_no_process(kit, tmp_path):
    cache = Cache(tmp_path / "cache")
    with Session(RC, tmp_path / "first", kit, cache=cache) as session:
        first = [session.run(PROBE.format(width=w)) for w in ("50p", "300p")]
    with Session(RC, tmp_path / "first", kit, cache=cache) as session:
        again = [session.run(PROBE.format(width=w)) for w in ("50p", "300p")]
    assert again == first
    assert session.process is None and session.simulated == 0


def test_round_after_a_cached_one_runs_alone(kit, tmp_path):
    cache = Cache(tmp_path / "cache")
    with Session(RC, tmp_path, kit, cache=cache) as session:
        wide = _value(session.run(PROBE.format(width="300p")))
    with Session(RC, tmp_path, kit, cache=cache) as session:
        session.run(PROBE.format(width="300p"))
        narrow = _value(session.run(PROBE.format(width="50p")))
    assert session.simulated == 1 and narrow < wide


def test_process_that_ends_inside_a_round_is_an_error(kit, tmp_path):
    with Session(RC, tmp_path, kit) as session:
        session.run(PROBE.format(width="50p"))
        with pytest.raises(NgspiceError, match=r"ended in round 2 .*abort stop.*session.round2.log"):
            session.run("echo abort stop\nquit\n")


def test_error_line_in_a_round_is_an_error(kit, tmp_path):
    with Session(RC, tmp_path, kit) as session:
        with pytest.raises(NgspiceError, match="parameter 'nothere' not found"):
            session.run("alterparam nothere = 1\n")


def test_round_after_a_reported_error_starts_a_new_process(kit, tmp_path):
    with Session(RC, tmp_path, kit) as session:
        with pytest.raises(NgspiceError, match="parameter 'nothere' not found"):
            session.run("alterparam nothere = 1\n")
        killed = session.process.pid
        value = _value(session.run(PROBE.format(width="300p")))
        assert session.process.pid != killed
    assert 0 < value < 1


def test_deck_without_one_thread_is_refused(kit, tmp_path):
    with pytest.raises(NgspiceError, match="num_threads"):
        Session(RC.replace("set num_threads=1\n", ""), tmp_path, kit)


def _undriven_round(kit, folder, cell_name, arc_name, port, slew, leak=False):
    """One search per case whose judged port is cut from the cell, so only its load holds it,
    with a 1 MOhm leak to ground if asked, which keeps ngspice's matrix from going singular."""
    corner = kit.corner("typ")
    cell = cells.cell(cell_name)
    arc = cell.arc(arc_name)
    ports, _ = kit.subcircuit(cell.name)
    cut = [f"{name}_open" if name == port else name for name in ports]
    text = search.session_deck(cell, corner, kit, kit.netlist, cut, 1.0)
    if leak:
        text = text.replace(".control", f"rleak {port} 0 1meg\n.control", 1)
    probes = [search.Search(number, arc, case, slew, stimulus.timeline(cell, arc, case, slew, corner))
              for number, case in enumerate(arc.cases)]
    with Session(text, folder, kit) as session:
        output = session.run(search.round_commands(cell, corner, probes))
    return search.parse(output, probes, corner)


def test_judged_output_that_is_never_driven_stops_the_nominal_run(kit, tmp_path):
    """R13: with Q of sg13g2_dlhq_1 cut, even the full-swing width at 516 ps must not pass."""
    with pytest.raises(NgspiceError, match="abort nominal delay not measured"):
        _undriven_round(kit, tmp_path, "sg13g2_dlhq_1", "GATE_high", "Q", 516.36)


def test_second_output_that_is_never_driven_stops_the_reference_trial(kit, tmp_path):
    """R13: Q of sg13g2_dfrbp_2 sets the nominal delay, and the cut Q_N stops the reference trial,
    either through its judge or through a delay measure that finds no crossing."""
    with pytest.raises((NgspiceError, SearchError), match="broken search=0 n=1|measure +tq_q_n"):
        _undriven_round(kit, tmp_path, "sg13g2_dfrbp_2", "CLK_high", "Q_N", 516.36, leak=True)


def test_cell_that_works_at_the_full_swing_width_gets_it(kit, tmp_path):
    """R13: at 516 ps sg13g2_dlhq_1 captures at its full-swing width, which is written as input_swing."""
    corner = kit.corner("typ")
    cell = cells.cell("sg13g2_dlhq_1")
    arc = cell.arc("GATE_high")
    ports, _ = kit.subcircuit(cell.name)
    probes = [search.Search(number, arc, case, 516.36, stimulus.timeline(cell, arc, case, 516.36, corner))
              for number, case in enumerate(arc.cases)]
    with Session(search.session_deck(cell, corner, kit, kit.netlist, ports, 1.0), tmp_path, kit) as session:
        output = session.run(search.round_commands(cell, corner, probes))
    _, outcomes = search.parse(output, probes, corner)
    assert [o.criterion for o in outcomes] == ["input_swing", "input_swing"]
    assert [len(o.trials) for o in outcomes] == [2, 2]
    assert outcomes[0].width_ps == pytest.approx(stimulus.floor_ps(516.36, corner), abs=1e-3)

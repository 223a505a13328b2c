import pytest

from degrade_correlator import cells, delay, tables
from degrade_correlator.cells import DelayArc, DelayCase
from degrade_correlator.delay import DelayError, DelayTable, Probe
from degrade_correlator.kit import Kit

VDD = 1.2
# arc bound of the specification, typed here: 5 % or 2 ps, whichever is larger
BOUND = (5.0, 2.0)


@pytest.fixture(scope="module")
def corner():
    corner = Kit().corner("typ")
    assert corner.vdd == VDD and corner.slew_fraction == pytest.approx(0.6)
    assert corner.thresholds["slew_derate_from_library"] == 1.0
    return corner


def _inverter():
    return cells.cell("sg13g2_inv_2")


def _case(name):
    return next(c for c in _inverter().delay("A_Y").cases if c.name == name)


def _edges(edges):
    return [(e.time_ps, e.level, round(e.ramp_ps, 9), e.factor) for e in edges]


# timeline

def test_inverter_edge_comes_one_gap_in_at_its_slew(corner):
    cell = _inverter()
    line = delay.timeline(cell, _case("Y_fall"), 60.0, corner)
    assert line.start == {"A": 0}
    assert _edges(line.edges["A"]) == [(500.0, 1, 100.0, 0)]
    assert line.edge_ps == 500.0 and line.ramp_ps == pytest.approx(100.0)


def test_writes_come_one_gap_apart_before_the_measured_edge(corner):
    cell = cells.cell("sg13g2_dfrbp_2")
    case = next(c for c in cell.delay("CLK_Q").cases if c.name == "Q_rise")
    assert case.writes == (("CLK", 1), ("CLK", 0), ("D", 1))
    line = delay.timeline(cell, case, 60.0, corner, gap_ps=800.0)
    assert _edges(line.edges["CLK"]) == [(800.0, 1, 31.0, 0), (1600.0, 0, 31.0, 0), (3200.0, 1, 100.0, 0)]
    assert _edges(line.edges["D"]) == [(2400.0, 1, 31.0, 0)]
    assert line.edges["RESET_B"] == ()
    assert line.edge_ps == 3200.0 and line.ramp_ps == pytest.approx(100.0)


def test_write_that_leaves_its_pin_unchanged_is_refused(corner):
    case = DelayCase("stuck", {"A": 1}, (("A", 0), ("A", 0)), "A", 1, {"Y": 0})
    with pytest.raises(DelayError, match="write 2 leaves A at 0"):
        delay.timeline(_inverter(), case, 60.0, corner)


def test_edge_that_does_not_change_its_pin_is_refused(corner):
    case = DelayCase("flat", {"A": 0}, (("A", 1),), "A", 1, {"Y": 0})
    with pytest.raises(DelayError, match="A is already 1 before its edge"):
        delay.timeline(_inverter(), case, 60.0, corner)


def test_case_without_a_start_level_is_refused(corner):
    case = DelayCase("open", {}, (), "A", 1, {"Y": 0})
    with pytest.raises(DelayError, match="no start level for A"):
        delay.timeline(_inverter(), case, 60.0, corner)


# judge

def _probe(name, step_ps=1.0, pilot=False):
    return Probe(0, _inverter().delay("A_Y"), _case(name), 60.0, 10.0, step_ps, 500.0, 500.0, pilot)


def _falling(**changes):
    got = {"tin": 550e-12, "tout": 593.75e-12, "thigh": 580e-12, "tlow": 605e-12, "before": VDD, "end": 0.0}
    got.update(changes)
    return got


def _rising(**changes):
    got = {"tin": 550e-12, "tout": 596.5e-12, "tlow": 582e-12, "thigh": 612e-12, "before": 0.0, "end": VDD}
    got.update(changes)
    return got


def test_falling_output_gives_delay_and_low_minus_high(corner):
    delay_ps, transition_ps = delay.judge(_probe("Y_fall"), _falling(), corner, "here")
    assert delay_ps == pytest.approx(43.75) and transition_ps == pytest.approx(25.0)


def test_rising_output_gives_delay_and_high_minus_low(corner):
    delay_ps, transition_ps = delay.judge(_probe("Y_rise"), _rising(), corner, "here")
    assert delay_ps == pytest.approx(46.5) and transition_ps == pytest.approx(30.0)


@pytest.mark.parametrize("name", ["Y_fall", "Y_rise"])
@pytest.mark.parametrize("share, fails", [(0.9, False), (1.1, True)])
def test_output_must_start_near_its_old_rail(corner, name, share, fails):
    old = VDD if name == "Y_fall" else 0.0
    before = old + (-1 if old else 1) * share * delay.BEFORE_SHARE * VDD
    got = _falling(before=before) if name == "Y_fall" else _rising(before=before)
    if fails:
        with pytest.raises(DelayError, match="before the edge"):
            delay.judge(_probe(name), got, corner, "here")
    else:
        delay.judge(_probe(name), got, corner, "here")


@pytest.mark.parametrize("name", ["Y_fall", "Y_rise"])
@pytest.mark.parametrize("share, fails", [(0.9, False), (1.1, True)])
def test_output_must_end_near_its_new_rail(corner, name, share, fails):
    new = 0.0 if name == "Y_fall" else VDD
    end = new + (-1 if new else 1) * share * delay.END_SHARE * VDD
    got = _falling(end=end) if name == "Y_fall" else _rising(end=end)
    if fails:
        with pytest.raises(DelayError, match="ends at"):
            delay.judge(_probe(name), got, corner, "here")
    else:
        delay.judge(_probe(name), got, corner, "here")


@pytest.mark.parametrize("name, got", [
    ("Y_fall", _falling(thigh=605e-12, tlow=580e-12)),
    ("Y_fall", _falling(thigh=590e-12, tlow=590e-12)),
    ("Y_rise", _rising(tlow=612e-12, thigh=582e-12)),
])
def test_thresholds_crossed_out_of_order_are_refused(corner, name, got):
    with pytest.raises(DelayError, match="out of order"):
        delay.judge(_probe(name), got, corner, "here")


@pytest.mark.parametrize("share, fails", [(0.99, False), (1.01, True)])
def test_transition_needs_its_count_of_steps(corner, share, fails):
    step_ps = share * 25.0 / delay.SAMPLES_PER_TRANSITION
    if fails:
        with pytest.raises(DelayError, match=f"fewer than {delay.SAMPLES_PER_TRANSITION} steps"):
            delay.judge(_probe("Y_fall", step_ps), _falling(), corner, "here")
    else:
        delay.judge(_probe("Y_fall", step_ps), _falling(), corner, "here")


def test_pilot_is_not_held_to_the_step(corner):
    assert delay.judge(_probe("Y_fall", 20.0, pilot=True), _falling(), corner, "here") == pytest.approx((43.75, 25.0))


# read_probes

def _line(number, **changes):
    fields = {"tin": "5.5E-10", "tout": "5.9375E-10", "tlow": "6.05E-10", "thigh": "5.8E-10",
              "before": "1.2", "end": "1.5E-08"}
    fields.update(changes)
    return f"delay probe={number} " + " ".join(f"{k}={v}" for k, v in fields.items())


def _two_probes():
    arc = _inverter().delay("A_Y")
    return [Probe(number, arc, arc.cases[0], 60.0, 10.0, 1.0, 500.0, 500.0) for number in (0, 1)]


def test_every_probe_is_read(corner):
    output = "\n".join(["ngspice 12 -> echo delay probe=0 tin=$&tin", _line(0), "noise", _line(1, tout="6.0E-10")])
    figures = delay.read_probes(output, _two_probes(), corner)
    assert figures[0] == pytest.approx((43.75, 25.0))
    assert figures[1] == pytest.approx((50.0, 25.0))


def test_missing_probe_line_fails(corner):
    with pytest.raises(DelayError, match="printed no delay"):
        delay.read_probes(_line(0), _two_probes(), corner)


@pytest.mark.parametrize("key", ["tin", "tout", "tlow", "thigh", "before", "end"])
@pytest.mark.parametrize("garbled", ["5.9x-10", "", "nan", "inf", "$&tout"])
def test_garbled_value_fails(corner, key, garbled):
    output = "\n".join([_line(0), _line(1, **{key: garbled})])
    with pytest.raises(DelayError):
        delay.read_probes(output, _two_probes(), corner)


def test_missing_field_fails(corner):
    output = "\n".join([_line(0), _line(1).replace(" tlow=6.05E-10", "")])
    with pytest.raises(DelayError, match="tlow"):
        delay.read_probes(output, _two_probes(), corner)


@pytest.mark.parametrize("number", ["x", "", "0.7"])
def test_garbled_probe_number_fails(corner, number):
    output = "\n".join([_line(number), _line(1)])
    with pytest.raises(DelayError):
        delay.read_probes(output, _two_probes(), corner)


def test_probe_printed_twice_fails(corner):
    output = "\n".join([_line(0), _line(1), _line(0)])
    with pytest.raises(DelayError, match="probe 0 is printed twice"):
        delay.read_probes(output, _two_probes(), corner)


# DelayTable.written

def _arc(*outputs):
    cases = tuple(DelayCase(name, {"A": 0}, (), "A", 1, {"Y": level}) for name, level in outputs)
    return DelayArc("A", "Y", "combinational", "non_unate", {}, cases)


FIRST = {"r1": (10.0, 21.0), "r2": (12.0, 18.0), "f1": (9.0, 15.0), "f2": (8.0, 16.0)}
SWAPPED = {"r1": (12.0, 18.0), "r2": (10.0, 21.0), "f1": (8.0, 16.0), "f2": (9.0, 15.0)}


@pytest.mark.parametrize("figures, expected", [
    (FIRST, {"cell_rise": (12.0, "r2"), "rise_transition": (21.0, "r1"),
             "cell_fall": (9.0, "f1"), "fall_transition": (16.0, "f2")}),
    (SWAPPED, {"cell_rise": (12.0, "r1"), "rise_transition": (21.0, "r2"),
               "cell_fall": (9.0, "f2"), "fall_transition": (16.0, "f1")}),
])
def test_written_takes_the_slowest_case_of_each_direction(figures, expected):
    table = DelayTable(_arc(("r1", 1), ("r2", 1), ("f1", 0), ("f2", 0)), [1.0, 2.0], [1.0, 2.0], BOUND)
    table.measured[(1.0, 1.0)] = figures
    assert table.written((1.0, 1.0)) == expected


def test_arc_of_one_direction_writes_only_its_tables():
    table = DelayTable(_arc(("f1", 0), ("f2", 0)), [1.0, 2.0], [1.0, 2.0], BOUND)
    table.measured[(1.0, 1.0)] = {"f1": (9.0, 15.0), "f2": (8.0, 16.0)}
    assert table.written((1.0, 1.0)) == {"cell_fall": (9.0, "f1"), "fall_transition": (16.0, "f2")}


def _pilot(first_slow, second_slow, widest=None):
    """Pilot figures of three rising cases at two slews and two loads: first_slow has the largest
    delay at the small slew, second_slow at the large one, and widest, where given, the largest
    transition everywhere; otherwise each slowest case also has the largest transition."""
    figures = {}
    for slew in (18.6, 2507.4):
        slowest = first_slow if slew == 18.6 else second_slow
        for name in ("r1", "r2", "r3"):
            for load in (1.0, 2.0):
                delay_ps = (50.0 if name == slowest else 40.0 if name != "r3" else 30.0) + load + slew / 100
                edge = widest or slowest
                figures[(name, slew, load)] = (delay_ps, 20.0 + load + (5.0 if name == edge else 0.0))
    return figures


@pytest.mark.parametrize("first_slow, second_slow", [("r1", "r2"), ("r2", "r1")])
def test_sizing_times_each_case_that_is_the_slowest_somewhere(first_slow, second_slow):
    arc = _arc(("r1", 1), ("r2", 1), ("r3", 1))
    sizing = delay.Sizing(arc, [1.0, 2.0], _pilot(first_slow, second_slow))
    assert [case.name for case in sizing.cases] == ["r1", "r2"]


@pytest.mark.parametrize("slowest", ["r1", "r2"])
def test_sizing_times_one_case_when_one_is_the_slowest_everywhere(slowest):
    arc = _arc(("r1", 1), ("r2", 1), ("r3", 1))
    sizing = delay.Sizing(arc, [1.0, 2.0], _pilot(slowest, slowest))
    assert [case.name for case in sizing.cases] == [slowest]

    # steps and windows come from the smallest slew only
    assert sizing.delays == pytest.approx([50.0 + 1.0 + 0.186, 50.0 + 2.0 + 0.186])


@pytest.mark.parametrize("slowest, widest", [("r1", "r3"), ("r3", "r1")])
def test_sizing_times_the_case_with_the_widest_edge_too(slowest, widest):
    arc = _arc(("r1", 1), ("r2", 1), ("r3", 1))
    sizing = delay.Sizing(arc, [1.0, 2.0], _pilot(slowest, slowest, widest))
    assert [case.name for case in sizing.cases] == ["r1", "r3"]


# DelayTable.settle: every value stays below 40 ps, so the tolerance is half of 2 ps

def _plane(x, y):
    return 10.0 + 0.05 * x + 0.2 * y


def _fill(table, rise_delay):
    """Measures every wanted point; only the rising delay carries the bend."""
    for x, y in table.wanted():
        table.measured[(x, y)] = {"Y_rise": (rise_delay(x, y), _plane(x, y) + 3.0),
                                  "Y_fall": (_plane(x, y) + 1.0, _plane(x, y) + 2.0)}


def _table(xs=(0.0, 100.0, 200.0), ys=(0.0, 10.0, 20.0)):
    return DelayTable(_inverter().delay("A_Y"), xs, ys, BOUND)


def _slew_bend(miss_ps):
    """A bend at 150 ps, which the middle of 100 to 200 ps misses by miss_ps."""
    return lambda x, y: _plane(x, y) + miss_ps / 25.0 * max(0.0, x - 150.0)


def _load_bend(miss_ps):
    """A bend at 5 fF, which the middle of 0 to 10 fF misses by miss_ps."""
    return lambda x, y: _plane(x, y) + miss_ps / 2.5 * max(0.0, y - 5.0)


def test_slew_middle_missing_past_half_the_bound_adds_its_line():
    table = _table()
    _fill(table, _slew_bend(1.1))
    assert table.settle()
    assert table.xs == [0.0, 100.0, 150.0, 200.0] and table.ys == [0.0, 10.0, 20.0]
    assert table.settled == {"x": {(0.0, 100.0)}, "y": set()}

    _fill(table, _slew_bend(1.1))
    assert not table.settle()
    assert table.xs == [0.0, 100.0, 150.0, 200.0]
    assert table.settled == {"x": {(0.0, 100.0), (100.0, 150.0), (150.0, 200.0)}, "y": {(0.0, 10.0), (10.0, 20.0)}}


def test_slew_middle_missing_within_half_the_bound_settles():
    table = _table()
    _fill(table, _slew_bend(0.9))
    assert not table.settle()
    assert table.xs == [0.0, 100.0, 200.0] and table.ys == [0.0, 10.0, 20.0]
    assert table.settled == {"x": {(0.0, 100.0), (100.0, 200.0)}, "y": {(0.0, 10.0), (10.0, 20.0)}}


def test_load_middle_missing_past_half_the_bound_adds_its_line():
    table = _table()
    _fill(table, _load_bend(1.1))
    assert table.settle()
    assert table.xs == [0.0, 100.0, 200.0] and table.ys == [0.0, 5.0, 10.0, 20.0]
    assert table.settled == {"x": set(), "y": {(10.0, 20.0)}}


def test_load_middle_missing_within_half_the_bound_settles():
    table = _table()
    _fill(table, _load_bend(0.9))
    assert not table.settle()
    assert table.ys == [0.0, 10.0, 20.0]


@pytest.mark.parametrize("points, fails", [(13, False), (14, True)])
def test_index_stops_at_fourteen_points(points, fails):
    table = _table(xs=[0.0, 100.0, 200.0] + [100.0 * k for k in range(3, points)])
    assert len(table.xs) == points
    _fill(table, _slew_bend(1.1))
    if fails:
        with pytest.raises(DelayError, match="would pass 14"):
            table.settle()
    else:
        assert table.settle() and len(table.xs) == 14 and 150.0 in table.xs


# a finished table off its grid

def _twisted(x, y):
    """Bilinear, so the table holds it exactly, with every corner of every cell different."""
    return 10.0 + 0.05 * x + 0.3 * y + 0.001 * x * y


def test_finished_table_interpolates_off_the_grid_and_in_the_last_interval():
    table = _table(xs=[0.0, 100.0, 200.0, 400.0], ys=[0.0, 10.0, 30.0])
    _fill(table, lambda x, y: _twisted(x, y))
    assert not table.settle()
    result = table.result()
    assert result["unsettled"] == {"slew": [], "load": []}
    values = result["tables"]["cell_rise"]["values_ps"]
    assert len(values) == 4 and all(len(row) == 3 for row in values)
    assert values[3][0] == pytest.approx(30.0) and values[0][2] == pytest.approx(19.0)

    # (300, 20) lies in the last interval of both indexes, (50, 5) in the first
    corners = [_twisted(200.0, 10.0), _twisted(200.0, 30.0), _twisted(400.0, 10.0), _twisted(400.0, 30.0)]
    assert len(set(corners)) == 4
    assert tables.interpolate_2d(result["slews_ps"], result["loads_ff"], values, 300.0, 20.0) == \
        pytest.approx(sum(corners) / 4)
    assert tables.interpolate_2d(result["slews_ps"], result["loads_ff"], values, 50.0, 5.0) == \
        pytest.approx(_twisted(50.0, 5.0))

    off_grid = [p for p in table.measured if not (p[0] in table.xs and p[1] in table.ys)]
    assert len(off_grid) >= 6
    for name, check in result["checks"].items():
        assert check["count"] == len(off_grid), name
        assert abs(check["worst"]["error_ps"]) < 1e-3, name


# a run whose edge fell between too few steps

class _Rounds:
    """Answers each round with the next output and keeps the commands it was sent."""

    def __init__(self, *outputs):
        self.outputs = list(outputs)
        self.sent = []

    def run(self, commands):
        self.sent.append(commands)
        return self.outputs.pop(0)


def test_coarse_probe_runs_again_at_a_finer_step(corner):
    cell = _inverter()
    probes = [Probe(number, p.arc, p.case, 60.0, 10.0, 4.0, 500.0, 500.0) for number, p in enumerate(_two_probes())]
    # probe 1's 25 ps edge holds 6.25 steps of 4 ps; its rerun is numbered 0 in its own round
    session = _Rounds("\n".join([_line(0, tlow="6.5E-10", thigh="6.0E-10"), _line(1)]),
                      _line(0, tout="6.0E-10", tlow="6.04E-10", thigh="5.8E-10"))
    figures = delay._run(session, cell, corner, probes)
    assert figures[0] == pytest.approx((43.75, 50.0))
    assert figures[1] == pytest.approx((50.0, 24.0))
    # the finer step is half the old one or a twelfth of the edge, whichever is smaller
    rerun = [line for line in session.sent[1].splitlines() if line.startswith("tran ")]
    assert len(session.sent) == 2 and len(rerun) == 1 and rerun[0].endswith(" 0 2.000000p")


def test_probe_still_coarse_after_its_rerun_fails(corner):
    cell = _inverter()
    probes = [Probe(0, p.arc, p.case, 60.0, 10.0, 4.0, 500.0, 500.0) for p in _two_probes()[:1]]
    session = _Rounds(_line(0, tlow="6.05E-10", thigh="5.95E-10"), _line(0, tlow="6.05E-10", thigh="6.0E-10"))
    with pytest.raises(DelayError, match="fewer than"):
        delay._run(session, cell, corner, probes)


class _StallingSession:
    """Answers each round from a list, raising where the list holds an error."""

    def __init__(self, answers):
        self.answers = list(answers)
        self.commands = []

    def run(self, commands):
        self.commands.append(commands)
        answer = self.answers.pop(0)
        if isinstance(answer, Exception):
            raise answer
        return answer


def _steps(commands):
    return [float(word[:-1]) for line in commands.splitlines() if line.startswith("tran ")
            for word in line.split()[-1:]]


def test_round_that_stalls_runs_again_at_seven_eighths_of_each_step(corner):
    output = "\n".join([_line(0), _line(1, tout="6.0E-10")])
    stalled = delay.ngspice.NgspiceError("delay.sp: ngspice reported in round 9: doAnalyses: TRAN:  Timestep too "
                                         "small; time = 3.86992e-09; see delay.round9.log")
    session = _StallingSession([stalled, output])
    figures = delay._run(session, _inverter(), corner, _two_probes())
    assert figures[1] == pytest.approx((50.0, 25.0))
    assert _steps(session.commands[0]) == [1.0, 1.0]
    assert _steps(session.commands[1]) == pytest.approx([0.875, 0.875])


def test_round_that_stalls_twice_or_fails_otherwise_is_an_error(corner):
    stalled = delay.ngspice.NgspiceError("delay.sp: ngspice reported in round 9: Timestep too small")
    with pytest.raises(delay.ngspice.NgspiceError, match="Timestep too small"):
        delay._run(_StallingSession([stalled, stalled]), _inverter(), corner, _two_probes())
    singular = delay.ngspice.NgspiceError("delay.sp: ngspice reported in round 3: singular matrix")
    session = _StallingSession([singular])
    with pytest.raises(delay.ngspice.NgspiceError, match="singular matrix"):
        delay._run(session, _inverter(), corner, _two_probes())
    assert len(session.commands) == 1

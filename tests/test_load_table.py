import math

import numpy
import pytest

from degrade_correlator import cells, characterise, limits, stimulus, tables
from degrade_correlator.characterise import LoadTable
from degrade_correlator.kit import Kit
from degrade_correlator.search import Outcome

LOADS = [1.0, 23.4, 39.0, 64.8, 108.0, 180.0, 300.0]
BOUND = (5.0, 2.0)


@pytest.fixture(scope="module")
def corner():
    return Kit().corner("typ")


def _arc():
    return cells.cell("sg13g2_slgcp_1").arc("CLK_high")


def _width(corner, slew, load):
    """The cell's own width, which grows with the load and a little with the slew, or the full-swing
    width where that is larger, as CLK high of sg13g2_slgcp_1 behaves at typ."""
    own = 60.0 + 6.0 * load + 0.0013 * load * load + 0.13 * slew
    floor = stimulus.floor_ps(slew, corner)
    return (own, "peak") if own > floor else (floor, "input_swing")


def _outcomes(corner, point, width=None):
    value, criterion = _width(corner, *point) if width is None else width(*point)
    return {case.name: Outcome(None, value, None if criterion == "input_swing" else value - 0.25, criterion,
                               [object()] * 3) for case in _arc().cases}


def _build(corner, width=None, rounds=characterise.LOAD_ROUND_LIMIT + 1):
    """Runs a table through its rounds on a stand-in cell; returns it with the searches of each round."""
    table = LoadTable(_arc(), corner, BOUND, LOADS)
    points = [point for _, _, point, _, _ in table.first_requests()]
    counts = []
    for round_number in range(1, rounds + 1):
        counts.append((table.stage, len(points)))
        if round_number > 1:
            for point in points:
                assert table.prediction(_arc().cases[0].name, *point) >= stimulus.floor_ps(point[0], corner)
        table.take_nominals(1.0, 70.0, {load: 70.0 + load for load in table.loads})
        table.settle({point: _outcomes(corner, point, width) for point in points})
        points = table.probes(round_number)
        if not points:
            break
    return table, counts


def test_lines_then_grid_then_probes_and_the_table_holds_between_its_points(corner):
    table, counts = _build(corner)
    assert [stage for stage, _ in counts[:3]] == ["lines"] * 3
    assert counts[0][1] == len(LOADS) * len(corner.kit_slews_ps)
    result = table.result()
    assert set(LOADS) <= set(result["loads_ff"]) and set(corner.kit_slews_ps) <= set(result["slews_ps"])
    assert result["unsettled"] == {"slew": [], "load": []}
    assert len(result["nominal_delays_ps"]) == len(result["loads_ff"])

    generator = numpy.random.default_rng(1)
    worst = 0.0
    slews, loads = result["slews_ps"], result["loads_ff"]
    for _ in range(4000):
        slew = math.exp(generator.uniform(math.log(slews[0]), math.log(slews[-1])))
        load = generator.uniform(loads[0], loads[-1])
        direct = _width(corner, slew, load)[0]
        error = tables.interpolate_2d(slews, loads, result["widths_ps"], slew, load) - direct
        worst = max(worst, abs(error) / limits.allowed_ps(direct, BOUND))
    assert worst <= characterise.TARGET_SHARE


def test_added_loads_put_neighbouring_knees_within_the_ratio(corner):
    table, _ = _build(corner)
    knees = [table.knee(load) for load in table.loads]
    assert all(knee is not None for knee in knees)
    ratios = [b / a for a, b in zip(knees, knees[1:])]
    assert max(ratios) <= characterise.LOAD_KNEE_RATIO * 1.05
    assert len(table.loads) > len(LOADS)


def test_knee_lies_where_the_own_width_meets_the_full_swing_width(corner):
    table, _ = _build(corner)
    for load in (23.4, 108.0):
        own = 60.0 + 6.0 * load + 0.0013 * load * load
        expected = own / (1 / corner.slew_fraction - 0.13)
        assert table.knee(load) == pytest.approx(expected, rel=0.02)


def test_result_is_indexed_slew_first_with_the_widest_case(corner):
    table, _ = _build(corner)
    result = table.result()
    slews, loads = result["slews_ps"], result["loads_ff"]
    assert len(result["widths_ps"]) == len(slews) and all(len(row) == len(loads) for row in result["widths_ps"])
    i, j = slews.index(18.6), loads.index(300.0)
    assert result["widths_ps"][i][j] == pytest.approx(_width(corner, 18.6, 300.0)[0], abs=1e-4)
    assert result["criteria"][slews.index(2507.4)][loads.index(1.0)] == "input_swing"
    assert result["output"] == "GCLK"


def test_centre_that_misses_adds_the_load_between_and_its_knee(corner):
    """A bump inside one cell next to the knee, which no grid point sees."""
    built, _ = _build(corner)
    slews, loads = built.slews, built.loads
    a, b = next((a, b) for a, b in zip(slews, slews[1:])
                for c, d in [(loads[2], loads[3])]
                if built.on_floor(b, c) != built.on_floor(a, d) or built.on_floor(a, c) != built.on_floor(b, d))
    c, d = loads[2], loads[3]
    centre = (round((a + b) / 2, 3), round((c + d) / 2, 3))

    def bumped(slew, load):
        value, criterion = _width(corner, slew, load)
        if (slew, load) == centre:
            return value + 0.2 * value, criterion
        return value, criterion

    table = LoadTable(_arc(), corner, BOUND, LOADS)
    points = [point for _, _, point, _, _ in table.first_requests()]
    added = None
    for round_number in range(1, characterise.LOAD_ROUND_LIMIT + 1):
        table.take_nominals(1.0, 70.0, {})
        table.settle({point: _outcomes(corner, point, bumped) for point in points})
        if table.stage == "verify" and added is None and centre in points:
            added = [check for check in table.checks if check["kind"] == "centre" and check["added"]]
        points = table.probes(round_number)
        if not points:
            break
    assert added and (added[0]["slew_ps"], added[0]["load_ff"]) == centre
    assert centre[1] in table.loads


def test_middle_within_half_the_bound_settles_and_one_past_it_adds_its_line(corner):
    for share, expect_added in ((0.499, False), (0.501, True)):
        table, _ = _build(corner)
        slews, loads = table.slews, table.loads
        table.settled = {"slew": set(), "load": set(), "centre": set()}
        a, b = slews[-2], slews[-1]
        middle = round((a + b) / 2, 3)
        interpolated = tables.interpolate_2d(slews, loads, [[table.written(s, c)[0] for c in loads] for s in slews],
                                             middle, loads[0])
        # the table lies above the direct width by share of the allowance at that width, 5 % there
        wanted = interpolated / (1 + share * BOUND[0] / 100)
        assert BOUND[0] / 100 * wanted > BOUND[1]
        table.pending = {(middle, loads[0]): ("slew", (a, b))}
        table.stage = "verify"
        table.settle({(middle, loads[0]): _outcomes(corner, (middle, loads[0]), lambda s, c: (wanted, "input_swing"))})
        assert (middle in table.slews) is expect_added
        assert ((a, b) in table.settled["slew"]) is not expect_added


def test_prediction_reads_along_the_line_then_across_the_loads(corner):
    table, _ = _build(corner)
    name = _arc().cases[0].name
    slews, loads = table.slews, table.loads
    slew = slews[1] + 0.3 * (slews[2] - slews[1])
    line = tables.interpolate(slews, [table.value(name, s, loads[0]) for s in slews], slew)
    if table.on_floor(slews[1], loads[0]) == table.on_floor(slews[2], loads[0]):
        assert table.prediction(name, slew, loads[0]) == pytest.approx(max(stimulus.floor_ps(slew, corner), line))
    load = loads[-2] + 0.25 * (loads[-1] - loads[-2])
    across = table.value(name, 18.6, loads[-2]) + 0.25 * (table.value(name, 18.6, loads[-1])
                                                         - table.value(name, 18.6, loads[-2]))
    assert table.prediction(name, 18.6, load) == pytest.approx(across)
    with pytest.raises(characterise.CharacteriseError):
        table.prediction(name, 18.6, loads[-1] + 10.0)


def test_nominal_delay_of_each_load_is_kept_once(corner):
    table = LoadTable(_arc(), corner, BOUND, LOADS)
    table.take_nominals(1.0, 70.0, {23.4: 139.2})
    table.take_nominals(1.0, 71.0, {23.4: 140.0, 39.0: 180.0})
    assert table.nominals == {1.0: 70.0, 23.4: 139.2, 39.0: 180.0}


def _two_lines(corner, first_ps, second_ps):
    """Lines at 1 and 23.4 fF whose own widths are flat, so that each knee is its width times the
    slew share; both lines end on the full-swing width from 516.36 ps."""
    table = LoadTable(_arc(), corner, BOUND, [1.0, 23.4])
    for load, own in ((1.0, first_ps), (23.4, second_ps)):
        for slew in corner.kit_slews_ps:
            width = (own, "peak") if slew == 18.6 else (stimulus.floor_ps(slew, corner), "input_swing")
            table.lines[load].points[slew] = _outcomes(corner, (slew, load), lambda s, c: width)
    return table


@pytest.mark.parametrize("second, added", [(110.0, 0), (110.02, 1), (121.0, 1), (121.03, 2)])
def test_loads_are_added_where_neighbouring_knees_lie_past_the_ratio(corner, second, added):
    table = _two_lines(corner, 100.0, second)
    table._grid()
    assert len(table.loads) == 2 + added
    knees = [table.knee(load) for load in (1.0, 23.4)]
    assert knees[0] == pytest.approx(100.0 * corner.slew_fraction)
    assert knees[1] == pytest.approx(second * corner.slew_fraction)
    for load in table.loads[1:-1]:
        expected = knees[0] + (knees[1] - knees[0]) * (load - 1.0) / 22.4
        assert any(abs(slew - expected) <= 0.002 for slew in table.slews)


def test_centre_of_a_cell_without_a_knee_adds_its_slew_middle(corner):
    table, _ = _build(corner)
    slews, loads = table.slews, table.loads
    table.settled = {"slew": set(), "load": set(), "centre": set()}
    a, b, c, d = slews[-2], slews[-1], loads[0], loads[1]
    centre = (round((a + b) / 2, 3), round((c + d) / 2, 3))
    table.pending = {centre: ("centre", ((a, b), (c, d)))}
    table.stage = "verify"
    table.knee = lambda load: None
    table.settle({centre: _outcomes(corner, centre, lambda s, l: (_width(corner, s, l)[0] + 200.0, "input_swing"))})
    assert centre[0] in table.slews and centre[1] in table.loads

import dataclasses
import json
import math
from pathlib import Path

import pytest

from degrade_correlator import cells, characterise
from degrade_correlator.characterise import SkewTable
from degrade_correlator.kit import Kit
from degrade_correlator.search import Outcome

CELL = "sg13g2_dfrbp_2"
TOLERANCE_PS = characterise.TARGET_SHARE * characterise.SKEW_BOUND_PS


@pytest.fixture(scope="module")
def corner():
    return Kit().corner("typ")


def _outcome(value, criterion="no_switch", span=600.0, trials=7):
    return Outcome(None, value, value - 0.5, criterion, [object()] * trials, span)


def _plane(x, y):
    """A removal that grows with the related slew and shrinks with the constrained one."""
    return -103.4 - 0.02 * x + 0.05 * y


def _arc(kind="removal"):
    return cells.cell(CELL).skew(f"RESET_B_{kind}")


def _full(corner, arc=None):
    table = SkewTable(arc or _arc(), corner)
    for x in table.xs:
        for y in table.ys:
            table.points[(x, y)] = {case.name: _outcome(_plane(x, y)) for case in table.arc.cases}
    return table


# worst of two cases

def _two_cases():
    return _arc("recovery").cases[0], _arc("removal").cases[0]


@pytest.mark.parametrize("values", [(-103.4, -37.3), (-37.3, -103.4), (12.5, -4.0), (-4.0, 12.5), (20.1, 35.7)])
@pytest.mark.parametrize("reverse", [False, True])
def test_widest_takes_the_larger_skew_in_either_order(values, reverse):
    first, second = _two_cases()
    outcomes = {first.name: _outcome(values[0], "pushout"), second.name: _outcome(values[1], "glitch")}
    order = (second, first) if reverse else (first, second)
    larger = first if values[0] > values[1] else second
    assert characterise.widest(outcomes, order) == (max(values), outcomes[larger.name].criterion, larger.name)


@pytest.mark.parametrize("reverse", [False, True])
def test_widest_tie_keeps_the_first_case_of_the_order(reverse):
    first, second = _two_cases()
    outcomes = {first.name: _outcome(-37.3, "pushout"), second.name: _outcome(-37.3, "glitch")}
    order = (second, first) if reverse else (first, second)
    assert characterise.widest(outcomes, order)[2] == order[0].name


def test_widest_with_a_case_missing_fails():
    first, second = _two_cases()
    with pytest.raises(KeyError):
        characterise.widest({first.name: _outcome(-37.3)}, (first, second))


# first round

def _evaluate(weights, values):
    return sum(weight * values[number] for number, weight in weights)


def test_first_requests_cover_the_kit_grid_once(corner):
    table = SkewTable(_arc(), corner)
    requests, numbers = table.first_requests()
    points = [point for _, _, point, _, _ in requests]
    assert sorted(points) == sorted((x, y) for x in corner.kit_slews_ps for y in corner.kit_slews_ps)
    assert len(set(points)) == len(points) == len(numbers)
    assert all(prediction is None for _, _, _, prediction, _ in requests)
    assert all(owner is table for owner, _, _, _, _ in requests)


def test_first_point_is_cold_and_every_other_follows_earlier_searches(corner):
    requests, _ = SkewTable(_arc(), corner).first_requests()
    assert requests[0][4] == ()
    for number, (_, _, _, _, weights) in enumerate(requests[1:], start=1):
        assert weights and all(0 <= earlier < number for earlier, _ in weights)


def test_interior_points_follow_three_neighbours(corner):
    table = SkewTable(_arc(), corner)
    requests, numbers = table.first_requests()
    values = [_plane(*point) for _, _, point, _, _ in requests]
    for (i, j), number in numbers.items():
        if i and j:
            weights = requests[number][4]
            assert sorted(weights) == sorted(((numbers[i - 1, j], 1.0), (numbers[i, j - 1], 1.0),
                                              (numbers[i - 1, j - 1], -1.0)))
            assert _evaluate(weights, values) == pytest.approx(values[number], abs=1e-9)


def test_edge_points_extrapolate_along_their_edge(corner):
    table = SkewTable(_arc(), corner)
    requests, numbers = table.first_requests()
    values = [_plane(*point) for _, _, point, _, _ in requests]
    for (i, j), number in numbers.items():
        if (i == 0) == (j == 0):
            continue
        weights = requests[number][4]
        if max(i, j) == 1:
            assert weights == ((numbers[0, 0], 1.0),)
        else:
            earlier = [numbers[i - 2, 0], numbers[i - 1, 0]] if i else [numbers[0, j - 2], numbers[0, j - 1]]
            assert [n for n, _ in weights] == earlier
            assert _evaluate(weights, values) == pytest.approx(values[number], abs=1e-9)


def test_edge_extrapolation_on_unequal_steps():
    weights = characterise._extrapolation([(4, 18.6), (7, 516.36)], 1263.0)
    slope = (1263.0 - 516.36) / (516.36 - 18.6)
    assert weights == ((4, -slope), (7, 1.0 + slope))
    values = {4: -90.0, 7: -60.0}
    assert _evaluate(weights, values) == pytest.approx(-60.0 + 30.0 * slope)


# probes

def _middles(index):
    return [round((a + b) / 2, 3) for a, b in zip(index, index[1:])]


def test_probes_run_the_middles_along_the_first_and_last_lines_of_the_other_axis_then_the_centres(corner):
    table = _full(corner)
    probes = table.probes()
    xs, ys = table.xs, table.ys
    along_x = [(m, y) for m in _middles(xs) for y in (ys[0], ys[-1])]
    along_y = [(x, m) for m in _middles(ys) for x in (xs[0], xs[-1])]
    centres = [(m, n) for m in _middles(xs) for n in _middles(ys)]
    assert probes == along_x + along_y + centres
    assert len(set(probes)) == len(probes)
    assert table.pending[along_x[0]] == ("x", (xs[0], xs[1]))
    assert table.pending[along_y[-1]] == ("y", (ys[-2], ys[-1]))
    assert table.pending[centres[1]] == ("centre", ((xs[0], xs[1]), (ys[1], ys[2])))


def test_probes_list_fills_first_and_skip_settled_intervals(corner):
    table = _full(corner)
    xs, ys = table.xs, table.ys
    del table.points[(xs[2], ys[1])]
    table.settled["x"].add((xs[0], xs[1]))
    table.settled["y"].add((ys[2], ys[3]))
    probes = table.probes()
    assert probes[0] == (xs[2], ys[1])
    assert table.pending[probes[0]] == ("fill", None)
    assert not any(x == _middles(xs)[0] and y in ys for x, y in probes)
    assert not any(y == _middles(ys)[2] and x in xs for x, y in probes)
    centres = [p for p in probes if table.pending[p][0] == "centre"]
    assert (_middles(xs)[0], _middles(ys)[2]) not in centres
    assert (_middles(xs)[0], _middles(ys)[1]) in centres and (_middles(xs)[1], _middles(ys)[2]) in centres
    assert len(centres) == (len(xs) - 1) * (len(ys) - 1) - 1
    assert len(probes) == 1 + 2 * (len(xs) - 2) + 2 * (len(ys) - 2) + len(centres)


def test_fully_settled_table_has_no_probes(corner):
    table = _full(corner)
    table.settled["x"].update(zip(table.xs, table.xs[1:]))
    table.settled["y"].update(zip(table.ys, table.ys[1:]))
    assert table.probes() == []


# settling a round

def _round(table, errors):
    """Outcomes of every probe on the plane, with errors[(axis, interval index)] taken off one point of that line."""
    found = {}
    marked = set()
    for point in table.probes():
        kind, interval = table.pending[point]
        index = table.xs if kind == "x" else table.ys
        key = (kind, index.index(interval[0])) if kind != "centre" else None
        error = 0.0
        if key in errors and key not in marked:
            error = errors[key]
            marked.add(key)
        found[point] = {case.name: _outcome(_plane(*point) - error) for case in table.arc.cases}
    return found


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_line_that_misses_half_the_bound_is_added_and_one_within_it_settles(corner, axis, sign):
    table = _full(corner)
    xs, ys = list(table.xs), list(table.ys)
    index = xs if axis == "x" else ys
    found = _round(table, {(axis, 0): sign * (TOLERANCE_PS + 0.01), (axis, 1): sign * (TOLERANCE_PS - 0.01)})
    table.settle(found)
    middle = _middles(index)[0]
    assert (table.xs if axis == "x" else table.ys) == sorted(index + [middle])
    assert (table.ys if axis == "x" else table.xs) == (ys if axis == "x" else xs)
    assert (index[1], index[2]) in table.settled[axis]
    assert (index[0], index[1]) not in table.settled[axis]
    middles = [p for p in found if table.pending[p][0] == axis]
    added = [p for p in middles if (p[0] if axis == "x" else p[1]) == middle]
    assert len(added) == 2 and all(table.points[p] is found[p] for p in added)
    unadded = [p for p in middles if (p[0] if axis == "x" else p[1]) == _middles(index)[1]]
    assert len(unadded) == 2 and not any(p in table.points for p in unadded)
    assert not any(p in table.points for p in found if table.pending[p][0] == "centre")
    assert len(table.checks) == len(found)


def test_error_of_exactly_half_the_bound_settles(corner):
    table = _full(corner)
    found = _round(table, {("x", 0): TOLERANCE_PS})
    table.settle(found)
    assert (table.xs[0], table.xs[1]) in table.settled["x"]


def test_two_added_lines_leave_their_crossing_to_fill(corner):
    table = _full(corner)
    x_middle, y_middle = _middles(table.xs)[1], _middles(table.ys)[2]
    table.settle(_round(table, {("x", 1): 3.0, ("y", 2): -3.0}))
    assert x_middle in table.xs and y_middle in table.ys
    open_points = [(x_middle, y) for y in table.ys[1:-1]] + [(x, y_middle) for x in table.xs[1:-1] if x != x_middle]
    assert sorted(table.fills()) == sorted(open_points)
    assert (x_middle, y_middle) in open_points
    assert sorted(table.probes()[:len(open_points)]) == sorted(open_points)
    table.settle({point: {case.name: _outcome(_plane(*point)) for case in table.arc.cases} for point in open_points})
    assert table.fills() == []


def test_prediction_interpolates_along_the_line_of_the_point(corner):
    table = _full(corner)
    case = table.arc.cases[0].name
    for point in table.probes():
        assert table.prediction(case, *point) == pytest.approx(_plane(*point), abs=1e-9)


# result

def _two_case_table(corner):
    arc = _arc()
    second = dataclasses.replace(arc.cases[0], name="D1_second")
    table = SkewTable(dataclasses.replace(arc, cases=arc.cases + (second,)), corner)
    for i, x in enumerate(table.xs):
        for j, y in enumerate(table.ys):
            first_value, second_value = _plane(x, y), _plane(x, y) + (4.0 if (i + j) % 2 else -4.0)
            table.points[(x, y)] = {arc.cases[0].name: _outcome(first_value, "no_switch", 500.0 + i, 7),
                                    "D1_second": _outcome(second_value, "glitch", 600.0 + j, 9)}
    return table


def test_result_keeps_every_case_and_the_binding_one(corner):
    table = _two_case_table(corner)
    first = table.arc.cases[0].name
    result = table.result()
    assert result["kind"] == "removal" and result["pin"] == "RESET_B" and result["related_pin"] == "CLK"
    assert result["constrained_slews_ps"] == corner.kit_slews_ps
    assert result["related_slews_ps"] == corner.kit_slews_ps
    assert set(result["cases"]) == {first, "D1_second"}
    for i, x in enumerate(table.xs):
        for j, y in enumerate(table.ys):
            second_wins = (i + j) % 2 == 1
            assert result["values_ps"][i][j] == round(_plane(x, y) + (4.0 if second_wins else 0.0), 4)
            assert result["binding_case"][i][j] == ("D1_second" if second_wins else first)
            assert result["criteria"][i][j] == ("glitch" if second_wins else "no_switch")
            assert result["span_ps"][i][j] == (600.0 + j if second_wins else 500.0 + i)
            assert result["cases"][first]["values_ps"][i][j] == round(_plane(x, y), 4)
            assert result["cases"]["D1_second"]["values_ps"][i][j] == round(
                _plane(x, y) + (4.0 if second_wins else -4.0), 4)
    assert result["cases"][first]["trials"][0][0] == 7
    assert result["cases"]["D1_second"]["trials"][0][0] == 9
    values = [v for row in result["values_ps"] for v in row]
    assert min(values) < 0 < max(values)


def test_result_lists_unsettled_intervals(corner):
    table = _full(corner)
    table.settled["x"].add((table.xs[0], table.xs[1]))
    unsettled = table.result()["unsettled"]
    assert unsettled["constrained"] == [[a, b] for a, b in zip(table.xs[1:], table.xs[2:])]
    assert len(unsettled["related"]) == len(table.ys) - 1


def test_result_with_a_point_missing_fails(corner):
    table = _full(corner)
    del table.points[(table.xs[1], table.ys[2])]
    with pytest.raises(KeyError):
        table.result()


# predictions of later points

def _curved(x, y):
    """Bends along both slews, with cross terms, so a straight line across a gap misses."""
    return -50.0 + 0.00004 * x * x - 0.03 * y + 0.00001 * x * y + 0.00002 * y * y + 0.5 * math.sqrt(x) * (1 + y / 2507.4)


def _table_without(corner, missing):
    table = SkewTable(_arc(), corner)
    table.xs = [18.6, 267.48, 516.36, 889.68, 1263.0, 2507.4]
    table.ys = [18.6, 516.36, 1263.0, 2507.4]
    for x in table.xs:
        for y in table.ys:
            if (x, y) not in missing:
                table.points[(x, y)] = {case.name: _outcome(_curved(x, y)) for case in table.arc.cases}
    return table


def test_polynomial_passes_through_a_cubic_between_its_points():
    index = [1.0, 2.0, 4.0, 7.0]
    cubic = [x ** 3 - 2 * x for x in index]
    assert characterise._polynomial(index, cubic, 3.1) == pytest.approx(3.1 ** 3 - 6.2)


def test_point_of_an_added_column_takes_its_probes_misses(corner):
    """Column 889.68 ps holds only its two probes; the point at 1263 ps related is predicted from
    the polynomial along the constrained slew plus the probes' misses interpolated between them."""
    column = 889.68
    table = _table_without(corner, {(column, 516.36), (column, 1263.0)})
    case = table.arc.cases[0].name
    xs = [267.48, 516.36, 1263.0, 2507.4]

    def across(y):
        return characterise._polynomial(xs, [_curved(x, y) for x in xs], column)

    first_miss = _curved(column, 18.6) - across(18.6)
    last_miss = _curved(column, 2507.4) - across(2507.4)
    by_hand = across(1263.0) + first_miss + (last_miss - first_miss) * (1263.0 - 18.6) / (2507.4 - 18.6)
    assert table.prediction(case, column, 1263.0) == pytest.approx(by_hand, abs=1e-9)
    assert table.prediction(case, column, 1263.0) == pytest.approx(_curved(column, 1263.0), abs=0.05)


@pytest.mark.parametrize("added", ["column", "row"])
def test_added_line_is_predicted_across_its_old_neighbours_either_way(corner, added):
    """An added row is predicted along the related slew, an added column along the constrained one,
    and both land where a straight line between the line's own probes would miss by more than 1 ps."""
    table = SkewTable(_arc(), corner)
    table.xs = [18.6, 267.48, 516.36, 889.68, 1263.0, 2507.4]
    table.ys = [18.6, 267.48, 516.36, 889.68, 1263.0, 2507.4]
    function = _curved if added == "column" else (lambda x, y: _curved(y, x))
    for x in table.xs:
        for y in table.ys:
            inner = (x == 889.68 and 18.6 < y < 2507.4) if added == "column" else (y == 889.68 and 18.6 < x < 2507.4)
            if not inner:
                table.points[(x, y)] = {case.name: _outcome(function(x, y)) for case in table.arc.cases}
    case = table.arc.cases[0].name
    point = (889.68, 1263.0) if added == "column" else (1263.0, 889.68)
    straight = function(*((889.68, 18.6) if added == "column" else (18.6, 889.68)))
    straight += (function(*((889.68, 2507.4) if added == "column" else (2507.4, 889.68))) - straight) * (
        (1263.0 - 18.6) / (2507.4 - 18.6))
    assert abs(straight - function(*point)) > 1.0
    assert table.prediction(case, *point) == pytest.approx(function(*point), abs=0.05)


def test_point_with_no_line_to_predict_from_fails(corner):
    table = SkewTable(_arc(), corner)
    table.points[(18.6, 18.6)] = {case.name: _outcome(-100.0) for case in table.arc.cases}
    with pytest.raises(characterise.CharacteriseError, match="no line"):
        table.prediction(table.arc.cases[0].name, 516.36, 516.36)


def test_added_lines_of_the_committed_tables_are_predicted_within_1_ps_at_most_points():
    """Every inner line of every committed skew table is taken out but for its two end points, which
    stand for its probes, and its points are predicted as a fill would be. The method note gives
    the figures this prints."""
    import glob
    import json
    from types import SimpleNamespace
    kit = Kit()
    errors = []
    for path in sorted(glob.glob(str(Path(__file__).parent.parent / "results" / "*" / "*.json"))):
        if path.endswith(".delay.json"):
            continue
        results = json.loads(Path(path).read_text())
        cell = cells.cell(results["cell"])
        corner = kit.corner(results["corner"])
        for table_result in results.get("recovery_removal", []):
            arc = next(a for a in cell.skews if a.pin == table_result["pin"] and a.kind == table_result["kind"])
            xs, ys = table_result["constrained_slews_ps"], table_result["related_slews_ps"]
            for axis, count in (("x", len(xs)), ("y", len(ys))):
                for line in range(1, count - 1):
                    table = SkewTable(arc, corner)
                    table.xs, table.ys = list(xs), list(ys)
                    hidden = []
                    for i, x in enumerate(xs):
                        for j, y in enumerate(ys):
                            inner = (i == line and 0 < j < len(ys) - 1) if axis == "x" else (
                                j == line and 0 < i < len(xs) - 1)
                            values = {name: case["values_ps"][i][j] for name, case in table_result["cases"].items()}
                            if inner:
                                hidden.append(((x, y), values))
                            else:
                                table.points[(x, y)] = {n: SimpleNamespace(width_ps=v) for n, v in values.items()}
                    for point, values in hidden:
                        errors += [abs(table.prediction(name, *point) - value) for name, value in values.items()]
    errors.sort()
    share = sum(error <= 1.0 for error in errors) / len(errors)
    print(f"{len(errors)} points, median {errors[len(errors) // 2]:.2f} ps, {100 * share:.0f} % within 1 ps")
    assert len(errors) > 1000
    assert share >= 0.9


# centres

RESULTS = Path(__file__).parent.parent / "results"


def _cell_of(index, at):
    upper = next(i for i, point in enumerate(index) if point > at)
    return index[upper - 1], index[upper]


def _along(low, high, at, a, b):
    return low + (high - low) * (at - a) / (b - a)


def _on_grid(table, x, y):
    """The table's own bilinear value, worked on a grid line as settle works its middles, so
    that a middle on an edge line misses by exactly nothing."""
    value = table.written
    if x in table.xs and y in table.ys:
        return value(x, y)[0]
    if x in table.xs:
        c, d = _cell_of(table.ys, y)
        return _along(value(x, c)[0], value(x, d)[0], y, c, d)
    a, b = _cell_of(table.xs, x)
    if y in table.ys:
        return _along(value(a, y)[0], value(b, y)[0], x, a, b)
    c, d = _cell_of(table.ys, y)
    return _along(_along(value(a, c)[0], value(b, c)[0], x, a, b), _along(value(a, d)[0], value(b, d)[0], x, a, b),
                  y, c, d)


def _bend(cell, height):
    """A bump of the given height at the centre of one grid cell, nothing on its sides or beyond."""
    (a, b), (c, d) = cell

    def bend(x, y):
        if not (a < x < b and c < y < d):
            return 0.0
        return height * math.sin(math.pi * (x - a) / (b - a)) * math.sin(math.pi * (y - c) / (d - c))
    return bend


def _search(table, truth, errors=None):
    """Outcomes of the next round's probes, each case at the truth there less any error given for the point."""
    errors = errors or {}
    return {point: {case.name: _outcome(truth(*point) - errors.get(point, 0.0)) for case in table.arc.cases}
            for point in table.probes()}


def _recorded(corner):
    """The committed SET_B recovery of sg13g2_sdfbbp_1 at typ, 10 constrained by 13 related slews,
    without the line that results/add_line.py put at 1076.34 ps of constrained slew."""
    results = json.loads((RESULTS / "typ" / "sg13g2_sdfbbp_1.json").read_text())
    recorded = next(t for t in results["recovery_removal"] if (t["pin"], t["kind"]) == ("SET_B", "recovery"))
    table = SkewTable(cells.cell("sg13g2_sdfbbp_1").skew("SET_B_recovery"), corner)
    table.xs = [x for x in recorded["constrained_slews_ps"] if x != 1076.34]
    table.ys = list(recorded["related_slews_ps"])
    assert len(table.xs) == 10
    for i, x in ((recorded["constrained_slews_ps"].index(x), x) for x in table.xs):
        for j, y in enumerate(table.ys):
            table.points[(x, y)] = {name: _outcome(case["values_ps"][i][j]) for name, case in recorded["cases"].items()}
    return table


def test_bend_inside_a_cell_of_a_recorded_table_adds_a_line_through_that_cell(corner):
    """The recorded values are taken as exact along every grid line, and a 5 ps bend rises inside
    the cell that holds the point of finding R23, at 988.5 ps constrained and 310.3 ps related.
    Every middle on an edge line then holds, so the old rule settles the whole table, and only the
    centre sees the bend."""
    cell = ((889.68, 1263.0), (267.48, 391.92))
    centre = (1076.34, 329.7)
    old, new = _recorded(corner), _recorded(corner)
    bend = _bend(cell, 5.0)

    def truth(x, y):
        return _on_grid(old, x, y) - bend(x, y)

    assert _on_grid(old, 988.5, 310.3) - truth(988.5, 310.3) > TOLERANCE_PS
    found = _search(new, truth)
    assert new.pending[centre] == ("centre", cell)
    misses = {point: abs(_on_grid(new, *point) - truth(*point)) for point in found}
    assert max(misses, key=misses.get) == centre
    assert misses[centre] == pytest.approx(5.0, abs=1e-6)

    old.probes()
    old.settle({point: outcomes for point, outcomes in found.items() if old.pending[point][0] != "centre"})
    assert old.xs == new.xs and old.ys == new.ys
    assert all(check["error_ps"] == 0.0 for check in old.checks)
    assert old.probes() == []

    xs, ys = list(new.xs), list(new.ys)
    new.settle(found)
    assert new.xs == sorted(xs + [centre[0]]) and new.ys == ys
    assert new.settled["x"] == set(zip(xs, xs[1:])) - {cell[0]}
    assert new.settled["y"] == set(zip(ys, ys[1:]))
    assert centre not in new.points
    assert sorted(new.fills()) == [(centre[0], y) for y in ys[1:-1]]
    [check] = [check for check in new.checks if check["axis"] == "centre" and check["error_ps"] != 0.0]
    assert (check["constrained_ps"], check["related_ps"]) == centre
    assert check["error_ps"] == pytest.approx(5.0, abs=1e-4)
    assert check["interpolated_ps"] - check["direct_ps"] == pytest.approx(check["error_ps"], abs=2e-4)


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("margin, adds", [(-0.01, False), (0.01, True)])
def test_centre_just_inside_the_tolerance_adds_nothing_and_just_past_it_adds_a_line(corner, sign, margin, adds):
    table = _full(corner)
    xs, ys = list(table.xs), list(table.ys)
    cell = ((xs[1], xs[2]), (ys[2], ys[3]))
    bend = _bend(cell, sign * (TOLERANCE_PS + margin))
    table.settle(_search(table, lambda x, y: _on_grid(table, x, y) + bend(x, y)))
    assert table.ys == ys
    assert table.xs == (sorted(xs + [_middles(xs)[1]]) if adds else xs)
    assert (cell[0] in table.settled["x"]) is not adds
    assert cell[1] in table.settled["y"]
    assert table.fills() == ([(_middles(xs)[1], y) for y in ys[1:-1]] if adds else [])
    centres = [c for c in table.checks if c["axis"] == "centre"]
    assert len(centres) == (len(xs) - 1) * (len(ys) - 1)
    assert max(abs(c["error_ps"]) for c in centres) == pytest.approx(TOLERANCE_PS + margin, abs=1e-4)


@pytest.mark.parametrize("larger", ["x", "y"])
def test_centre_adds_the_line_across_the_index_whose_middles_miss_more(corner, larger):
    """Both middles hold within the tolerance, 2 ps and 1 ps, and the centre misses by 3 ps."""
    table = _full(corner)
    xs, ys = list(table.xs), list(table.ys)
    cell = ((xs[1], xs[2]), (ys[1], ys[2]))
    x_middle, y_middle = _middles(xs)[1], _middles(ys)[1]
    bend = _bend(cell, 3.0)
    errors = {(x_middle, ys[-1]): 2.0 if larger == "x" else 1.0, (xs[0], y_middle): 1.0 if larger == "x" else 2.0}
    table.settle(_search(table, lambda x, y: _on_grid(table, x, y) + bend(x, y), errors))
    assert table.xs == (sorted(xs + [x_middle]) if larger == "x" else xs)
    assert table.ys == (sorted(ys + [y_middle]) if larger == "y" else ys)
    chosen, other = ("x", "y") if larger == "x" else ("y", "x")
    index = {"x": xs, "y": ys}
    assert table.settled[chosen] == set(zip(index[chosen], index[chosen][1:])) - {cell[chosen == "y"]}
    assert table.settled[other] == set(zip(index[other], index[other][1:]))
    kept = (x_middle, ys[-1]) if larger == "x" else (xs[0], y_middle)
    assert kept in table.points
    assert (x_middle, y_middle) not in table.points


def test_centre_of_a_cell_with_one_settled_interval_adds_across_the_other(corner):
    """The related interval is still open, so the centre takes it even though no middle along it missed."""
    table = _full(corner)
    xs, ys = list(table.xs), list(table.ys)
    cell = ((xs[1], xs[2]), (ys[1], ys[2]))
    table.settled["x"].add(cell[0])
    bend = _bend(cell, 3.0)
    table.settle(_search(table, lambda x, y: _on_grid(table, x, y) + bend(x, y)))
    assert table.xs == xs
    assert table.ys == sorted(ys + [_middles(ys)[1]])
    assert cell[1] not in table.settled["y"]


def _corner_table(corner):
    """Two cases on the curved surface, apart by a cross term, so no two corners of a cell agree."""
    arc = _arc()
    second = dataclasses.replace(arc.cases[0], name="D1_second")
    table = SkewTable(dataclasses.replace(arc, cases=arc.cases + (second,)), corner)
    for x in table.xs:
        for y in table.ys:
            table.points[(x, y)] = {arc.cases[0].name: _outcome(_curved(x, y)),
                                    "D1_second": _outcome(_curved(x, y) + 0.00003 * x * y + 10.0)}
    return table


def _bilinear_by_hand(table, case, cell, x, y):
    (a, b), (c, d) = cell
    s, t = (x - a) / (b - a), (y - c) / (d - c)
    v = {(p, q): table.value(case, p, q) for p in (a, b) for q in (c, d)}
    return (1 - s) * (1 - t) * v[a, c] + (1 - s) * t * v[a, d] + s * (1 - t) * v[b, c] + s * t * v[b, d]


def test_centre_is_predicted_from_its_cells_corners_for_each_case(corner):
    table = _corner_table(corner)
    centres = [p for p in table.probes() if table.pending[p][0] == "centre"]
    assert len(centres) == (len(table.xs) - 1) * (len(table.ys) - 1)
    for point in centres:
        cell = table.pending[point][1]
        for case in table.arc.cases:
            corners = {table.value(case.name, p, q) for p in cell[0] for q in cell[1]}
            assert len(corners) == 4
            expected = _bilinear_by_hand(table, case.name, cell, *point)
            assert table.prediction(case.name, *point) == pytest.approx(expected, abs=1e-9)
            assert table.prediction(case.name, *point) == pytest.approx(sum(corners) / 4, abs=1e-6)
        first, second = (table.prediction(case.name, *point) for case in table.arc.cases)
        assert abs(first - second) > 1.0


def test_centre_next_to_a_line_still_to_fill_takes_the_fills_prediction(corner):
    """A line added in the last round is filled in the same round as the centres beside it."""
    table = _corner_table(corner)
    case = table.arc.cases[0].name
    column = _middles(table.xs)[1]
    table.xs = sorted(table.xs + [column])
    table.points[(column, table.ys[0])] = {c.name: _outcome(_curved(column, table.ys[0])) for c in table.arc.cases}
    table.points[(column, table.ys[-1])] = {c.name: _outcome(_curved(column, table.ys[-1])) for c in table.arc.cases}
    probes = table.probes()
    point = (round((table.xs[1] + column) / 2, 3), _middles(table.ys)[1])
    assert point in probes and table.pending[point][0] == "centre"
    (a, b), (c, d) = table.pending[point][1]
    assert b == column and (b, c) in probes and (b, d) in probes
    corners = [[table.value(case, a, c), table.value(case, a, d)],
               [table.prediction(case, b, c), table.prediction(case, b, d)]]
    s, t = (point[0] - a) / (b - a), (point[1] - c) / (d - c)
    expected = ((1 - s) * (1 - t) * corners[0][0] + (1 - s) * t * corners[0][1]
                + s * (1 - t) * corners[1][0] + s * t * corners[1][1])
    assert table.prediction(case, *point) == pytest.approx(expected, abs=1e-9)


def test_centres_against_a_grid_with_a_hole_fail(corner):
    table = _full(corner)
    found = _search(table, lambda x, y: _plane(x, y))
    del table.points[(table.xs[1], table.ys[1])]
    with pytest.raises(characterise.CharacteriseError, match="to judge the centres against"):
        table.settle(found)


# rounds of a session

class _QuietSession:
    """Stands in for ngspice; the rounds themselves come from the fake run_round."""
    simulated = 0
    peak_kib = None
    process = None
    rounds = 0

    def __init__(self, *arguments, **options):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False


def test_session_rounds_refine_a_bend_that_only_the_centres_see(corner, monkeypatch, tmp_path):
    """The search session runs its rounds on made-up outcomes: a flat table with an 8 ps bend along
    the constrained slew between 516.36 and 1263 ps, which fades to nothing on the first and last
    related slews, so that no middle on an edge line sees it."""
    kit_slews = corner.kit_slews_ps

    def truth(x, y):
        if not 516.36 < x < 1263.0:
            return -100.0
        across = math.sin(math.pi * (x - 516.36) / (1263.0 - 516.36))
        along = math.sin(math.pi * (y - kit_slews[0]) / (kit_slews[-1] - kit_slews[0]))
        return -100.0 - 8.0 * across * along

    rounds = []

    def run_round(session, cell, corner_given, round_number, requests, nodes=None, windows=None):
        rounds.append(requests)
        if round_number > 1:
            assert all(math.isfinite(prediction) for _, _, _, prediction, _ in requests)
        return 150.0, [_outcome(truth(*point)) for _, _, point, _, _ in requests], 0.5, True, {}

    monkeypatch.setattr(characterise, "run_round", run_round)
    monkeypatch.setattr(characterise, "Session", _QuietSession)
    monkeypatch.setattr(characterise.search, "session_deck", lambda *arguments: "")
    monkeypatch.setattr(characterise.search, "tail_deck", lambda text: "")
    monkeypatch.setattr(characterise, "check_windows",
                        lambda session, cell, corner, chosen, timing: {request[0].arc.name: [{"agrees": True}]
                                                                      for request, _ in chosen})
    table = SkewTable(_arc(), corner)
    timing = []
    nominal = characterise._search_session(cells.cell(CELL), corner, Kit(), tmp_path, None, "", [], 0.0, [],
                                           [table], timing, {})
    assert nominal == 150.0

    assert [len(requests) for requests in rounds] == [16, 3 * 2 + 3 * 2 + 9, 2 + 2 * 2 + 2 * 3]
    assert table.xs == sorted(kit_slews + [889.68]) and table.ys == kit_slews
    centres = [check for check in table.checks if check["axis"] == "centre"]
    missed = [(c["constrained_ps"], c["related_ps"]) for c in centres if abs(c["error_ps"]) > TOLERANCE_PS]
    assert missed == [(889.68, 889.68), (889.68, 1885.2)]
    assert all(abs(check["error_ps"]) <= TOLERANCE_PS for check in centres[9:])
    assert not any((check["constrained_ps"], check["related_ps"]) in table.points for check in centres)
    assert table.result()["unsettled"] == {"constrained": [], "related": []}
    assert [entry["session"] for entry in timing] == ["round1", "round2", "round3", "ngspice"]

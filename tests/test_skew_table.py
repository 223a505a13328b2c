import dataclasses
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


def test_probes_run_the_middles_along_the_first_and_last_lines_of_the_other_axis(corner):
    table = _full(corner)
    probes = table.probes()
    xs, ys = table.xs, table.ys
    along_x = [(m, y) for m in _middles(xs) for y in (ys[0], ys[-1])]
    along_y = [(x, m) for m in _middles(ys) for x in (xs[0], xs[-1])]
    assert probes == along_x + along_y
    assert len(set(probes)) == len(probes)
    assert table.pending[along_x[0]] == ("x", (xs[0], xs[1]))
    assert table.pending[along_y[-1]] == ("y", (ys[-2], ys[-1]))


def test_probes_list_fills_first_and_skip_settled_intervals(corner):
    table = _full(corner)
    xs, ys = table.xs, table.ys
    del table.points[(xs[2], ys[1])]
    table.settled["x"].add((xs[0], xs[1]))
    table.settled["y"].add((ys[2], ys[3]))
    probes = table.probes()
    assert probes[0] == (xs[2], ys[1])
    assert table.pending[probes[0]] == ("fill", None)
    assert not any(x == _middles(xs)[0] for x, _ in probes)
    assert not any(y == _middles(ys)[2] for _, y in probes)
    assert len(probes) == 1 + 2 * (len(xs) - 2) + 2 * (len(ys) - 2)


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
        key = (kind, index.index(interval[0]))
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
    added = [p for p in found if (p[0] if axis == "x" else p[1]) == middle]
    assert added and all(table.points[p] is found[p] for p in added)
    unadded = [p for p in found if (p[0] if axis == "x" else p[1]) == _middles(index)[1]]
    assert unadded and not any(p in table.points for p in unadded)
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

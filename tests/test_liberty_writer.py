import copy
import dataclasses
import json
import re
import shutil
import subprocess
from importlib.util import module_from_spec, spec_from_file_location
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell

from degrade_correlator import __main__ as command_line
from degrade_correlator import cells, delay, liberty_writer, prove, stimulus, tables
from degrade_correlator.kit import THRESHOLD_KEYS, Kit
from degrade_correlator.liberty_writer import (
    CHECKS_SUFFIX,
    DELAY_SUFFIX,
    NOMINAL_KEYS,
    NOMINAL_ROUNDING_PS,
    PRINTED_SHARE,
    ROUNDING_PS,
    UNIT_KEYS,
    LibertyWriterError,
    read_checks_results,
    read_delay_results,
    read_results,
    write_library,
)

# CELL.json and CELL.delay.json of every planned cell at each corner and CELL.checks.json of the
# sequential cells, made up for these tests
CASES = Path(__file__).parent / "cases" / "liberty_writer"
PROBES = module_from_spec(spec_from_file_location("probes", CASES / "probes.py"))
PROBES.__spec__.loader.exec_module(PROBES)
COMMITTED = Path(__file__).parent.parent / "results"
CORNERS = ("typ", "slow", "fast")
SKEW_CELL = "sg13g2_dfrbp_2"


@pytest.fixture(scope="module")
def kit():
    return Kit()


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def results_of(corner, cell):
    return json.loads((CASES / corner / f"{cell}.json").read_text())


def arc_of(results, pin, level):
    for arc in results["pulse_width"]:
        if (arc["pin"], arc["level"]) == (pin, level):
            return arc
    raise KeyError(f"{results['cell']} has no {pin} {level} arc")


def paths_of(corner, folder=CASES):
    """Every results file of a corner: both files of every cell and the checks files."""
    return sorted((folder / corner).glob("*.json"))


def constraint_paths(corner, folder):
    return [path for path in paths_of(corner, folder) if not path.name.endswith((DELAY_SUFFIX, CHECKS_SUFFIX))]


def written(folder, kit, corner, left_out=(), paths=None):
    path = write_library(corner, paths or paths_of(corner), folder, kit, left_out)
    return path, parse_liberty(path.read_text())


def pulse_timings(library, cell, pin):
    group = select_cell(library, cell).get_group("pin", pin)
    return [t for t in group.get_groups("timing") if t["timing_type"] == "min_pulse_width"]


def text(value):
    return getattr(value, "value", value)


def test_width_in_ns_matches_results_in_ps(tmp_path, kit):
    _, library = written(tmp_path, kit, "slow")
    expected = arc_of(results_of("slow", "sg13g2_dfrbp_2"), "CLK", "low")

    assert text(library["time_unit"]) == "1ns"
    [timing] = pulse_timings(library, "sg13g2_dfrbp_2", "CLK")
    table = timing.get_group("fall_constraint")
    assert table.get_array("values")[0][2] * 1000 == pytest.approx(expected["widths_ps"][2], abs=1e-6)
    assert table.get_array("index_1")[0][2] * 1000 == pytest.approx(expected["slews_ps"][2], abs=1e-6)


def test_capacitance_in_pf_matches_results_in_ff(tmp_path, kit):
    _, library = written(tmp_path, kit, "fast")
    expected = results_of("fast", "sg13g2_dfrbp_2")["capacitance_ff"]["RESET_B"]

    assert library.get_attribute("capacitive_load_unit") == [1, "pf"]
    pin = select_cell(library, "sg13g2_dfrbp_2").get_group("pin", "RESET_B")
    assert pin["fall_capacitance"] * 1000 == pytest.approx(expected["fall"], abs=1e-6)
    assert pin["rise_capacitance"] * 1000 == pytest.approx(expected["rise"], abs=1e-6)
    assert pin["capacitance"] * 1000 == pytest.approx((expected["rise"] + expected["fall"]) / 2, abs=1e-3)


def test_header_follows_shipped_library_but_for_the_slew_window(tmp_path, kit):
    _, library = written(tmp_path, kit, "slow")
    corner = kit.corner("slow")

    assert library.args == ["sg13g2_dc_slow"]
    for key in UNIT_KEYS + THRESHOLD_KEYS + NOMINAL_KEYS + ("default_operating_conditions",):
        if key.startswith("slew_") and "_threshold_pct_" in key:
            continue
        assert library.get_attribute(key) == corner.header.get_attribute(key), key
    assert [library.get_attribute(f"slew_{end}_threshold_pct_{direction}") for direction in ("rise", "fall")
            for end in ("lower", "upper")] == [33, 93, 7, 67]
    assert corner.header.get_attribute("slew_lower_threshold_pct_rise") == 20
    [conditions] = library.get_groups("operating_conditions")
    assert conditions["voltage"] == corner.vdd
    assert conditions["temperature"] == corner.temperature
    assert library.get_attributes("voltage_map") == [["VDD", corner.vdd], ["VSS", 0]]
    [template] = [g for g in library.get_groups("lu_table_template") if g.args == ["pulse_width_template"]]
    assert list(template.get_array("index_1")[0] * 1000) == pytest.approx(corner.kit_slews_ps, abs=1e-6)


def test_text_is_reproducible(tmp_path, kit):
    first, _ = written(tmp_path / "first", kit, "typ")
    second, _ = written(tmp_path / "second", kit, "typ")

    assert first.name == "sg13g2_dc_typ.lib"
    assert first.read_bytes() == second.read_bytes()
    lines = first.read_text().splitlines()
    assert lines[0] == ("/* Generated by degrade_correlator write-lib from the results of corner typ. "
                        "Edit the results or the writer, not this file. */")
    cell_lines = [line.strip() for line in lines if line.strip().startswith("cell (")]
    assert cell_lines == [f"cell ({name}) {{" for name in sorted(cells.CELLS)]


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_library(tmp_path, kit, corner):
    """OpenSTA reads every cell and times the inverter from our table at a point of its index."""
    sta = tool("sta")
    path, _ = written(tmp_path, kit, corner)
    arc = delays_of(corner, "sg13g2_inv_2")["delay"][0]
    row, column = 2, 3
    slew, load = arc["slews_ps"][row], arc["loads_ff"][column]
    netlist = tmp_path / "top.v"
    netlist.write_text("module top (in, out);\n  input in;\n  output out;\n"
                       "  sg13g2_inv_2 inverter (.A(in), .Y(out));\nendmodule\n")
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_liberty {path}\n"
        "foreach cell [get_lib_cells */*] { puts [get_full_name $cell] }\n"
        f"report_lib_cell sg13g2_dc_{corner}/sg13g2_dllrq_1\n"
        f"report_lib_cell sg13g2_dc_{corner}/sg13g2_inv_2\n"
        f"read_verilog {netlist}\n"
        "link_design top\n"
        f"set_input_transition {slew / 1000} [get_ports in]\n"
        f"set_load {load / 1000} [get_ports out]\n"
        "report_dcalc -from inverter/A -to inverter/Y -digits 6\n"
    )

    run = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "warning" not in output.lower(), output
    assert "error" not in output.lower(), output
    for cell in cells.CELLS:
        assert f"sg13g2_dc_{corner}/{cell}" in output.split(), output
    for kind in ("recovery", "removal"):
        assert re.search(rf"GATE_N -> RESET_B\s+{kind}\s+\^ -> \^", output), output
    assert re.search(r"A -> Y\s+combinational\s+\^ -> v\s+v -> \^", output), output

    # Y rises as A falls, and the rising delay is cell_rise at the slew's row and the load's column
    found = re.findall(r"A (\^|v) -> Y (\^|v).*?Delay = ([0-9.]+).*?Slew = ([0-9.]+)", output, re.S)
    assert [edges for *edges, _, _ in found] == [["^", "v"], ["v", "^"]], output
    tables = arc["tables"]
    for (_, _, delay_ns, slew_ns), direction in zip(found, ("fall", "rise")):
        assert float(delay_ns) * 1000 == pytest.approx(tables[f"cell_{direction}"]["values_ps"][row][column], abs=1e-3)
        assert float(slew_ns) * 1000 == pytest.approx(tables[f"{direction}_transition"]["values_ps"][row][column],
                                                      abs=1e-3)


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads_library(tmp_path, kit, corner):
    yosys = tool("yosys")
    path, _ = written(tmp_path, kit, corner)

    run = subprocess.run([yosys, "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "warning" not in output.lower(), output
    assert "error" not in output.lower(), output


def test_left_out_arc_is_absent(tmp_path, kit):
    left_out = {("sg13g2_dfrbp_2", "CLK_low"), ("sg13g2_dlhq_1", "GATE_high")}
    _, library = written(tmp_path, kit, "typ", left_out)

    [clock] = pulse_timings(library, "sg13g2_dfrbp_2", "CLK")
    assert [g.group_name for g in clock.groups] == ["rise_constraint"]
    [reset] = pulse_timings(library, "sg13g2_dfrbp_2", "RESET_B")
    assert [g.group_name for g in reset.groups] == ["fall_constraint"]
    assert pulse_timings(library, "sg13g2_dlhq_1", "GATE") == []


@pytest.mark.parametrize("cell, arc", [("sg13g2_dfrbp_2", "D_high"), ("sg13g2_dlhq_1", "RESET_B_recovery"),
                                       ("sg13g2_dfrbp_2", "SET_B_removal"), ("sg13g2_inv_2", "A_X"),
                                       ("sg13g2_dfrbpq_1", "CLK_Q_N")])
def test_unknown_left_out_arc_fails(tmp_path, kit, cell, arc):
    with pytest.raises(LibertyWriterError, match=f"{cell} has no pulse-width, recovery, removal or delay arc {arc}"):
        written(tmp_path, kit, "typ", {(cell, arc)})


def test_missing_results_file_fails(tmp_path, kit):
    with pytest.raises(LibertyWriterError, match="missing"):
        read_results(tmp_path / "sg13g2_dlhq_1.json", kit.corner("typ"))


def test_garbled_json_fails(tmp_path, kit):
    path = tmp_path / "sg13g2_dlhq_1.json"
    path.write_text((CASES / "typ" / "sg13g2_dlhq_1.json").read_text()[:-40])

    with pytest.raises(LibertyWriterError, match="invalid JSON"):
        read_results(path, kit.corner("typ"))


def test_mismatched_table_lengths_fail(tmp_path, kit):
    results = results_of("typ", "sg13g2_dfrbp_2")
    arc_of(results, "RESET_B", "low")["widths_ps"].pop()
    path = tmp_path / "sg13g2_dfrbp_2.json"
    path.write_text(json.dumps(results))

    with pytest.raises(LibertyWriterError, match="lengths differ"):
        read_results(path, kit.corner("typ"))


def test_dfrbp_clock_arcs_hold_reset_condition(tmp_path, kit):
    _, library = written(tmp_path, kit, "typ")

    [clock] = pulse_timings(library, "sg13g2_dfrbp_2", "CLK")
    assert text(clock["related_pin"]) == "CLK"
    assert text(clock["when"]) == "RESET_B"
    assert text(clock["sdf_cond"]) == "RESET_B == 1'b1"
    assert sorted(g.group_name for g in clock.groups) == ["fall_constraint", "rise_constraint"]

    [reset] = pulse_timings(library, "sg13g2_dfrbp_2", "RESET_B")
    assert "when" not in reset
    assert "sdf_cond" not in reset


def test_latch_reset_arc_holds_its_closed_gate(tmp_path, kit):
    _, library = written(tmp_path, kit, "typ")
    [reset] = pulse_timings(library, "sg13g2_dllrq_1", "RESET_B")
    assert text(reset["when"]) == "GATE_N"
    assert text(reset["sdf_cond"]) == "GATE_N == 1'b1"


def damaged(folder, change, corner="typ", cell="sg13g2_dlhq_1"):
    """Writes a synthetic results file after change(results, arc) and returns its path."""
    results = results_of(corner, cell)
    change(results, results["pulse_width"][0])
    path = folder / corner / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(results))
    return path


def refused(path, corner, field):
    with pytest.raises(LibertyWriterError) as error:
        read_results(path, corner)
    message = str(error.value)
    assert message.startswith(str(path)), message
    assert field in message, message
    return message


def set_width(arc, number, width):
    """Sets the written width and its binding case's width at one slew."""
    arc["widths_ps"][number] = width
    arc["cases"][arc["binding_case"][number]]["widths_ps"][number] = width


def set_all_widths(arc, number, width):
    arc["widths_ps"][number] = width
    for case in arc["cases"].values():
        case["widths_ps"][number] = width


def columns(arc):
    """Every list of the arc that holds one entry per slew, the slews aside."""
    return [arc["widths_ps"], arc["criteria"], arc["binding_case"]] + [
        case[key] for case in arc["cases"].values() for key in ("widths_ps", "criteria", "trials")]


def reverse(results, arc):
    for values in columns(arc):
        values.reverse()


def one_point(results, arc):
    for values in [arc["slews_ps"]] + columns(arc):
        del values[1:]


def without_kit_slew(results, arc):
    number = arc["slews_ps"].index(1263.0)
    for values in [arc["slews_ps"]] + columns(arc):
        del values[number]


def descending_slews(results, arc):
    arc["slews_ps"][0], arc["slews_ps"][1] = arc["slews_ps"][1], arc["slews_ps"][0]


@pytest.mark.parametrize("change, field", [
    (reverse, "pulse_width[0].widths_ps[0] 4179.0 ps lies above"),
    (lambda results, arc: set_width(arc, 2, 1e-9), "pulse_width[0].widths_ps[2] 1e-09 ps prints as 0"),
    (lambda results, arc: set_width(arc, 2, 1e30), "pulse_width[0].widths_ps[2] 1e+30 ps lies above"),
    (one_point, "pulse_width[0].slews_ps [18.6] holds 1 point"),
    (without_kit_slew, "pulse_width[0].slews_ps [18.6, 41.2, 516.36, 2507.4] lacks the kit's slew 1263.0 ps"),
    (descending_slews, "pulse_width[0].slews_ps[1] 18.6 ps does not rise above"),
    (lambda results, arc: arc["widths_ps"].__setitem__(1, 70.0),
     "pulse_width[0].widths_ps[1] 70.0 ps is not the widest"),
    (lambda results, arc: arc["criteria"].__setitem__(0, "input_swing"), "pulse_width[0].criteria[0]"),
    (lambda results, arc: arc["binding_case"].__setitem__(0, "Q_other"), "pulse_width[0].binding_case[0]"),
    (lambda results, arc: arc["cases"]["Q_fall"]["trials"].pop(), "pulse_width[0].cases.Q_fall.trials"),
    (lambda results, arc: arc["cases"]["Q_rise"]["widths_ps"].pop(), "pulse_width[0].cases.Q_rise.widths_ps"),
    (lambda results, arc: arc["cases"]["Q_rise"]["criteria"].append("peak"), "pulse_width[0].cases.Q_rise.criteria"),
    (lambda results, arc: arc.pop("cases"), "pulse_width[0] has no key 'cases'"),
    (lambda results, arc: results.__setitem__("nominal_delay_ps", 0.0), "nominal_delay_ps 0.0"),
    (lambda results, arc: results.pop("nominal_delay_ps"), "nominal_delay_ps"),
])
def test_impossible_table_fails(tmp_path, kit, change, field):
    refused(damaged(tmp_path, change), kit.corner("typ"), field)


def test_case_widths_must_hold_the_floor(tmp_path, kit):
    def change(results, arc):
        arc["cases"]["Q_rise"]["widths_ps"][0] = 30.0

    refused(damaged(tmp_path, change), kit.corner("typ"), "pulse_width[0].cases.Q_rise.widths_ps[0] 30.0 ps lies below")


@pytest.mark.parametrize("key, value", [("kit", "sky130"), ("section", "mos_ss"), ("vdd", 1.08),
                                        ("vdd", 1.2 + 1e-6), ("vdd", "1.2"), ("temperature", 125.0),
                                        ("corner", "slow")])
def test_results_of_another_corner_fail(tmp_path, kit, key, value):
    path = damaged(tmp_path, lambda results, arc: results.__setitem__(key, value))
    refused(path, kit.corner("typ"), key)


def test_results_read_at_the_wrong_corner_fail(kit):
    refused(CASES / "typ" / "sg13g2_dlhq_1.json", kit.corner("slow"), "corner 'typ' is not 'slow'")


def floor_limit(kit, slew):
    return stimulus.floor_ps(slew, kit.corner("typ")) * (1 - PRINTED_SHARE) - ROUNDING_PS


def reference_limit(kit, slew, nominal, factor=2):
    reference = stimulus.floor_ps(slew, kit.corner("typ")) + factor * nominal
    return reference * (1 + PRINTED_SHARE) + factor * NOMINAL_ROUNDING_PS + ROUNDING_PS


@pytest.mark.parametrize("step, passes", [(-0.0002, False), (0.0002, True)])
def test_width_just_below_the_floor_fails(tmp_path, kit, step, passes):
    width = round(floor_limit(kit, 41.2) + step, 4)
    path = damaged(tmp_path, lambda results, arc: set_all_widths(arc, 1, width))
    if passes:
        assert read_results(path, kit.corner("typ"))["pulse_width"][0]["widths_ps"][1] == width
    else:
        refused(path, kit.corner("typ"), f"widths_ps[1] {width} ps lies below the full-swing width 68.6667 ps")


@pytest.mark.parametrize("step, passes", [(0.0002, False), (-0.0002, True)])
def test_width_just_above_the_reference_trial_fails(tmp_path, kit, step, passes):
    nominal = results_of("typ", "sg13g2_dlhq_1")["nominal_delay_ps"]
    width = round(reference_limit(kit, 18.6, nominal) + step, 4)

    def change(results, arc):
        set_width(arc, 0, width)
        arc["criteria"][0] = arc["cases"][arc["binding_case"][0]]["criteria"][0]

    path = damaged(tmp_path, change)
    if passes:
        assert read_results(path, kit.corner("typ"))["pulse_width"][0]["widths_ps"][0] == width
    else:
        refused(path, kit.corner("typ"), f"widths_ps[0] {width} ps lies above")


@pytest.fixture
def wider_reference(monkeypatch):
    """The dlhq_1 plan with a wide reference trial of three nominal delays on GATE high."""
    plan = cells.CELLS["sg13g2_dlhq_1"]
    arcs = tuple(dataclasses.replace(arc, reference_factor=3) if arc.name == "GATE_high" else arc for arc in plan.arcs)
    monkeypatch.setitem(cells.CELLS, "sg13g2_dlhq_1", dataclasses.replace(plan, arcs=arcs))


@pytest.mark.parametrize("step, passes", [(0.0002, False), (-0.0002, True)])
def test_width_over_slew_takes_the_plans_reference_factor(tmp_path, kit, wider_reference, step, passes):
    nominal = results_of("typ", "sg13g2_dlhq_1")["nominal_delay_ps"]
    width = round(reference_limit(kit, 18.6, nominal, factor=3) + step, 4)
    assert width > reference_limit(kit, 18.6, nominal)
    path = damaged(tmp_path, lambda results, arc: set_all_widths(arc, 0, width))
    if passes:
        assert read_results(path, kit.corner("typ"))["pulse_width"][0]["widths_ps"][0] == width
    else:
        refused(path, kit.corner("typ"), f"widths_ps[0] {width} ps lies above")


@pytest.mark.parametrize("widths, binding", [((57.4, 60.1), "Q_rise"), ((60.1, 57.4), "Q_fall")])
def test_binding_case_that_is_not_the_widest_fails_in_either_order(tmp_path, kit, widths, binding):
    def change(results, arc):
        arc["cases"]["Q_rise"]["widths_ps"][0], arc["cases"]["Q_fall"]["widths_ps"][0] = widths
        arc["binding_case"][0] = binding

    refused(damaged(tmp_path, change), kit.corner("typ"), "pulse_width[0].binding_case[0]")


@pytest.mark.parametrize("widths, binding", [((57.4, 60.1), "Q_fall"), ((60.1, 57.4), "Q_rise")])
def test_widest_case_binds_in_either_order(tmp_path, kit, widths, binding):
    def change(results, arc):
        arc["cases"]["Q_rise"]["widths_ps"][0], arc["cases"]["Q_fall"]["widths_ps"][0] = widths
        arc["binding_case"][0] = binding

    results = read_results(damaged(tmp_path, change), kit.corner("typ"))
    assert results["pulse_width"][0]["binding_case"][0] == binding


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_results_read(kit, corner):
    paths = constraint_paths(corner, COMMITTED)
    assert paths
    for path in paths:
        results = json.loads(path.read_text())
        skews = [arc for arc in cells.cell(path.stem).skews if arc.kind in ("recovery", "removal")]
        loaded = [arc for arc in cells.cell(path.stem).arcs if arc.output is not None]
        if skews and "recovery_removal" not in results:
            # written before recovery and removal were characterised, and refused until the cell is run again
            refused(path, kit.corner(corner), "has no key 'recovery_removal'")
        elif loaded and not all("loads_ff" in arc for arc in results["pulse_width"] if arc["pin"] == loaded[0].pin
                                and arc["level"] == loaded[0].level):
            # written before the width of a pulse passed to an output had a load axis
            refused(path, kit.corner(corner), f"holds a table over slew only, but {loaded[0].name}")
        else:
            assert read_results(path, kit.corner(corner))["cell"] == path.stem
    for path in sorted((COMMITTED / corner).glob(f"*{CHECKS_SUFFIX}")):
        assert read_checks_results(path, kit.corner(corner))["cell"] == path.name[:-len(CHECKS_SUFFIX)]


def test_file_named_after_another_cell_fails(tmp_path, kit):
    path = tmp_path / "sg13g2_dfrbp_2.json"
    path.write_text((CASES / "typ" / "sg13g2_dlhq_1.json").read_text())

    with pytest.raises(LibertyWriterError, match="sg13g2_dfrbp_2.json holds results of sg13g2_dlhq_1"):
        write_library("typ", [path], tmp_path, kit)


def test_two_files_for_one_cell_fail(tmp_path, kit):
    copy = tmp_path / "copy" / "sg13g2_dlhq_1.json"
    copy.parent.mkdir()
    copy.write_text((CASES / "typ" / "sg13g2_dlhq_1.json").read_text())

    with pytest.raises(LibertyWriterError, match="both hold results of sg13g2_dlhq_1"):
        write_library("typ", paths_of("typ") + [copy], tmp_path, kit)


def test_folder_instead_of_files_fails(tmp_path, kit):
    with pytest.raises(LibertyWriterError, match="takes a list of results files"):
        write_library("typ", CASES, tmp_path, kit)


def test_no_results_files_fail(tmp_path, kit):
    with pytest.raises(LibertyWriterError, match="no results files for corner typ"):
        write_library("typ", [], tmp_path, kit)


def test_cases_other_than_the_plan_fail(tmp_path, kit):
    def change(results, arc):
        arc["cases"]["Q_other"] = arc["cases"].pop("Q_rise")
        arc["binding_case"] = ["Q_other" if name == "Q_rise" else name for name in arc["binding_case"]]

    path = damaged(tmp_path, change)
    with pytest.raises(LibertyWriterError, match="arc GATE_high holds cases"):
        write_library("typ", [path, CASES / "typ" / "sg13g2_dlhq_1.delay.json"], tmp_path, kit)


def skew_of(results, pin, kind):
    for arc in results["recovery_removal"]:
        if (arc["pin"], arc["kind"]) == (pin, kind):
            return arc
    raise KeyError(f"{results['cell']} has no {pin} {kind} arc")


def skew_timings(library, cell, pin):
    group = select_cell(library, cell).get_group("pin", pin)
    return [t for t in group.get_groups("timing") if t["timing_type"] != "min_pulse_width"]


def skew_timing(library, cell, pin, kind):
    [timing] = [t for t in skew_timings(library, cell, pin) if t["timing_type"] == f"{kind}_rising"]
    return timing


@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_skew_in_ns_matches_results_in_ps(tmp_path, kit, kind):
    _, library = written(tmp_path, kit, "slow")
    expected = skew_of(results_of("slow", SKEW_CELL), "RESET_B", kind)

    timing = skew_timing(library, SKEW_CELL, "RESET_B", kind)
    assert text(timing["related_pin"]) == "CLK"
    assert "when" not in timing
    table = timing.get_group("rise_constraint")
    assert table.args == ["recovery_removal_template"]
    values = table.get_array("values")
    assert values.shape == (len(expected["constrained_slews_ps"]), len(expected["related_slews_ps"]))
    assert values[2][1] * 1000 == pytest.approx(expected["values_ps"][2][1], abs=1e-6)
    assert table.get_array("index_1")[0][2] * 1000 == pytest.approx(expected["constrained_slews_ps"][2], abs=1e-6)
    assert table.get_array("index_2")[0][1] * 1000 == pytest.approx(expected["related_slews_ps"][1], abs=1e-6)


def test_negative_skew_is_written_as_it_is(tmp_path, kit):
    path, library = written(tmp_path, kit, "typ")
    expected = skew_of(results_of("typ", SKEW_CELL), "RESET_B", "removal")["values_ps"][0][0]

    assert expected == -97.31
    assert '"-0.09731, ' in path.read_text()
    table = skew_timing(library, SKEW_CELL, "RESET_B", "removal").get_group("rise_constraint")
    assert table.get_array("values")[0][0] == pytest.approx(-0.09731, abs=1e-9)


def test_skew_template_holds_the_kit_slews(tmp_path, kit):
    _, library = written(tmp_path, kit, "typ")
    slews = kit.corner("typ").kit_slews_ps

    [template] = [g for g in library.get_groups("lu_table_template") if g.args == ["recovery_removal_template"]]
    assert template["variable_1"] == "constrained_pin_transition"
    assert template["variable_2"] == "related_pin_transition"
    for index in ("index_1", "index_2"):
        assert list(template.get_array(index)[0] * 1000) == pytest.approx(slews, abs=1e-6)


def test_skew_groups_hold_side_inputs_and_related_pin(tmp_path, kit):
    _, library = written(tmp_path, kit, "typ")

    conditions = {
        "RESET_B": ("!SCD&!SCE&SET_B", "SCD == 1'b0 && SCE == 1'b0 && SET_B == 1'b1"),
        "SET_B": ("RESET_B&!SCD&!SCE", "RESET_B == 1'b1 && SCD == 1'b0 && SCE == 1'b0"),
    }
    for pin, (condition, sdf) in conditions.items():
        timings = skew_timings(library, "sg13g2_sdfbbp_1", pin)
        assert [t["timing_type"] for t in timings] == ["recovery_rising", "removal_rising"]
        for timing in timings:
            assert text(timing["related_pin"]) == "CLK"
            assert text(timing["when"]) == condition
            assert text(timing["sdf_cond"]) == sdf

    timings = skew_timings(library, "sg13g2_dllrq_1", "RESET_B")
    assert [text(t["related_pin"]) for t in timings] == ["GATE_N", "GATE_N"]
    assert skew_timings(library, "sg13g2_dllrq_1", "GATE_N") == []
    assert skew_timings(library, "sg13g2_dlhq_1", "GATE") == []


def test_storage_groups(tmp_path, kit):
    path, library = written(tmp_path, kit, "typ")

    flop = select_cell(library, "sg13g2_sdfbbp_1").get_group("ff")
    assert flop.args == ["IQ", "IQN"]
    assert {a.name: text(a.value) for a in flop.attributes} == {
        "clocked_on": "CLK", "next_state": "(SCE&SCD)|(!SCE&D)", "clear": "!RESET_B", "preset": "!SET_B",
        "clear_preset_var1": "H", "clear_preset_var2": "L"}
    lines = [line.strip() for line in path.read_text().splitlines()]
    assert "clear_preset_var1 : H;" in lines
    assert "clear_preset_var2 : L;" in lines

    latch = select_cell(library, "sg13g2_dllrq_1").get_group("latch")
    assert latch.args == ["IQ", "IQN"]
    assert {a.name: text(a.value) for a in latch.attributes} == {
        "enable": "!GATE_N", "data_in": "D", "clear": "!RESET_B"}


def test_clock_gate_cell(tmp_path, kit):
    _, library = written(tmp_path, kit, "typ")
    cell = select_cell(library, "sg13g2_slgcp_1")

    assert text(cell["clock_gating_integrated_cell"]) == "latch_posedge_precontrol"
    assert cell.get_groups("ff") == [] and cell.get_groups("latch") == []
    roles = {"CLK": "clock_gate_clock_pin", "GATE": "clock_gate_enable_pin", "SCE": "clock_gate_test_pin",
             "GCLK": "clock_gate_out_pin"}
    for pin, role in roles.items():
        group = cell.get_group("pin", pin)
        assert group[role] == "true", pin
        assert [r for r in roles.values() if r in group] == [role], pin
    assert cell.get_group("pin", "CLK")["clock"] == "true"
    gate_clock = cell.get_group("pin", "GCLK")
    assert text(gate_clock["state_function"]) == "CLK&int_GATE"
    assert "function" not in gate_clock

    internal = cell.get_group("pin", "int_GATE")
    assert internal["direction"] == "internal"
    assert text(internal["internal_node"]) == "int_GATE"
    table = cell.get_group("statetable")
    assert [text(a) for a in table.args] == ["CLK GATE SCE", "int_GATE"]
    rows = [row.split() for row in text(table["table"]).split(",")]
    assert rows == [["L", "L", "L", ":", "-", ":", "L"], ["L", "L", "H", ":", "-", ":", "H"],
                    ["L", "H", "L", ":", "-", ":", "H"], ["L", "H", "H", ":", "-", ":", "H"],
                    ["H", "-", "-", ":", "-", ":", "N"]]


def test_left_out_skew_arc_is_absent(tmp_path, kit):
    left_out = {(SKEW_CELL, "RESET_B_recovery"), ("sg13g2_sdfbbp_1", "SET_B_removal")}
    _, library = written(tmp_path, kit, "typ", left_out)

    assert [t["timing_type"] for t in skew_timings(library, SKEW_CELL, "RESET_B")] == ["removal_rising"]
    assert [t["timing_type"] for t in skew_timings(library, "sg13g2_sdfbbp_1", "SET_B")] == ["recovery_rising"]
    assert len(skew_timings(library, "sg13g2_sdfbbp_1", "RESET_B")) == 2


def corner_copy(folder, change, corner="typ", cell=SKEW_CELL):
    """Every results file of a corner, with one cell's file written after change(results)."""
    paths = []
    for path in paths_of(corner):
        if path.stem == cell:
            results = json.loads(path.read_text())
            change(results)
            path = folder / corner / path.name
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(results))
        paths.append(path)
    return paths


def drop_removal(results):
    results["recovery_removal"] = [arc for arc in results["recovery_removal"] if arc["kind"] != "removal"]


def test_skew_arc_without_results_fails(tmp_path, kit):
    paths = corner_copy(tmp_path / "results", drop_removal)

    message = "results of sg13g2_dfrbp_2 at typ: no results for arc RESET_B_removal"
    with pytest.raises(LibertyWriterError, match=message):
        write_library("typ", paths, tmp_path / "out", kit)
    assert not (tmp_path / "out").exists()
    _, library = written(tmp_path / "left", kit, "typ", {(SKEW_CELL, "RESET_B_removal")}, paths)
    assert [t["timing_type"] for t in skew_timings(library, SKEW_CELL, "RESET_B")] == ["recovery_rising"]


def damaged_skew(folder, change, cell=SKEW_CELL, corner="typ"):
    """Writes a synthetic results file after change(results, arc) on its first recovery or removal arc."""
    results = results_of(corner, cell)
    change(results, results["recovery_removal"][0] if results.get("recovery_removal") else None)
    path = folder / corner / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(results))
    return path


def set_skew(arc, row, column, value):
    """Sets the written value and every case's value at one point."""
    arc["values_ps"][row][column] = value
    for case in arc["cases"].values():
        case["values_ps"][row][column] = value
    match_settled(arc, row, column)


def match_settled(arc, row, column):
    """Keeps a recovery table's two searches behind an edited value, the writes' search giving it."""
    for case in arc["cases"].values():
        if "start" in case:
            value = case["values_ps"][row][column]
            case["written_ps"][row][column] = value
            case["settled_ps"][row][column] = round(value - 1.0, 4) if isinstance(value, (int, float)) else value
            case["start"][row][column] = "written"
    if "start" in arc:
        arc["start"][row][column] = "written"


def skew_columns(arc):
    return [arc[key] for key in ("values_ps", "span_ps", "criteria", "binding_case")] + [
        case[key] for case in arc["cases"].values() for key in ("values_ps", "criteria", "trials")]


def drop_constrained(slew):
    def change(results, arc):
        number = arc["constrained_slews_ps"].index(slew)
        del arc["constrained_slews_ps"][number]
        for table in skew_columns(arc):
            del table[number]
    return change


def drop_related(slew):
    def change(results, arc):
        number = arc["related_slews_ps"].index(slew)
        del arc["related_slews_ps"][number]
        for table in skew_columns(arc):
            for row in table:
                del row[number]
    return change


def transpose(results, arc):
    arc["values_ps"] = [list(column) for column in zip(*arc["values_ps"])]


def case_of(arc):
    [name] = arc["cases"]
    return arc["cases"][name]


def rename_case(results, arc):
    arc["cases"]["D0_capture"] = arc["cases"].pop("D1_capture")
    arc["binding_case"] = [["D0_capture"] * len(row) for row in arc["binding_case"]]


SKEW = "recovery_removal[0]"


@pytest.mark.parametrize("change, field", [
    (lambda results, arc: arc["values_ps"].pop(), f"{SKEW}.values_ps holds 4 rows for 5 constrained slews"),
    (lambda results, arc: arc["values_ps"][2].pop(), f"{SKEW}.values_ps[2] holds 3 entries for 4 related slews"),
    (transpose, f"{SKEW}.values_ps holds 4 rows for 5 constrained slews"),
    (lambda results, arc: arc["span_ps"][1].append(900.0), f"{SKEW}.span_ps[1] holds 5 entries"),
    (lambda results, arc: arc["criteria"].__setitem__(3, "no_switch"), f"{SKEW}.criteria[3] holds no list"),
    (lambda results, arc: arc["binding_case"].pop(0), f"{SKEW}.binding_case holds 4 rows"),
    (lambda results, arc: case_of(arc)["values_ps"][4].pop(), f"{SKEW}.cases.D1_capture.values_ps[4] holds 3"),
    (lambda results, arc: case_of(arc)["trials"].pop(), f"{SKEW}.cases.D1_capture.trials holds 4 rows"),
    (lambda results, arc: case_of(arc)["trials"][0].__setitem__(1, 0), f"{SKEW}.cases.D1_capture.trials[0][1] 0"),
    (lambda results, arc: arc["constrained_slews_ps"].reverse(),
     f"{SKEW}.constrained_slews_ps[1] 1263.0 ps does not rise above"),
    (lambda results, arc: arc["related_slews_ps"].__setitem__(1, 18.6),
     f"{SKEW}.related_slews_ps[1] 18.6 ps does not rise above"),
    (lambda results, arc: arc["related_slews_ps"].__setitem__(0, 0.0), f"{SKEW}.related_slews_ps[0] 0.0 ps"),
    (drop_constrained(516.36), f"{SKEW}.constrained_slews_ps [18.6, 41.2, 1263.0, 2507.4] lacks the kit's slew 516.36"),
    (drop_related(2507.4), f"{SKEW}.related_slews_ps [18.6, 516.36, 1263.0] lacks the kit's slew 2507.4"),
    (lambda results, arc: set_skew(arc, 1, 1, float("nan")), f"{SKEW}.values_ps[1][1] nan is not a finite number"),
    (lambda results, arc: set_skew(arc, 1, 1, float("-inf")), f"{SKEW}.values_ps[1][1] -inf is not a finite"),
    (lambda results, arc: set_skew(arc, 1, 1, "0.04"), f"{SKEW}.values_ps[1][1] '0.04' is not a finite"),
    (lambda results, arc: set_skew(arc, 1, 1, None), f"{SKEW}.values_ps[1][1] None is not a finite"),
    (lambda results, arc: case_of(arc)["values_ps"][3].__setitem__(0, float("inf")),
     f"{SKEW}.cases.D1_capture.values_ps[3][0] inf is not a finite"),
    (lambda results, arc: arc["span_ps"][0].__setitem__(3, float("nan")), f"{SKEW}.span_ps[0][3] nan is not"),
    (lambda results, arc: arc["span_ps"][0].__setitem__(3, 0.0), f"{SKEW}.span_ps[0][3] 0.0 ps is not positive"),
    (lambda results, arc: arc["values_ps"][3].__setitem__(2, arc["values_ps"][3][2] + 0.0001),
     f"{SKEW}.values_ps[3][2] 122.2001 ps is not the largest case value, 122.2 ps of case D1_capture"),
    (lambda results, arc: arc["values_ps"][3].__setitem__(2, arc["values_ps"][3][2] - 0.0001),
     f"{SKEW}.values_ps[3][2] 122.1999 ps is not the largest case value"),
    (lambda results, arc: arc["binding_case"][1].__setitem__(2, "D0_capture"),
     f"{SKEW}.binding_case[1][2] 'D0_capture' names no case"),
    (lambda results, arc: arc["criteria"][0].__setitem__(1, "pushout"),
     f"{SKEW}.criteria[0][1] 'pushout' is not the criterion 'no_switch' of its binding case D1_capture"),
    (lambda results, arc: arc["criteria"][0].__setitem__(0, "input_swing"),
     f"{SKEW}.criteria[0][0] 'input_swing' is no criterion"),
    (lambda results, arc: case_of(arc)["criteria"][2].__setitem__(3, "Glitch"),
     f"{SKEW}.cases.D1_capture.criteria[2][3] 'Glitch' is no criterion"),
    (lambda results, arc: arc["criteria"][1].__setitem__(1, None), f"{SKEW}.criteria[1][1] None is no criterion"),
    (lambda results, arc: arc.__setitem__("kind", "sideways"),
     f"{SKEW}.kind 'sideways' is none of recovery, removal, setup, hold"),
    (lambda results, arc: arc.__setitem__("kind", "setup"), f"{SKEW} has no key 'table'"),
    (lambda results, arc: arc.__setitem__("pin", "SET_B"),
     f"{SKEW}.pin 'SET_B' has no recovery arc with a rise_constraint in the plan of sg13g2_dfrbp_2"),
    (lambda results, arc: arc.__setitem__("related_pin", "D"), f"{SKEW}.related_pin 'D' is not CLK"),
    (lambda results, arc: arc.__setitem__("when", {"SET_B": 1}), f"{SKEW}.when {{'SET_B': 1}} is not {{}}"),
    (lambda results, arc: arc.__setitem__("when", {"RESET_B": True}), f"{SKEW}.when {{'RESET_B': True}} does not"),
    (rename_case, f"{SKEW}.cases holds ['D0_capture'], the plan of RESET_B_recovery holds ['D1_capture']"),
    (lambda results, arc: arc.__setitem__("cases", {}), f"{SKEW}.cases holds no case"),
    (lambda results, arc: arc.__setitem__("checks", None), f"{SKEW}.checks holds no probe"),
    (lambda results, arc: arc.__setitem__("checks", []), f"{SKEW}.checks holds no probe"),
    (lambda results, arc: arc.pop("unsettled"), f"{SKEW} has no key 'unsettled'"),
    (lambda results, arc: arc.__setitem__("unsettled", []), f"{SKEW}.unsettled is not a list of constrained"),
    (lambda results, arc: arc["unsettled"].pop("related"), f"{SKEW}.unsettled is not a list of constrained"),
    (lambda results, arc: arc.pop("span_ps"), f"{SKEW} has no key 'span_ps'"),
    (lambda results, arc: results["recovery_removal"].append(dict(arc)),
     "recovery_removal[2] repeats arc RESET_B_recovery"),
    (lambda results, arc: results.pop("recovery_removal"), "has no key 'recovery_removal'"),
    (lambda results, arc: results.__setitem__("recovery_removal", "none"), "recovery_removal is not a list"),
    (lambda results, arc: results.__setitem__("recovery_removal", {"RESET_B_recovery": arc}),
     "recovery_removal is not a list"),
    (lambda results, arc: results.__setitem__("recovery_removal", [42]), f"{SKEW} is not a JSON object"),
    (lambda results, arc: results.__setitem__("cell", "sg13g2_dfxtp_1"),
     "cell sg13g2_dfxtp_1 has no characterisation plan"),
])
def test_impossible_skew_table_fails(tmp_path, kit, change, field):
    refused(damaged_skew(tmp_path, change), kit.corner("typ"), field)


def test_garbled_skew_key_fails(tmp_path, kit):
    path = tmp_path / f"{SKEW_CELL}.json"
    text = (CASES / "typ" / f"{SKEW_CELL}.json").read_text()
    start = text.index('"recovery_removal"')
    path.write_text(text[:start] + text[start:].replace("[", "(", 1))

    with pytest.raises(LibertyWriterError, match="invalid JSON"):
        read_results(path, kit.corner("typ"))


@pytest.mark.parametrize("key", ["absent", "empty"])
def test_cell_without_skews_needs_no_skew_key(tmp_path, kit, key):
    def change(results, arc):
        if key == "empty":
            results["recovery_removal"] = []

    path = damaged_skew(tmp_path, change, cell="sg13g2_dlhq_1")
    assert ("recovery_removal" in read_results(path, kit.corner("typ"))) == (key == "empty")


def test_skew_key_on_cell_without_skews_fails(tmp_path, kit):
    arc = skew_of(results_of("typ", SKEW_CELL), "RESET_B", "recovery")
    path = damaged_skew(tmp_path, lambda results, _: results.__setitem__("recovery_removal", [arc]),
                        cell="sg13g2_dlhq_1")
    refused(path, kit.corner("typ"),
            "recovery_removal[0].pin 'RESET_B' has no recovery arc with a rise_constraint in the plan of sg13g2_dlhq_1")


def span_at(row, column):
    return skew_of(results_of("typ", SKEW_CELL), "RESET_B", "recovery")["span_ps"][row][column]


@pytest.mark.parametrize("sign, step, passes", [
    (1, 0.0, True), (1, 0.0001, False), (1, -0.0001, True),
    (-1, 0.0, False), (-1, 0.0001, False), (-1, -0.0001, True)])
def test_skew_beyond_the_cold_bracket_fails(tmp_path, kit, sign, step, passes):
    """+span is a passing end a search may write; -span is a failing end, and beyond either no search goes."""
    value = sign * round(span_at(2, 3) + step, 4)
    path = damaged_skew(tmp_path, lambda results, arc: set_skew(arc, 2, 3, value))
    if passes:
        assert read_results(path, kit.corner("typ"))["recovery_removal"][0]["values_ps"][2][3] == value
    else:
        refused(path, kit.corner("typ"), f"{SKEW}.values_ps[2][3] {value} ps lies beyond the cold bracket's")


def test_case_value_beyond_the_cold_bracket_fails(tmp_path, kit):
    value = -span_at(0, 0)
    path = damaged_skew(tmp_path, lambda results, arc: case_of(arc)["values_ps"][0].__setitem__(0, value))
    refused(path, kit.corner("typ"), f"{SKEW}.cases.D1_capture.values_ps[0][0] {value} ps lies beyond")


@pytest.mark.parametrize("step, passes", [(0.0004, False), (0.001, True)])
def test_constrained_slews_that_print_alike_fail(tmp_path, kit, step, passes):
    slew = round(18.6 + step, 4)
    path = damaged_skew(tmp_path, lambda results, arc: arc["constrained_slews_ps"].__setitem__(1, slew))
    if passes:
        assert read_results(path, kit.corner("typ"))["recovery_removal"][0]["constrained_slews_ps"][1] == slew
    else:
        refused(path, kit.corner("typ"), f"{SKEW}.constrained_slews_ps[1] {slew} ps does not rise above")


@pytest.mark.parametrize("slew, passes", [(1263.000002, False), (1263.0000005, True)])
def test_kit_slew_match_is_tight(tmp_path, kit, slew, passes):
    path = damaged_skew(tmp_path, lambda results, arc: arc["related_slews_ps"].__setitem__(2, slew))
    if passes:
        assert read_results(path, kit.corner("typ"))["recovery_removal"][0]["related_slews_ps"][2] == slew
    else:
        refused(path, kit.corner("typ"),
                f"{SKEW}.related_slews_ps [18.6, 516.36, {slew}, 2507.4] lacks the kit's slew 1263.0 ps")


@pytest.fixture
def two_cases(monkeypatch):
    """The dfrbp_2 plan with a second recovery case, so the worst of two cases can be picked."""
    plan = cells.CELLS[SKEW_CELL]
    recovery = plan.skew("RESET_B_recovery")
    late = dataclasses.replace(recovery.cases[0], name="D1_late")
    skews = tuple(dataclasses.replace(arc, cases=arc.cases + (late,)) if arc is recovery else arc
                  for arc in plan.skews)
    monkeypatch.setitem(cells.CELLS, SKEW_CELL, dataclasses.replace(plan, skews=skews))


def with_late_case(values, written, binding):
    """A second case whose value at the first point differs from the first case's."""
    def change(results, arc):
        late = json.loads(json.dumps(case_of(arc)))
        late["criteria"][0][0] = "glitch"
        arc["cases"]["D1_late"] = late
        arc["cases"]["D1_capture"]["values_ps"][0][0], late["values_ps"][0][0] = values
        arc["values_ps"][0][0] = written
        arc["binding_case"][0][0] = binding
        arc["criteria"][0][0] = arc["cases"][binding]["criteria"][0][0]
        match_settled(arc, 0, 0)
    return change


@pytest.mark.parametrize("values, binding", [((-12.5, 7.25), "D1_late"), ((7.25, -12.5), "D1_capture")])
def test_largest_case_binds_in_either_order(tmp_path, kit, two_cases, values, binding):
    path = damaged_skew(tmp_path, with_late_case(values, 7.25, binding))

    arc = read_results(path, kit.corner("typ"))["recovery_removal"][0]
    assert (arc["values_ps"][0][0], arc["binding_case"][0][0]) == (7.25, binding)
    paths = [path] + [p for p in paths_of("typ") if p.stem != SKEW_CELL]
    _, library = written(tmp_path / "out", kit, "typ", paths=paths)
    table = skew_timing(library, SKEW_CELL, "RESET_B", "recovery").get_group("rise_constraint")
    assert table.get_array("values")[0][0] == pytest.approx(0.00725, abs=1e-9)


@pytest.mark.parametrize("values, binding", [((-12.5, 7.25), "D1_capture"), ((7.25, -12.5), "D1_late")])
def test_smaller_case_binding_fails_in_either_order(tmp_path, kit, two_cases, values, binding):
    path = damaged_skew(tmp_path, with_late_case(values, 7.25, binding))
    refused(path, kit.corner("typ"), f"{SKEW}.binding_case[0][0] {binding} holds -12.5 ps, not the largest case")


@pytest.mark.parametrize("values, binding", [((-12.5, 7.25), "D1_capture"), ((7.25, -12.5), "D1_late")])
def test_smaller_case_value_written_fails_in_either_order(tmp_path, kit, two_cases, values, binding):
    path = damaged_skew(tmp_path, with_late_case(values, -12.5, binding))
    refused(path, kit.corner("typ"), f"{SKEW}.values_ps[0][0] -12.5 ps is not the largest case value, 7.25 ps")


def test_equal_cases_bind_either(tmp_path, kit, two_cases):
    for binding in ("D1_capture", "D1_late"):
        path = damaged_skew(tmp_path, with_late_case((3.5, 3.5), 3.5, binding))
        assert read_results(path, kit.corner("typ"))["recovery_removal"][0]["binding_case"][0][0] == binding


def delays_of(corner, cell):
    return json.loads((CASES / corner / f"{cell}.delay.json").read_text())


def delay_arc(results, name):
    for arc in results["delay"]:
        if f"{arc['related_pin']}_{arc['pin']}" == name:
            return arc
    raise KeyError(f"{results['cell']} has no delay arc {name}")


def delay_timings(library, cell, pin):
    group = select_cell(library, cell).get_group("pin", pin)
    return [t for t in group.get_groups("timing") if t["timing_type"] not in ("min_pulse_width",)]


def delay_timing(library, cell, pin, related):
    [timing] = [t for t in delay_timings(library, cell, pin) if text(t["related_pin"]) == related]
    return timing


def test_delay_in_ns_matches_results_in_ps(tmp_path, kit):
    _, library = written(tmp_path, kit, "slow")
    expected = delay_arc(delays_of("slow", SKEW_CELL), "CLK_Q")
    row, column = 2, 4
    values = {name: table["values_ps"] for name, table in expected["tables"].items()}

    # the check tells rise from fall and a row from a column only where they differ
    assert values["cell_rise"][row][column] != values["cell_fall"][row][column]
    assert values["cell_rise"][row][column] != values["cell_rise"][column][row]
    assert values["cell_rise"][row][column] != values["rise_transition"][row][column]
    timing = delay_timing(library, SKEW_CELL, "Q", "CLK")
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        table = timing.get_group(name)
        assert table.args == ["delay_template"]
        assert table.get_array("values").shape == (len(expected["slews_ps"]), len(expected["loads_ff"]))
        assert table.get_array("index_1")[0][row] * 1000 == pytest.approx(expected["slews_ps"][row], abs=1e-6)
        assert table.get_array("index_2")[0][column] * 1000 == pytest.approx(expected["loads_ff"][column], abs=1e-6)
        assert table.get_array("values")[row][column] * 1000 == pytest.approx(values[name][row][column], abs=5e-4)


def test_delay_tables_carry_their_own_index(tmp_path, kit):
    """The CLK_Q case holds a slew and a load between the kit's points, which the template lacks."""
    _, library = written(tmp_path, kit, "typ")
    expected = delay_arc(delays_of("typ", SKEW_CELL), "CLK_Q")
    corner = kit.corner("typ")

    assert 57.6 in expected["slews_ps"] and 57.6 not in delay.slew_index_ps(corner)
    assert 12.0 in expected["loads_ff"] and 12.0 not in delay.load_index_ff(corner, SKEW_CELL, "Q")
    table = delay_timing(library, SKEW_CELL, "Q", "CLK").get_group("cell_fall")
    assert list(table.get_array("index_1")[0] * 1000) == pytest.approx(expected["slews_ps"], abs=1e-6)
    assert list(table.get_array("index_2")[0] * 1000) == pytest.approx(expected["loads_ff"], abs=1e-6)


def test_delay_template_holds_the_kit_index(tmp_path, kit):
    _, library = written(tmp_path, kit, "fast")
    corner = kit.corner("fast")

    [template] = [g for g in library.get_groups("lu_table_template") if g.args == ["delay_template"]]
    assert template["variable_1"] == "input_net_transition"
    assert template["variable_2"] == "total_output_net_capacitance"
    assert list(template.get_array("index_1")[0] * 1000) == pytest.approx(delay.slew_index_ps(corner), abs=1e-6)

    # the first cell of the library is sg13g2_buf_4, whose loads reach 1200 fF
    loads = delay.load_index_ff(corner, "sg13g2_buf_4", "X")
    assert len(loads) == 7 and loads[-1] == 1200.0
    assert list(template.get_array("index_2")[0] * 1000) == pytest.approx(loads, abs=1e-6)


def test_delay_groups_follow_the_plan(tmp_path, kit):
    _, library = written(tmp_path, kit, "typ")

    clock = delay_timing(library, SKEW_CELL, "Q", "CLK")
    assert (clock["timing_type"], clock["timing_sense"]) == ("rising_edge", "non_unate")
    assert (text(clock["when"]), text(clock["sdf_cond"])) == ("RESET_B", "RESET_B == 1'b1")
    reset = delay_timing(library, SKEW_CELL, "Q", "RESET_B")
    assert (reset["timing_type"], reset["timing_sense"]) == ("clear", "positive_unate")
    assert "when" not in reset and "sdf_cond" not in reset
    assert [g.group_name for g in reset.groups] == ["cell_fall", "fall_transition"]
    inverted = delay_timing(library, SKEW_CELL, "Q_N", "RESET_B")
    assert (inverted["timing_type"], inverted["timing_sense"]) == ("preset", "negative_unate")
    assert [g.group_name for g in inverted.groups] == ["cell_rise", "rise_transition"]

    latch = delay_timing(library, "sg13g2_dllrq_1", "Q", "GATE_N")
    assert (latch["timing_type"], text(latch["when"])) == ("falling_edge", "RESET_B")
    gate = delay_timing(library, "sg13g2_slgcp_1", "GCLK", "CLK")
    assert (gate["timing_type"], gate["timing_sense"]) == ("combinational", "positive_unate")
    set_arc = delay_timing(library, "sg13g2_sdfbbp_1", "Q", "SET_B")
    assert text(set_arc["sdf_cond"]) == "RESET_B == 1'b1 && SCD == 1'b0 && SCE == 1'b0"
    for cell, plan in cells.CELLS.items():
        found = [(text(t["related_pin"]), pin) for pin in plan.outputs
                 for t in delay_timings(library, cell, pin)]
        assert sorted(found) == sorted((arc.related, arc.output) for arc in plan.delays), cell


def add_load(arc, load):
    """Puts one more load into the arc's index, with a column a little slower than its neighbour's."""
    column = sum(1 for value in arc["loads_ff"] if value < load)
    arc["loads_ff"].insert(column, load)
    for table in arc["tables"].values():
        for values, names in zip(table["values_ps"], table["binding_case"]):
            values.insert(column, round(values[max(column - 1, 0)] + 0.5, 4))
            names.insert(column, names[max(column - 1, 0)])


def delay_copy(folder, cell, change, corner="typ"):
    """Every results file of a corner, with one cell's delay file written after change(results)."""
    paths = []
    for path in paths_of(corner):
        if path.name == f"{cell}.delay.json":
            results = json.loads(path.read_text())
            change(results)
            path = folder / corner / path.name
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(results))
        paths.append(path)
    return paths


@pytest.mark.parametrize("arc", ["CLK_Q", "RESET_B_Q"])
@pytest.mark.parametrize("load, passes", [(750.0, False), (599.5, True)])
def test_max_capacitance_is_the_kits_last_load_and_no_arc_goes_past_it(tmp_path, kit, arc, load, passes):
    paths = delay_copy(tmp_path / "results", SKEW_CELL, lambda results: add_load(delay_arc(results, arc), load))
    if not passes:
        with pytest.raises(LibertyWriterError, match=f"{load} fF lies outside the kit's loads, 1.0 to 600.0 fF"):
            write_library("typ", paths, tmp_path / "out", kit)
        assert not (tmp_path / "out").exists()
        return
    _, library = written(tmp_path / "out", kit, "typ", paths=paths)
    cell = select_cell(library, SKEW_CELL)
    assert cell.get_group("pin", "Q")["max_capacitance"] == pytest.approx(0.6, abs=1e-9)
    assert cell.get_group("pin", "Q_N")["max_capacitance"] == pytest.approx(0.6, abs=1e-9)
    assert select_cell(library, "sg13g2_buf_4").get_group("pin", "X")["max_capacitance"] == pytest.approx(1.2)


@pytest.mark.parametrize("cell, output, function", [("sg13g2_buf_4", "X", "A"), ("sg13g2_inv_2", "Y", "!A")])
def test_buffer_and_inverter_carry_function_and_no_storage(tmp_path, kit, cell, output, function):
    path, library = written(tmp_path, kit, "typ")
    group = select_cell(library, cell)
    capacitance = results_of("typ", cell)["capacitance_ff"]["A"]

    assert [g.group_name for g in group.groups] == ["pg_pin", "pg_pin", "pin", "pin"]
    assert "clock_gating_integrated_cell" not in group
    pin = group.get_group("pin", output)
    assert pin["direction"] == "output"
    assert text(pin["function"]) == function
    assert [p.args[0] for p in group.get_groups("pin")] == [output, "A"]
    assert group.get_group("pin", "A")["rise_capacitance"] * 1000 == pytest.approx(capacitance["rise"], abs=1e-6)
    assert "clock" not in group.get_group("pin", "A")
    [timing] = pin.get_groups("timing")
    assert timing["timing_sense"] == ("positive_unate" if function == "A" else "negative_unate")
    assert timing["timing_type"] == "combinational"


def test_left_out_delay_arc_is_absent(tmp_path, kit):
    left_out = {(SKEW_CELL, "RESET_B_Q_N"), ("sg13g2_inv_2", "A_Y")}
    _, library = written(tmp_path, kit, "typ", left_out)

    assert [text(t["related_pin"]) for t in delay_timings(library, SKEW_CELL, "Q_N")] == ["CLK"]
    assert [text(t["related_pin"]) for t in delay_timings(library, SKEW_CELL, "Q")] == ["CLK", "RESET_B"]
    inverter = select_cell(library, "sg13g2_inv_2").get_group("pin", "Y")
    assert inverter.get_groups("timing") == []
    assert "max_capacitance" not in inverter


@pytest.mark.parametrize("dropped, missing", [("sg13g2_inv_2.delay.json", "sg13g2_inv_2.delay.json"),
                                              ("sg13g2_inv_2.json", "sg13g2_inv_2.json")])
def test_cell_with_one_of_its_files_fails(tmp_path, kit, dropped, missing):
    paths = [path for path in paths_of("typ") if path.name != dropped]
    with pytest.raises(LibertyWriterError) as error:
        write_library("typ", paths, tmp_path / "out", kit)
    assert str(error.value).endswith(f"comes without {CASES / 'typ' / missing}, which is not given; a cell needs both")
    assert not (tmp_path / "out").exists()


def test_delay_file_named_after_another_cell_fails(tmp_path, kit):
    path = tmp_path / "sg13g2_buf_4.delay.json"
    path.write_text((CASES / "typ" / "sg13g2_inv_2.delay.json").read_text())

    with pytest.raises(LibertyWriterError, match="sg13g2_buf_4.delay.json holds delay results of sg13g2_inv_2"):
        write_library("typ", [CASES / "typ" / "sg13g2_buf_4.json", path], tmp_path, kit)


def write_lib(tmp_path, capsys, *arguments):
    """Runs write-lib in this process; returns its exit status, printed lines and refusal."""
    try:
        command_line.main(["write-lib", *map(str, arguments)])
        status = 0
    except SystemExit as exit:
        status = exit.code
    printed = capsys.readouterr()
    return status, printed.out, printed.err.strip()


def results_folder(tmp_path, drop=()):
    folder = tmp_path / "results"
    shutil.copytree(CASES, folder, ignore=shutil.ignore_patterns("*.md", "*.v"))
    for name in drop:
        (folder / name).unlink()
    return folder


def pending_list(tmp_path, *keys):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key}    listed for this test\n" for key in ("release1:histograms",) + keys))
    return path


@pytest.mark.parametrize("dropped", ["typ/sg13g2_inv_2.delay.json", "fast/sg13g2_inv_2.json"])
def test_write_lib_refuses_a_cell_without_both_files(tmp_path, capsys, dropped):
    folder = results_folder(tmp_path, [dropped])
    status, _, refusal = write_lib(tmp_path, capsys, "--results", folder, "--out", tmp_path / "out",
                                   "--corners", "typ", "fast", "--pending", pending_list(tmp_path))

    assert status == 1
    assert refusal == f"python -m degrade_correlator write-lib: results file {folder / dropped} is missing"
    assert not (tmp_path / "out").exists()


def test_write_lib_leaves_out_a_cell_listed_as_not_present(tmp_path, capsys):
    folder = results_folder(tmp_path, ["fast/sg13g2_inv_2.delay.json"])
    listing = pending_list(tmp_path, "degrade:liberty:sg13g2_inv_2/fast/present")
    status, printed, refusal = write_lib(tmp_path, capsys, "--results", folder, "--out", tmp_path / "out",
                                         "--corners", "typ", "fast", "--pending", listing)

    assert (status, refusal) == (0, "")
    assert "left out: sg13g2_inv_2 at fast, which signoff/pending lists as not present" in printed
    assert "cell (sg13g2_inv_2)" not in (tmp_path / "out" / "sg13g2_dc_fast.lib").read_text()
    assert "cell (sg13g2_inv_2)" in (tmp_path / "out" / "sg13g2_dc_typ.lib").read_text()


def test_write_lib_takes_names_from_delay_files_too(tmp_path, capsys):
    folder = results_folder(tmp_path, [f"{corner}/sg13g2_buf_4.json" for corner in CORNERS])
    status, _, refusal = write_lib(tmp_path, capsys, "--results", folder, "--out", tmp_path / "out",
                                   "--pending", pending_list(tmp_path))

    assert status == 1
    assert refusal.endswith(f"results file {folder / 'typ' / 'sg13g2_buf_4.json'} is missing")


def proved_everywhere():
    """One passing row for every planned arc of every cell at every corner, as a proof report holds them."""
    return [{"cell": cell, "corner": corner, "arc": arc.name, "passed": True} for cell, plan in cells.CELLS.items()
            for corner in CORNERS for arc in plan.arcs + plan.skews + plan.delays]


@pytest.fixture
def missed_inverter(monkeypatch):
    """A proof report whose only missed arc is the inverter's delay arc at typ."""
    missed = {("typ", "sg13g2_inv_2", "A_Y"): {"cell": "sg13g2_inv_2", "corner": "typ", "arc": "A_Y"}}
    monkeypatch.setattr(prove, "read_reports", lambda paths: proved_everywhere())
    monkeypatch.setattr(prove, "missed_arcs", lambda rows: missed)


@pytest.mark.parametrize("listed", [True, False])
def test_write_lib_leaves_out_a_missed_delay_arc_only_when_listed(tmp_path, capsys, missed_inverter, listed):
    folder = results_folder(tmp_path)
    keys = ("arcs:sg13g2_inv_2/typ/A_Y",) if listed else ("arcs:sg13g2_inv_2/fast/A_Y",)
    status, printed, refusal = write_lib(tmp_path, capsys, "--results", folder, "--out", tmp_path / "out",
                                         "--proof", tmp_path / "proof.csv", "--pending", pending_list(tmp_path, *keys))

    if listed:
        assert (status, refusal) == (0, "")
        assert "leaving out [('sg13g2_inv_2', 'A_Y')]" in printed
        library = parse_liberty((tmp_path / "out" / "sg13g2_dc_typ.lib").read_text())
        assert select_cell(library, "sg13g2_inv_2").get_group("pin", "Y").get_groups("timing") == []
    else:
        assert status == 1
        assert refusal.endswith("does not list them: arcs:sg13g2_inv_2/typ/A_Y")
        assert not (tmp_path / "out").exists()


DELAY_CELL = "sg13g2_dfrbpq_1"
DELAY = "delay[0]"


def damaged_delay(folder, change, cell=DELAY_CELL, corner="typ"):
    """Writes a synthetic delay results file after change(results, arc) on its first arc and returns its path."""
    results = delays_of(corner, cell)
    change(results, results["delay"][0])
    path = folder / corner / f"{cell}.delay.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(results))
    return path


def refused_delay(path, corner, field):
    with pytest.raises(LibertyWriterError) as error:
        read_delay_results(path, corner)
    message = str(error.value)
    assert message.startswith(str(path)), message
    assert "\n" not in message
    assert field in message, message
    return message


def grids(arc):
    return [table[key] for table in arc["tables"].values() for key in ("values_ps", "binding_case")]


def drop_slew(slew):
    def change(results, arc):
        row = arc["slews_ps"].index(slew)
        del arc["slews_ps"][row]
        for grid in grids(arc):
            del grid[row]
    return change


def drop_load(load):
    def change(results, arc):
        column = arc["loads_ff"].index(load)
        del arc["loads_ff"][column]
        for grid in grids(arc):
            for row in grid:
                del row[column]
    return change


def one_slew(results, arc):
    del arc["slews_ps"][1:]
    for grid in grids(arc):
        del grid[1:]


def set_value(name, row, column, value):
    return lambda results, arc: arc["tables"][name]["values_ps"][row].__setitem__(column, value)


def rising_table(results, arc):
    """A clear arc given the rising tables that only the clock arc has."""
    clear = results["delay"][1]
    clear["tables"]["cell_rise"] = arc["tables"]["cell_rise"]


def swap_first_slews(results, arc):
    arc["slews_ps"][0], arc["slews_ps"][1] = arc["slews_ps"][1], arc["slews_ps"][0]


@pytest.mark.parametrize("change, field", [
    (lambda results, arc: results.__setitem__("kit", "nokit"), "kit 'nokit' is not 'ihp-sg13g2'"),
    (lambda results, arc: results.__setitem__("section", "mos_ss"), "section 'mos_ss' is not 'mos_tt'"),
    (lambda results, arc: results.__setitem__("vdd", 1.200000002), "vdd 1.200000002 is not 1.2"),
    (lambda results, arc: results.__setitem__("vdd", "1.2"), "vdd '1.2' is not 1.2"),
    (lambda results, arc: results.__setitem__("temperature", 24.999999998), "temperature 24.999999998 is not 25.0"),
    (lambda results, arc: results.__setitem__("corner", "slow"), "corner 'slow' is not 'typ'"),
    (lambda results, arc: results.__setitem__("cell", "sg13g2_dfxtp_1"), "cell sg13g2_dfxtp_1 has no characterisation"),
    (lambda results, arc: results.__setitem__("delay", {}), "delay is not a list"),
    (lambda results, arc: results.__setitem__("delay", [42]), f"{DELAY} is not a JSON object"),
    (lambda results, arc: arc.__setitem__("related_pin", "D"), f"{DELAY}.related_pin 'D' starts no delay arc"),
    (lambda results, arc: arc.__setitem__("pin", "Q_N"), f"{DELAY}.pin 'Q_N' ends no delay arc from CLK"),
    (lambda results, arc: arc.__setitem__("timing_type", "falling_edge"),
     f"{DELAY}.timing_type 'falling_edge' is not rising_edge, the plan's for CLK_Q"),
    (lambda results, arc: arc.__setitem__("timing_sense", "positive_unate"),
     f"{DELAY}.timing_sense 'positive_unate' is not non_unate"),
    (lambda results, arc: arc.__setitem__("when", {}), f"{DELAY}.when {{}} is not {{'RESET_B': 1}}"),
    (lambda results, arc: arc.__setitem__("when", {"RESET_B": True}), f"{DELAY}.when {{'RESET_B': True}} does not"),
    (lambda results, arc: results["delay"].pop(1), "delay holds no arc RESET_B_Q of the plan of sg13g2_dfrbpq_1"),
    (lambda results, arc: results["delay"].append(arc), "delay[2] repeats arc CLK_Q"),
    (lambda results, arc: arc.pop("tables"), f"{DELAY} has no key 'tables'"),
    (swap_first_slews, f"{DELAY}.slews_ps[1] 18.6 ps does not rise above slews_ps[0] 96.6 ps"),
    (lambda results, arc: arc["slews_ps"].__setitem__(0, 0.0), f"{DELAY}.slews_ps[0] 0.0 ps is not positive"),
    (lambda results, arc: arc["loads_ff"].__setitem__(1, 1.0), f"{DELAY}.loads_ff[1] 1.0 fF does not rise above"),
    (one_slew, f"{DELAY}.slews_ps [18.6] holds 1 point; a table needs two or more"),
    (drop_slew(174.0), f"{DELAY}.slews_ps [18.6, 96.6, 329.4, 640.8, 1263.0, 2507.4] lacks the kit's slew 174.0 ps"),
    (drop_load(64.8), f"{DELAY}.loads_ff [1.0, 23.4, 39.0, 108.0, 180.0, 300.0] lacks the kit's load 64.8 fF"),
    (drop_load(1.0), f"{DELAY}.loads_ff [23.4, 39.0, 64.8, 108.0, 180.0, 300.0] lacks the kit's load 1.0 fF"),
    (lambda results, arc: arc["loads_ff"].__setitem__(3, 64.800002), f"{DELAY}.loads_ff [1.0, 23.4, 39.0, 64.800002"),
    (lambda results, arc: arc["tables"].pop("fall_transition"),
     f"{DELAY}.tables holds ['cell_fall', 'cell_rise', 'rise_transition'], but the fall and rise output of CLK_Q"),
    (rising_table, "delay[1].tables holds ['cell_fall', 'cell_rise', 'fall_transition'], but the fall output of "
                   "RESET_B_Q in the plan gives cell_fall, fall_transition"),
    (lambda results, arc: arc.__setitem__("tables", []), f"{DELAY}.tables holds [], but the fall and rise"),
    (lambda results, arc: arc["tables"]["cell_rise"]["values_ps"].pop(),
     f"{DELAY}.tables.cell_rise.values_ps holds 6 rows for 7 slews; table shapes differ"),
    (lambda results, arc: arc["tables"]["fall_transition"]["values_ps"][4].pop(),
     f"{DELAY}.tables.fall_transition.values_ps[4] holds 6 entries for 7 loads"),
    (lambda results, arc: arc["tables"]["cell_fall"]["binding_case"][6].append("Q_fall"),
     f"{DELAY}.tables.cell_fall.binding_case[6] holds 8 entries for 7 loads"),
    (drop_load(300.0), f"{DELAY}.loads_ff [1.0, 23.4, 39.0, 64.8, 108.0, 180.0] lacks the kit's load 300.0 fF"),
    (set_value("cell_rise", 3, 2, float("nan")), f"{DELAY}.tables.cell_rise.values_ps[3][2] nan is not a finite"),
    (set_value("cell_rise", 3, 2, float("inf")), f"{DELAY}.tables.cell_rise.values_ps[3][2] inf is not a finite"),
    (set_value("cell_fall", 0, 0, 0.0), f"{DELAY}.tables.cell_fall.values_ps[0][0] 0.0 is not a finite positive"),
    (set_value("cell_fall", 0, 0, -12.5), f"{DELAY}.tables.cell_fall.values_ps[0][0] -12.5 is not a finite positive"),
    (set_value("rise_transition", 6, 6, "41.3"), f"{DELAY}.tables.rise_transition.values_ps[6][6] '41.3' is not"),
    (set_value("rise_transition", 6, 6, None), f"{DELAY}.tables.rise_transition.values_ps[6][6] None is not"),
    (set_value("rise_transition", 6, 6, True), f"{DELAY}.tables.rise_transition.values_ps[6][6] True is not"),
    (set_value("cell_rise", 1, 1, 0.0004), f"{DELAY}.tables.cell_rise.values_ps[1][1] 0.0004 ps prints as 0"),
    (lambda results, arc: arc["tables"]["cell_rise"]["binding_case"][2].__setitem__(5, "Q_fall"),
     f"{DELAY}.tables.cell_rise.binding_case[2][5] 'Q_fall' names no rise case of CLK_Q; those are Q_rise"),
    (lambda results, arc: arc["checks"].pop("cell_fall"), f"{DELAY}.checks does not hold one entry for each of"),
    (lambda results, arc: arc["unsettled"].pop("load"), f"{DELAY}.unsettled is not a list of slew and of load"),
])
def test_impossible_delay_table_fails(tmp_path, kit, change, field):
    refused_delay(damaged_delay(tmp_path, change), kit.corner("typ"), field)


@pytest.mark.parametrize("load, passes", [(299.9996, False), (299.999, True)])
def test_loads_that_print_alike_fail(tmp_path, kit, load, passes):
    path = damaged_delay(tmp_path, lambda results, arc: add_load(arc, load))
    if passes:
        assert read_delay_results(path, kit.corner("typ"))["delay"][0]["loads_ff"][6] == load
    else:
        refused_delay(path, kit.corner("typ"), f"{DELAY}.loads_ff[7] 300.0 fF does not rise above loads_ff[6] {load} fF")


@pytest.mark.parametrize("load, passes", [(64.800002, False), (64.8000005, True)])
def test_kit_load_match_is_tight(tmp_path, kit, load, passes):
    path = damaged_delay(tmp_path, lambda results, arc: arc["loads_ff"].__setitem__(3, load))
    if passes:
        assert read_delay_results(path, kit.corner("typ"))["delay"][0]["loads_ff"][3] == load
    else:
        refused_delay(path, kit.corner("typ"), "lacks the kit's load 64.8 fF")


@pytest.mark.parametrize("value, passes", [(0.0004, False), (0.001, True)])
def test_delay_that_prints_as_zero_fails(tmp_path, kit, value, passes):
    path = damaged_delay(tmp_path, set_value("cell_fall", 6, 6, value))
    if passes:
        table = read_delay_results(path, kit.corner("typ"))["delay"][0]["tables"]["cell_fall"]
        assert table["values_ps"][6][6] == value
    else:
        refused_delay(path, kit.corner("typ"), f"cell_fall.values_ps[6][6] {value} ps prints as 0")


def test_delay_results_read_at_the_wrong_corner_fail(kit):
    refused_delay(CASES / "typ" / f"{DELAY_CELL}.delay.json", kit.corner("fast"), "corner 'typ' is not 'fast'")


def test_missing_delay_file_fails(tmp_path, kit):
    path = tmp_path / f"{DELAY_CELL}.delay.json"
    with pytest.raises(LibertyWriterError, match=f"delay results file {path} is missing"):
        read_delay_results(path, kit.corner("typ"))


def test_garbled_delay_file_fails(tmp_path, kit):
    path = tmp_path / f"{DELAY_CELL}.delay.json"
    text = (CASES / "typ" / f"{DELAY_CELL}.delay.json").read_text()
    start = text.index('"values_ps"')
    path.write_text(text[:start] + text[start:].replace("[", "(", 1))

    with pytest.raises(LibertyWriterError, match=f"{path}: invalid JSON"):
        read_delay_results(path, kit.corner("typ"))


@pytest.mark.parametrize("corner", CORNERS)
def test_delay_cases_read(kit, corner):
    for cell in cells.CELLS:
        assert read_delay_results(CASES / corner / f"{cell}.delay.json", kit.corner(corner))["cell"] == cell


@pytest.mark.parametrize("nominal, pulse_width, field", [
    (None, [], None),
    (35.2, [], None),
    (0.0, [], "nominal_delay_ps 0.0 is not a positive number"),
    (None, "dlhq", "pulse_width holds 1 arcs, but nominal_delay_ps is null"),
])
def test_nominal_delay_of_a_cell_without_constraints(tmp_path, kit, nominal, pulse_width, field):
    def change(results, arc):
        results["nominal_delay_ps"] = nominal
        if pulse_width == "dlhq":
            results["pulse_width"] = results_of("typ", "sg13g2_dlhq_1")["pulse_width"]

    results = results_of("typ", "sg13g2_inv_2")
    change(results, None)
    path = tmp_path / "typ" / "sg13g2_inv_2.json"
    path.parent.mkdir()
    path.write_text(json.dumps(results))
    if field is None:
        assert read_results(path, kit.corner("typ"))["nominal_delay_ps"] == nominal
    else:
        refused(path, kit.corner("typ"), field)


def test_null_nominal_delay_of_a_cell_with_constraints_fails(tmp_path, kit):
    path = damaged(tmp_path, lambda results, arc: results.__setitem__("nominal_delay_ps", None))
    refused(path, kit.corner("typ"), "nominal_delay_ps is null, but sg13g2_dlhq_1 has constraint arcs to search")


def checks_of(corner, cell):
    return json.loads((CASES / corner / f"{cell}{CHECKS_SUFFIX}").read_text())


def checks_copy(folder, cell, change, corner="typ"):
    """A cell's checks file written into folder after change(results), and its path."""
    results = checks_of(corner, cell)
    change(results)
    path = folder / corner / f"{cell}{CHECKS_SUFFIX}"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(results))
    return path


def refused_checks(path, corner, field):
    with pytest.raises(LibertyWriterError) as error:
        read_checks_results(path, corner)
    message = str(error.value)
    assert message.startswith(str(path)), message
    assert field in message, message


def check_table(results, name):
    return next(arc for arc in results["setup_hold"] if liberty_writer.skew_name(arc) == name)


def check_timing(library, cell, pin, timing_type):
    [timing] = [t for t in skew_timings(library, cell, pin) if t["timing_type"] == timing_type]
    return timing


def test_setup_and_hold_of_the_clock_gate_are_written_side_by_side(tmp_path, kit):
    """Each pin's setup and hold hold a rise_constraint and a fall_constraint in one group, with the
    other enabling pin low as when."""
    corner = kit.corner("typ")
    results = checks_of("typ", "sg13g2_slgcp_1")
    _, library = written(tmp_path, kit, "typ")
    cell = select_cell(library, "sg13g2_slgcp_1")
    pin = next(p for p in cell.get_groups("pin") if p.args == ["GATE"])
    groups = {t["timing_type"]: t for t in pin.get_groups("timing") if t["timing_type"] in ("setup_rising", "hold_rising")}
    assert sorted(groups) == ["hold_rising", "setup_rising"]
    for kind, timing in groups.items():
        assert str(timing["related_pin"]).strip('"') == "CLK" and str(timing["when"]).strip('"') == "!SCE"
        assert sorted(g.group_name for g in timing.groups) == ["fall_constraint", "rise_constraint"]
        for table in timing.groups:
            entry = next(a for a in results["setup_hold"]
                         if a["pin"] == "GATE" and f"{a['kind']}_rising" == kind and a["table"] == table.group_name)
            written_value = float(table.get_array("values")[0][0])
            assert written_value == pytest.approx(entry["values_ps"][0][0] * 1e-12 / corner.time_unit_s, abs=1e-6)


def test_setup_table_under_recovery_removal_fails(tmp_path, kit):
    setup = checks_of("typ", "sg13g2_slgcp_1")["setup_hold"][0]
    path = damaged(tmp_path, lambda results, arc: results.__setitem__("recovery_removal", [setup]),
                   cell="sg13g2_slgcp_1")
    refused(path, kit.corner("typ"), "recovery_removal[0].kind 'setup' does not belong in recovery_removal")


def test_setup_table_without_a_planned_arc_fails(kit, monkeypatch):
    monkeypatch.setitem(cells.CELLS, "sg13g2_slgcp_1", dataclasses.replace(cells.cell("sg13g2_slgcp_1"), skews=()))
    refused_checks(CASES / "typ" / f"sg13g2_slgcp_1{CHECKS_SUFFIX}", kit.corner("typ"),
                   "setup_hold[0].pin 'GATE' has no setup arc with a rise_constraint in the plan")


@pytest.mark.parametrize("corner", CORNERS)
def test_checks_cases_read(kit, corner):
    checked = [c for c in cells.RELEASE1 if any(a.kind in cells.CHECK_KINDS for a in cells.cell(c).skews)]
    assert "sg13g2_sdfbbp_1" not in checked
    for cell in checked:
        results = read_checks_results(CASES / corner / f"{cell}{CHECKS_SUFFIX}", kit.corner(corner))
        planned = [arc.name for arc in cells.cell(cell).skews if arc.kind in cells.CHECK_KINDS]
        assert sorted(map(liberty_writer.skew_name, results["setup_hold"])) == sorted(planned), cell


def test_checks_table_that_the_plan_lacks_fails(tmp_path, kit):
    """GATE of sg13g2_dlhq_1 is its enable, and only D has setup and hold."""
    def change(results):
        enable = copy.deepcopy(results["setup_hold"][0])
        enable["pin"] = "GATE"
        results["setup_hold"].append(enable)

    path = checks_copy(tmp_path, "sg13g2_dlhq_1", change)
    refused_checks(path, kit.corner("typ"),
                   "setup_hold[4].pin 'GATE' has no setup arc with a rise_constraint in the plan of sg13g2_dlhq_1")


def garble(text):
    start = text.index('"values_ps"')
    return text[:start] + text[start:].replace("[", "(", 1)


@pytest.mark.parametrize("change, field", [
    (garble, ": invalid JSON"),
    (lambda text: text.replace('"setup_hold"', '"setup"'), " has no key 'setup_hold'"),
    (lambda text: json.dumps({**json.loads(text), "setup_hold": []}), ": setup_hold holds no table"),
])
def test_garbled_checks_file_fails(tmp_path, kit, change, field):
    path = tmp_path / "typ" / f"sg13g2_dlhq_1{CHECKS_SUFFIX}"
    path.parent.mkdir()
    path.write_text(change((CASES / "typ" / path.name).read_text()))
    paths = [p for p in paths_of("typ") if p.name != path.name] + [path]

    with pytest.raises(LibertyWriterError) as error:
        write_library("typ", paths, tmp_path / "out", kit)
    assert str(error.value).startswith(f"{path}{field}"), str(error.value)
    assert not (tmp_path / "out").exists()


def test_missing_checks_file_fails(tmp_path, kit):
    path = tmp_path / f"sg13g2_dlhq_1{CHECKS_SUFFIX}"
    paths = [p for p in paths_of("typ") if p.name != path.name] + [path]

    with pytest.raises(LibertyWriterError) as error:
        write_library("typ", paths, tmp_path / "out", kit)
    assert str(error.value) == f"setup and hold results file {path} is missing"
    assert not (tmp_path / "out").exists()


def shifted_checks(folder, names, shift):
    """A checks file of sg13g2_dlhq_1 at typ holding the named tables only, each moved by shift,
    with its probes moved along."""
    def change(results):
        results["setup_hold"] = [arc for arc in results["setup_hold"] if liberty_writer.skew_name(arc) in names]
        for arc in results["setup_hold"]:
            for owner in [arc] + list(arc["cases"].values()):
                for key in ("values_ps", "written_ps", "settled_ps"):
                    if key in owner:
                        owner[key] = [[round(value + shift, 3) for value in row] for row in owner[key]]
            PROBES.skew_probes(arc)
    return checks_copy(folder, "sg13g2_dlhq_1", change)


def first_written_ps(library, timing_type, table):
    group = check_timing(library, "sg13g2_dlhq_1", "D", timing_type).get_group(table)
    return float(group.get_array("values")[0][0]) * 1000


@pytest.mark.parametrize("other_first", [False, True])
def test_first_checks_file_given_wins_per_table(tmp_path, kit, other_first):
    """A second file holds two of the four tables, 5 ps later; each table comes from the first file
    that holds it, and the other two always from the one that holds them."""
    other = shifted_checks(tmp_path / "other", ("D_setup_rise", "D_hold_fall"), 5.0)
    paths = [other] + paths_of("typ") if other_first else paths_of("typ") + [other]
    _, library = written(tmp_path / "out", kit, "typ", paths=paths)

    fixture = checks_of("typ", "sg13g2_dlhq_1")
    for name, timing_type, table in (("D_setup_rise", "setup_falling", "rise_constraint"),
                                     ("D_setup_fall", "setup_falling", "fall_constraint"),
                                     ("D_hold_rise", "hold_falling", "rise_constraint"),
                                     ("D_hold_fall", "hold_falling", "fall_constraint")):
        moved = other_first and name in ("D_setup_rise", "D_hold_fall")
        expected = check_table(fixture, name)["values_ps"][0][0] + (5.0 if moved else 0.0)
        assert first_written_ps(library, timing_type, table) == pytest.approx(expected, abs=1e-6), name


@pytest.mark.parametrize("left_out", [False, True])
def test_checks_lacking_a_planned_table_fail_unless_left_out(tmp_path, kit, left_out):
    path = checks_copy(tmp_path / "results", "sg13g2_dlhq_1", lambda results: results.__setitem__(
        "setup_hold", [arc for arc in results["setup_hold"] if liberty_writer.skew_name(arc) != "D_hold_fall"]))
    paths = [p for p in paths_of("typ") if p.name != path.name] + [path]

    if not left_out:
        message = "results of sg13g2_dlhq_1 at typ: no results for arc D_hold_fall$"
        with pytest.raises(LibertyWriterError, match=message):
            write_library("typ", paths, tmp_path / "out", kit)
        assert not (tmp_path / "out").exists()
        return
    _, library = written(tmp_path / "out", kit, "typ", {("sg13g2_dlhq_1", "D_hold_fall")}, paths)
    hold = check_timing(library, "sg13g2_dlhq_1", "D", "hold_falling")
    assert [g.group_name for g in hold.groups] == ["rise_constraint"]


def test_latch_setup_is_written_against_the_closing_edge(tmp_path, kit):
    """sg13g2_dlhq_1 closes as GATE falls, so D's setup and hold are setup_falling and hold_falling,
    each with a rise_constraint and a fall_constraint on the table's own indexes."""
    _, library = written(tmp_path, kit, "typ")
    fixture = checks_of("typ", "sg13g2_dlhq_1")

    types = sorted(t["timing_type"] for t in skew_timings(library, "sg13g2_dlhq_1", "D"))
    assert types == ["hold_falling", "setup_falling"]
    setup = check_timing(library, "sg13g2_dlhq_1", "D", "setup_falling")
    assert text(setup["related_pin"]) == "GATE" and "when" not in setup
    assert sorted(g.group_name for g in setup.groups) == ["fall_constraint", "rise_constraint"]
    for table, name in (("rise_constraint", "D_setup_rise"), ("fall_constraint", "D_setup_fall")):
        expected = check_table(fixture, name)
        group = setup.get_group(table)
        row, column = len(expected["constrained_slews_ps"]) - 1, 1
        assert list(group.get_array("index_1")[0] * 1000) == pytest.approx(expected["constrained_slews_ps"], abs=1e-6)
        assert list(group.get_array("index_2")[0] * 1000) == pytest.approx(expected["related_slews_ps"], abs=1e-6)
        assert group.get_array("values")[row][column] * 1000 == pytest.approx(
            expected["values_ps"][row][column], abs=5e-4)


def test_release_of_the_latch_reset_is_a_rising_preset_arc(tmp_path, kit):
    """RESET_B of sg13g2_dllrq_1 carries two arcs to Q, the clear and the release, told apart by timing_type."""
    _, library = written(tmp_path, kit, "typ")
    expected = next(arc for arc in delays_of("typ", "sg13g2_dllrq_1")["delay"] if arc["timing_type"] == "preset")

    found = [t for t in delay_timings(library, "sg13g2_dllrq_1", "Q") if text(t["related_pin"]) == "RESET_B"]
    assert sorted(t["timing_type"] for t in found) == ["clear", "preset"]
    [release] = [t for t in found if t["timing_type"] == "preset"]
    assert release["timing_sense"] == "positive_unate"
    assert (text(release["when"]), text(release["sdf_cond"])) == ("D&!GATE_N", "D == 1'b1 && GATE_N == 1'b0")
    assert [g.group_name for g in release.groups] == ["cell_rise", "rise_transition"]
    row, column = 3, 2
    for name in ("cell_rise", "rise_transition"):
        written_ps = release.get_group(name).get_array("values")[row][column] * 1000
        assert written_ps == pytest.approx(expected["tables"][name]["values_ps"][row][column], abs=5e-4), name


# tables against their own probes (E1, E3) and indexes inside the kit's (E2)

def committed_copy(folder, corner, cell, change, suffix=".json"):
    results = json.loads((COMMITTED / corner / f"{cell}{suffix}").read_text())
    change(results)
    path = folder / corner / f"{cell}{suffix}"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(results))
    return path


def scaled(name, factor):
    def change(results):
        table = results["delay"][0]["tables"][name]
        table["values_ps"] = [[round(value * factor, 4) for value in row] for row in table["values_ps"]]
    return change


@pytest.mark.parametrize("name, factor, field", [
    ("rise_transition", 0.001, "rise_transition.values_ps[0][0] 0.0101 ps is shorter than 2.0 ps"),
    ("fall_transition", 1000.0, "checks.fall_transition.worst: the table reads"),
    ("cell_rise", 0.001, "checks.cell_rise.worst: the table reads"),
    ("cell_fall", 1000.0, "checks.cell_fall.worst: the table reads"),
])
def test_delay_table_a_thousand_times_off_fails(tmp_path, kit, name, factor, field):
    path = committed_copy(tmp_path, "typ", "sg13g2_inv_2", scaled(name, factor), DELAY_SUFFIX)
    refused_delay(path, kit.corner("typ"), field)


def scaled_by(shift):
    def change(results):
        table = results["delay"][0]["tables"]["cell_fall"]
        table["values_ps"] = [[value + shift for value in row] for row in table["values_ps"]]
    return change


@pytest.mark.parametrize("shift, passes", [(0.0011, False), (-0.0011, False), (0.0009, True), (-0.0009, True)])
def test_table_shifted_past_its_own_probe_fails(tmp_path, kit, shift, passes):
    path = committed_copy(tmp_path, "typ", "sg13g2_inv_2", scaled_by(shift), DELAY_SUFFIX)
    if passes:
        read_delay_results(path, kit.corner("typ"))
    else:
        refused_delay(path, kit.corner("typ"), "the table was changed after it was measured")


def probe_at(name, direct):
    def change(results):
        worst = results["delay"][0]["checks"][name]["worst"]
        worst["direct_ps"] = direct(worst["interpolated_ps"])
    return change


@pytest.mark.parametrize("direct, passes", [(lambda found: found / 1.05 - 0.001, False),
                                            (lambda found: found / 1.05 + 0.001, True),
                                            (lambda found: found / 0.95 + 0.001, False),
                                            (lambda found: found / 0.95 - 0.001, True)])
def test_probe_just_past_the_bound_of_the_table_fails(tmp_path, kit, direct, passes):
    """The cell_rise probe of sg13g2_dfrbp_2 CLK to Q reads above 40 ps, so its bound is 5 %."""
    path = committed_copy(tmp_path, "typ", SKEW_CELL, probe_at("cell_rise", direct), DELAY_SUFFIX)
    if passes:
        read_delay_results(path, kit.corner("typ"))
    else:
        refused_delay(path, kit.corner("typ"), "where its own run measured")


@pytest.mark.parametrize("change, field", [
    (lambda results: results["delay"][0]["checks"]["cell_fall"].__setitem__("count", 0), "count 0 is no count"),
    (lambda results: results["delay"][0]["checks"]["cell_fall"].__setitem__("worst", None), "worst is not a JSON"),
    (lambda results: results["delay"][0]["checks"]["cell_fall"]["worst"].__setitem__("direct_ps", "fast"),
     "worst.direct_ps 'fast' is not a finite number"),
    (lambda results: results["delay"][0]["checks"]["cell_fall"]["worst"].__setitem__("slew_ps", 18.6) or
     results["delay"][0]["checks"]["cell_fall"]["worst"].__setitem__("load_ff", 1.0), "is a grid point"),
    (lambda results: results["delay"][0]["checks"]["cell_fall"]["worst"].__setitem__("slew_ps", 2600.0),
     "lies outside the table"),
])
def test_garbled_delay_probe_fails(tmp_path, kit, change, field):
    path = committed_copy(tmp_path, "typ", "sg13g2_inv_2", change, DELAY_SUFFIX)
    refused_delay(path, kit.corner("typ"), field)


@pytest.mark.parametrize("value, passes", [(1.9999, False), (2.0, True)])
def test_transition_shorter_than_eight_finest_steps_fails(tmp_path, kit, value, passes):
    path = damaged_delay(tmp_path, set_value("rise_transition", 6, 6, value))
    if passes:
        assert read_delay_results(path, kit.corner("typ"))["delay"][0]["tables"]["rise_transition"]["values_ps"][6][6] \
            == value
    else:
        refused_delay(path, kit.corner("typ"), f"rise_transition.values_ps[6][6] {value} ps is shorter than 2.0 ps")


def test_smallest_transition_is_eight_of_the_finest_step():
    assert delay.SMALLEST_TRANSITION_PS == delay.SAMPLES_PER_TRANSITION * delay.FINEST_STEP_PS == 2.0
    assert delay.step_ps(0.001) == delay.STEP_FLOOR_PS == 2 * delay.FINEST_STEP_PS


def add_pulse_slew(slew, kit):
    """A slew added to the first pulse-width arc, on the full-swing width, as characterisation would write it."""
    def change(results, arc):
        width = round(stimulus.floor_ps(slew, kit.corner(results["corner"])), 4)
        at = sum(1 for value in arc["slews_ps"] if value < slew)
        arc["slews_ps"].insert(at, slew)
        arc["widths_ps"].insert(at, width)
        arc["criteria"].insert(at, "input_swing")
        arc["binding_case"].insert(at, arc["binding_case"][-1])
        for case in arc["cases"].values():
            case["widths_ps"].insert(at, width)
            case["criteria"].insert(at, "input_swing")
            case["trials"].insert(at, 2)
    return change


@pytest.mark.parametrize("slew, passes", [(10000.0, False), (2507.41, False), (2507.39, True), (18.59, False),
                                         (18.61, True)])
def test_pulse_width_slew_past_either_end_of_the_kits_fails(tmp_path, kit, slew, passes):
    path = damaged(tmp_path, add_pulse_slew(slew, kit))
    if passes:
        assert slew in read_results(path, kit.corner("typ"))["pulse_width"][0]["slews_ps"]
    else:
        refused(path, kit.corner("typ"), f"{slew} ps lies outside the kit's slews, 18.6 to 2507.4 ps")


@pytest.mark.parametrize("key", ["constrained_slews_ps", "related_slews_ps"])
@pytest.mark.parametrize("slew", [2600.0, 2507.41])
def test_skew_slew_past_the_kits_last_fails(tmp_path, kit, key, slew):
    def change(results, arc):
        arc[key].append(slew)
    path = damaged_skew(tmp_path, change)
    refused(path, kit.corner("typ"), f"{SKEW}.{key}[{len(results_of('typ', SKEW_CELL)['recovery_removal'][0][key])}] "
                                     f"{slew} ps lies outside the kit's slews, 18.6 to 2507.4 ps")


@pytest.mark.parametrize("load", [100000.0, 300.002])
def test_delay_load_past_the_kits_last_fails(tmp_path, kit, load):
    path = damaged_delay(tmp_path, lambda results, arc: add_load(arc, load))
    refused_delay(path, kit.corner("typ"), f"{DELAY}.loads_ff[7] {load} fF lies outside the kit's loads, 1.0 to 300.0 fF")


def swap_indexes(results):
    arc = results["recovery_removal"][1]
    arc["constrained_slews_ps"], arc["related_slews_ps"] = arc["related_slews_ps"], arc["constrained_slews_ps"]


def transposed(number):
    def change(results):
        arc = results["recovery_removal"][number]
        arc["constrained_slews_ps"], arc["related_slews_ps"] = arc["related_slews_ps"], arc["constrained_slews_ps"]
        for owner in [arc] + list(arc["cases"].values()):
            for key in ("values_ps", "criteria", "binding_case", "span_ps", "trials", "start", "written_ps",
                        "settled_ps", "settled_trials"):
                if key in owner:
                    owner[key] = [list(row) for row in zip(*owner[key])]
    return change


@pytest.mark.parametrize("corner, cell, change, number", [
    ("typ", SKEW_CELL, swap_indexes, 1),
    ("typ", SKEW_CELL, transposed(1), 1),
    ("typ", "sg13g2_sdfbbp_1", transposed(3), 3),
    ("fast", "sg13g2_sdfbbp_1", transposed(0), 0),
])
def test_square_skew_table_with_its_axes_swapped_fails(tmp_path, kit, corner, cell, change, number):
    """The committed removal of sg13g2_dfrbp_2 at typ is 8 by 8 on two indexes; SET_B removal of
    sg13g2_sdfbbp_1 at typ and RESET_B recovery at fast have the same index on both axes."""
    arc = json.loads((COMMITTED / corner / f"{cell}.json").read_text())["recovery_removal"][number]
    assert len(arc["constrained_slews_ps"]) == len(arc["related_slews_ps"])
    path = committed_copy(tmp_path, corner, cell, change)
    refused(path, kit.corner(corner), f"recovery_removal[{number}].checks[")


def probe(number, **changes):
    def change(results):
        results["recovery_removal"][1]["checks"][number].update(changes)
    return change


def first_probes(results):
    """The first probe of the committed removal of sg13g2_dfrbp_2 at typ, and its first probe that
    was not added to the index."""
    arc = results["recovery_removal"][1]
    kept = next(n for n, check in enumerate(arc["checks"])
                if check["axis"] == "x" and check["constrained_ps"] not in arc["constrained_slews_ps"])
    return arc, kept


@pytest.mark.parametrize("changes, field", [
    ({"related_ps": 80.82}, "lies on neither the first nor the last related slew"),
    ({"axis": "y"}, "lies on neither the first nor the last constrained slew"),
    ({"axis": "z"}, "is neither x (constrained), y (related) nor centre"),
    ({"constrained_ps": 300.0}, "is neither a point nor the middle of an interval of the constrained slews"),
    ({"direct_ps": None}, "direct_ps None is not a finite number"),
])
def test_probe_off_its_axis_fails(tmp_path, kit, changes, field):
    path = committed_copy(tmp_path, "typ", SKEW_CELL, probe(0, **changes))
    refused(path, kit.corner("typ"), field)


def centre_probe(constrained, related):
    """A centre probe of the committed removal of sg13g2_dfrbp_2 at typ, with made-up figures."""
    def change(results):
        results["recovery_removal"][1]["checks"].append({
            "axis": "centre", "constrained_ps": constrained, "related_ps": related,
            "direct_ps": -80.0, "interpolated_ps": -86.0, "error_ps": -6.0})
    return change


def test_centre_probe_inside_the_table_passes(tmp_path, kit):
    """A centre's own figures are not read back, since a line added later through its cell
    changes the table there."""
    read_results(committed_copy(tmp_path, "typ", SKEW_CELL, centre_probe(1076.34, 329.7)), kit.corner("typ"))


@pytest.mark.parametrize("constrained, related", [(2507.4, 329.7), (1076.34, 18.6), (3000.0, 329.7)])
def test_centre_probe_on_an_edge_or_outside_fails(tmp_path, kit, constrained, related):
    path = committed_copy(tmp_path, "typ", SKEW_CELL, centre_probe(constrained, related))
    refused(path, kit.corner("typ"), "lies outside the table, where no centre probe runs")


@pytest.mark.parametrize("shift, passes", [(0.0011, False), (0.0009, True)])
def test_added_probe_off_its_table_point_fails(tmp_path, kit, shift, passes):
    def change(results):
        check = results["recovery_removal"][1]["checks"][0]
        assert check["constrained_ps"] in results["recovery_removal"][1]["constrained_slews_ps"]
        check["direct_ps"] = round(check["direct_ps"] + shift, 4)
    path = committed_copy(tmp_path, "typ", SKEW_CELL, change)
    if passes:
        read_results(path, kit.corner("typ"))
    else:
        refused(path, kit.corner("typ"), "where the probe holds direct_ps")


@pytest.mark.parametrize("shift, passes", [(-0.0011, False), (0.0011, False), (0.0009, True)])
def test_kept_probe_off_its_line_fails(tmp_path, kit, shift, passes):
    def change(results):
        arc, kept = first_probes(results)
        arc["checks"][kept]["interpolated_ps"] = round(arc["checks"][kept]["interpolated_ps"] + shift, 4)
    path = committed_copy(tmp_path, "typ", SKEW_CELL, change)
    if passes:
        read_results(path, kit.corner("typ"))
    else:
        refused(path, kit.corner("typ"), "where the probe holds interpolated_ps")


@pytest.mark.parametrize("miss, passes", [(5.001, False), (-5.001, False), (4.999, True)])
def test_kept_probe_past_the_skew_bound_fails(tmp_path, kit, miss, passes):
    def change(results):
        arc, kept = first_probes(results)
        check = arc["checks"][kept]
        check["direct_ps"] = round(check["interpolated_ps"] - miss, 4)
    path = committed_copy(tmp_path, "typ", SKEW_CELL, change)
    if passes:
        read_results(path, kit.corner("typ"))
    else:
        refused(path, kit.corner("typ"), "beyond the 5.0000 ps bound")


@pytest.mark.parametrize("beyond", [0.0, 0.01])
def test_nominal_delay_past_its_measuring_window_fails(tmp_path, kit, beyond):
    corner = kit.corner("typ")
    longest = liberty_writer._longest_nominal_ps(cells.cell("sg13g2_dlhq_1"), corner, "here", {})
    path = damaged(tmp_path, lambda results, arc: results.__setitem__("nominal_delay_ps", longest + beyond))
    if beyond:
        refused(path, corner, "lies beyond")
    else:
        assert read_results(path, corner)["nominal_delay_ps"] == longest


# the width of a pulse passed to an output, over the pin's slew and the output's load

GATE_CELL = "sg13g2_slgcp_1"
LOADED = "pulse_width[0]"


def loaded_of(corner="typ"):
    return arc_of(results_of(corner, GATE_CELL), "CLK", "high")


def damaged_loaded(folder, change, corner="typ"):
    """Writes the clock gate's results after change(results, arc) on its CLK high arc, which is loaded."""
    return damaged(folder, change, corner, GATE_CELL)


def loaded_timing(library):
    [timing] = [t for t in pulse_timings(library, GATE_CELL, "CLK") if "related_output_pin" in t]
    return timing


def written_table(library, corner):
    """The loaded table as written, back in ps and fF."""
    table = loaded_timing(library).get_group("rise_constraint")
    time_ps = corner.time_unit_s / 1e-12
    load_ff = corner.capacitance_unit_f / 1e-15
    slews = [float(v) * time_ps for v in table.get_array("index_1")[0]]
    loads = [float(v) * load_ff for v in table.get_array("index_2")[0]]
    widths = [[float(v) * time_ps for v in row] for row in table.get_array("values")]
    return slews, loads, widths


@pytest.mark.parametrize("corner", CORNERS)
def test_loaded_arc_is_written_with_its_load_axis(tmp_path, kit, corner):
    _, library = written(tmp_path, kit, corner)
    expected = loaded_of(corner)

    timing = loaded_timing(library)
    assert text(timing["related_pin"]) == "CLK"
    assert text(timing["related_output_pin"]) == "GCLK"
    assert timing["timing_type"] == "min_pulse_width"
    assert (text(timing["when"]), text(timing["sdf_cond"])) == ("GATE&!SCE", "GATE == 1'b1 && SCE == 1'b0")
    assert [g.group_name for g in timing.groups] == ["rise_constraint"]
    table = timing.get_group("rise_constraint")
    assert table.args == ["pulse_width_load_template"]
    assert list(table.get_array("index_1")[0] * 1000) == pytest.approx(expected["slews_ps"], abs=1e-6)
    assert list(table.get_array("index_2")[0] * 1000) == pytest.approx(expected["loads_ff"], abs=1e-6)
    values = table.get_array("values")
    assert values.shape == (len(expected["slews_ps"]), len(expected["loads_ff"]))

    # the check tells a row from a column only where they differ
    row, column = 3, 4
    assert expected["widths_ps"][row][column] != expected["widths_ps"][column][row]
    assert values[row][column] * 1000 == pytest.approx(expected["widths_ps"][row][column], abs=5e-4)

    [low] = [t for t in pulse_timings(library, GATE_CELL, "CLK") if "related_output_pin" not in t]
    assert [(g.group_name, g.args) for g in low.groups] == [("fall_constraint", ["pulse_width_template"])]
    assert text(low["when"]) == "!SCE"


def test_loaded_table_carries_its_own_load_index(tmp_path, kit):
    """The typ case holds a load between the kit's first two (12 fF), which the template lacks."""
    _, library = written(tmp_path, kit, "typ")
    corner = kit.corner("typ")
    loads = delay.load_index_ff(corner, GATE_CELL, "GCLK")

    assert 12.0 in loaded_of()["loads_ff"] and 12.0 not in loads
    [template] = [g for g in library.get_groups("lu_table_template") if g.args == ["pulse_width_load_template"]]
    assert template["variable_1"] == "constrained_pin_transition"
    assert template["variable_2"] == "related_out_total_output_net_capacitance"
    assert list(template.get_array("index_1")[0] * 1000) == pytest.approx(corner.kit_slews_ps, abs=1e-6)
    assert list(template.get_array("index_2")[0] * 1000) == pytest.approx(loads, abs=1e-6)


def test_library_without_a_loaded_arc_has_no_load_template(tmp_path, kit):
    path, library = written(tmp_path, kit, "typ", {(GATE_CELL, "CLK_high")})

    assert "pulse_width_load_template" not in path.read_text()
    assert "related_output_pin" not in path.read_text()
    [low] = pulse_timings(library, GATE_CELL, "CLK")
    assert [g.group_name for g in low.groups] == ["fall_constraint"]


def test_loaded_table_reads_back_off_the_grid_in_its_last_interval(tmp_path, kit):
    """Between the last two slews and the last two loads, whose four widths all differ, the written
    table interpolates as the bilinear weights of those four."""
    corner = kit.corner("slow")
    _, library = written(tmp_path, kit, "slow")
    expected = loaded_of("slow")
    slews, loads, widths = expected["slews_ps"], expected["loads_ff"], expected["widths_ps"]

    corners = [widths[-2][-2], widths[-2][-1], widths[-1][-2], widths[-1][-1]]
    assert len(set(corners)) == 4
    slew = slews[-2] + 0.3 * (slews[-1] - slews[-2])
    load = loads[-2] + 0.8 * (loads[-1] - loads[-2])
    by_hand = 0.7 * 0.2 * corners[0] + 0.7 * 0.8 * corners[1] + 0.3 * 0.2 * corners[2] + 0.3 * 0.8 * corners[3]

    assert tables.interpolate_2d(slews, loads, widths, slew, load) == pytest.approx(by_hand, abs=1e-9)
    assert tables.interpolate_2d(*written_table(library, corner), slew, load) == pytest.approx(by_hand, abs=1e-3)


def test_opensta_reads_the_loaded_table_at_the_outputs_load(tmp_path, kit):
    """OpenSTA takes the required high width of CLK from the loaded table at the load on GCLK, with
    CLK to GCLK disabled so that the gate's own CLK is checked; the place lies off the grid in the
    last interval of both axes."""
    sta = tool("sta")
    path, _ = written(tmp_path, kit, "typ")
    expected = loaded_of()
    slews, loads = expected["slews_ps"], expected["loads_ff"]
    slew, load = slews[-2] + 0.4 * (slews[-1] - slews[-2]), loads[-2] + 0.7 * (loads[-1] - loads[-2])
    netlist = tmp_path / "gate.v"
    netlist.write_text("module top (clock, enable, scan, gated);\n  input clock, enable, scan;\n  output gated;\n"
                       "  sg13g2_slgcp_1 gate (.CLK(clock), .GATE(enable), .SCE(scan), .GCLK(gated));\nendmodule\n")
    script = tmp_path / "width.tcl"
    script.write_text(
        f"read_liberty {path}\n"
        f"read_verilog {netlist}\n"
        "link_design top\n"
        "create_clock -name clock -period 20 [get_ports clock]\n"
        f"set_input_transition {slew / 1000} [get_ports clock]\n"
        "set_propagated_clock [all_clocks]\n"
        f"set_load {load / 1000} [get_ports gated]\n"
        "set_disable_timing -from CLK -to GCLK [get_cells gate]\n"
        "report_check_types -min_pulse_width -verbose -digits 6\n"
    )

    run = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    [required] = re.findall(r"([0-9.]+)\s+required pulse width \(high\)", output)
    width = tables.interpolate_2d(slews, loads, expected["widths_ps"], slew, load)
    assert float(required) * 1000 == pytest.approx(width, abs=2e-3)


def test_loaded_cases_read(kit):
    for corner in CORNERS:
        arc = arc_of(read_results(CASES / corner / f"{GATE_CELL}.json", kit.corner(corner)), "CLK", "high")
        assert arc["output"] == "GCLK"


def drop_load_column(load):
    def change(results, arc):
        column = arc["loads_ff"].index(load)
        for values in [arc["loads_ff"], arc["nominal_delays_ps"]]:
            del values[column]
        for grid in loaded_grids(arc):
            for row in grid:
                del row[column]
    return change


def loaded_grids(arc):
    return [arc["widths_ps"], arc["criteria"], arc["binding_case"]] + [
        case[key] for case in arc["cases"].values() for key in ("widths_ps", "criteria", "trials")]


def add_load_column(load):
    """One more load, with the column of the load below it and a nominal delay a little longer."""
    def change(results, arc):
        column = sum(1 for value in arc["loads_ff"] if value < load)
        arc["loads_ff"].insert(column, load)
        arc["nominal_delays_ps"].insert(column, arc["nominal_delays_ps"][max(column - 1, 0)] + 0.5)
        for grid in loaded_grids(arc):
            for row in grid:
                row.insert(column, row[max(column - 1, 0)])
    return change


def transpose_widths(results, arc):
    arc["widths_ps"] = [list(column) for column in zip(*arc["widths_ps"])]


def plain_form(results, arc):
    """The loaded arc as the one-dimensional writer held it, on its first load."""
    for key in ("output", "loads_ff", "nominal_delays_ps"):
        del arc[key]
    for owner in [arc] + list(arc["cases"].values()):
        for key in ("widths_ps", "criteria", "binding_case", "trials"):
            if key in owner:
                owner[key] = [row[0] for row in owner[key]]
    arc["checks"], arc["unsettled"] = [], []


def loaded_low(key, value):
    """The one-dimensional CLK low arc of the clock gate given one field of the loaded form."""
    return lambda results, arc: arc_of(results, "CLK", "low").__setitem__(key, value)


def set_loaded(key, row, column, value):
    return lambda results, arc: arc[key][row].__setitem__(column, value)


@pytest.mark.parametrize("change, field", [
    (loaded_low("output", "GCLK"),
     "pulse_width[1] holds output, but CLK_low of sg13g2_slgcp_1 passes its pulse to no output"),
    (loaded_low("loads_ff", [1.0, 300.0]), "pulse_width[1] holds loads_ff, but CLK_low"),
    (loaded_low("nominal_delays_ps", [78.2, 1005.1]), "pulse_width[1] holds nominal_delays_ps, but CLK_low"),
    (plain_form, f"{LOADED} holds a table over slew only, but CLK_high of sg13g2_slgcp_1 passes its pulse to GCLK"),
    (lambda results, arc: arc.__setitem__("output", "Q"), f"{LOADED}.output 'Q' is not GCLK"),
    (lambda results, arc: arc.__setitem__("output", None), f"{LOADED}.output None is not GCLK"),
    (lambda results, arc: arc.pop("output"), f"{LOADED} has no key 'output'"),
    (lambda results, arc: arc.pop("nominal_delays_ps"), f"{LOADED} has no key 'nominal_delays_ps'"),
    (lambda results, arc: arc.pop("loads_ff"), f"{LOADED} has no key 'loads_ff'"),
    (lambda results, arc: arc["widths_ps"].pop(), f"{LOADED}.widths_ps holds 4 rows for 5 slews; table shapes"),
    (lambda results, arc: arc["widths_ps"][2].pop(), f"{LOADED}.widths_ps[2] holds 7 entries for 8 loads"),
    (transpose_widths, f"{LOADED}.widths_ps holds 8 rows for 5 slews"),
    (lambda results, arc: arc["criteria"][4].append("peak"), f"{LOADED}.criteria[4] holds 9 entries for 8 loads"),
    (lambda results, arc: arc["binding_case"].pop(0), f"{LOADED}.binding_case holds 4 rows for 5 slews"),
    (lambda results, arc: arc["cases"]["GCLK_pulse"]["widths_ps"][1].pop(),
     f"{LOADED}.cases.GCLK_pulse.widths_ps[1] holds 7 entries"),
    (lambda results, arc: arc["cases"]["GCLK_pulse"]["criteria"].pop(), f"{LOADED}.cases.GCLK_pulse.criteria holds 4"),
    (lambda results, arc: arc["cases"]["GCLK_pulse"]["trials"][0].pop(), f"{LOADED}.cases.GCLK_pulse.trials[0] holds"),
    (lambda results, arc: arc["cases"]["GCLK_pulse"]["criteria"][3].__setitem__(2, ""),
     f"{LOADED}.cases.GCLK_pulse.criteria[3][2] '' is no criterion name"),
    (lambda results, arc: arc.__setitem__("cases", {}), f"{LOADED}.cases holds no case"),
    (lambda results, arc: arc["nominal_delays_ps"].pop(), f"{LOADED}.nominal_delays_ps holds 7 entries for 8 loads"),
    (lambda results, arc: arc["nominal_delays_ps"].append(1100.0), f"{LOADED}.nominal_delays_ps holds 9 entries"),
    (lambda results, arc: arc["nominal_delays_ps"].__setitem__(5, 0.0), f"{LOADED}.nominal_delays_ps[5] 0.0 ps is not"),
    (lambda results, arc: arc["nominal_delays_ps"].__setitem__(5, -409.9), f"{LOADED}.nominal_delays_ps[5] -409.9 ps"),
    (lambda results, arc: arc["nominal_delays_ps"].__setitem__(5, "409.9"), f"{LOADED}.nominal_delays_ps is not a"),
    (set_loaded("widths_ps", 2, 3, float("nan")), f"{LOADED}.widths_ps[2][3] nan is not a finite number"),
    (set_loaded("widths_ps", 2, 3, None), f"{LOADED}.widths_ps[2][3] None is not a finite number"),
    (lambda results, arc: arc["loads_ff"].__setitem__(2, 12.0), f"{LOADED}.loads_ff[2] 12.0 fF does not rise above"),
    (lambda results, arc: arc["loads_ff"].reverse(), f"{LOADED}.loads_ff[1] 180.0 fF does not rise above"),
    (lambda results, arc: arc["loads_ff"].__setitem__(0, 0.0), f"{LOADED}.loads_ff[0] 0.0 fF is not positive"),
    (drop_load_column(64.8), f"{LOADED}.loads_ff [1.0, 12.0, 23.4, 39.0, 108.0, 180.0, 300.0] lacks the kit's load"),
    (drop_load_column(300.0), f"{LOADED}.loads_ff [1.0, 12.0, 23.4, 39.0, 64.8, 108.0, 180.0] lacks the kit's load"),
    (lambda results, arc: arc["loads_ff"].__setitem__(4, 64.800002), "lacks the kit's load 64.8 fF"),
    (add_load_column(300.002), f"{LOADED}.loads_ff[8] 300.002 fF lies outside the kit's loads, 1.0 to 300.0 fF"),
    (add_load_column(299.9996), f"{LOADED}.loads_ff[8] 300.0 fF does not rise above loads_ff[7] 299.9996 fF"),
    (add_load_column(0.999), f"{LOADED}.loads_ff[0] 0.999 fF lies outside the kit's loads"),
])
def test_impossible_loaded_table_fails(tmp_path, kit, change, field):
    refused(damaged_loaded(tmp_path, change), kit.corner("typ"), field)


@pytest.mark.parametrize("change", [add_load_column(299.999), add_load_column(1.001),
                                    lambda results, arc: arc["loads_ff"].__setitem__(4, 64.8000005)])
def test_loads_just_inside_the_limits_pass(tmp_path, kit, change):
    """An added column changes the table under the probes that are read back, so only the others stay."""
    def kept(results, arc):
        change(results, arc)
        arc["checks"] = [check for check in arc["checks"] if check["kind"] in ("knee", "midpoint")]
    read_results(damaged_loaded(tmp_path, kept), kit.corner("typ"))


def test_garbled_loaded_arc_fails(tmp_path, kit):
    path = tmp_path / f"{GATE_CELL}.json"
    text = (CASES / "typ" / f"{GATE_CELL}.json").read_text()
    start = text.index('"loads_ff"')
    path.write_text(text[:start] + text[start:].replace("[", "(", 1))

    with pytest.raises(LibertyWriterError, match=f"{path}: invalid JSON"):
        read_results(path, kit.corner("typ"))


def set_all_loaded(arc, row, column, width):
    arc["widths_ps"][row][column] = width
    for case in arc["cases"].values():
        case["widths_ps"][row][column] = width


@pytest.mark.parametrize("step, passes", [(-0.0002, False), (0.0002, True)])
def test_loaded_width_just_below_the_floor_fails(tmp_path, kit, step, passes):
    width = round(floor_limit(kit, 41.2) + step, 4)
    path = damaged_loaded(tmp_path, lambda results, arc: set_all_loaded(arc, 1, 3, width))
    if passes:
        assert arc_of(read_results(path, kit.corner("typ")), "CLK", "high")["widths_ps"][1][3] == width
    else:
        refused(path, kit.corner("typ"), f"{LOADED}.widths_ps[1][3] {width} ps lies below the full-swing width")


@pytest.mark.parametrize("step, passes", [(0.0002, False), (-0.0002, True)])
def test_loaded_width_just_above_its_loads_reference_trial_fails(tmp_path, kit, step, passes):
    """The limit at a load is four nominal delays of that load; its neighbours' are shorter and longer."""
    nominals = loaded_of()["nominal_delays_ps"]
    assert nominals[3] < nominals[4] < nominals[5]
    width = round(reference_limit(kit, 18.6, nominals[4], factor=4) + step, 4)
    path = damaged_loaded(tmp_path, lambda results, arc: set_all_loaded(arc, 0, 4, width))
    if passes:
        assert arc_of(read_results(path, kit.corner("typ")), "CLK", "high")["widths_ps"][0][4] == width
    else:
        message = refused(path, kit.corner("typ"), f"{LOADED}.widths_ps[0][4] {width} ps lies above")
        assert "at slew 18.6 ps and load 64.8 fF that passed" in message


def set_loaded_case(key, row, column, value, case="GCLK_pulse"):
    return lambda results, arc: arc["cases"][case][key][row].__setitem__(column, value)


def test_loaded_case_width_below_the_floor_fails(tmp_path, kit):
    path = damaged_loaded(tmp_path, set_loaded_case("widths_ps", 2, 0, 800.0))
    refused(path, kit.corner("typ"), f"{LOADED}.cases.GCLK_pulse.widths_ps[2][0] 800.0 ps lies below")


@pytest.mark.parametrize("change, field", [
    (set_loaded("widths_ps", 3, 5, 3049.3835), f"{LOADED}.widths_ps[3][5] 3049.3835 ps is not the widest case's"),
    (set_loaded("widths_ps", 3, 5, 3049.3833), f"{LOADED}.widths_ps[3][5] 3049.3833 ps is not the widest case's"),
    (set_loaded("binding_case", 1, 1, "GCLK_other"), f"{LOADED}.binding_case[1][1] 'GCLK_other' names no case"),
    (set_loaded("criteria", 0, 6, "peak"), f"{LOADED}.criteria[0][6] 'peak' is not the criterion 'pushout'"),
])
def test_loaded_width_that_is_not_the_widest_cases_fails(tmp_path, kit, change, field):
    assert loaded_of()["widths_ps"][3][5] == 3049.3834
    refused(damaged_loaded(tmp_path, change), kit.corner("typ"), field)


@pytest.fixture
def two_gate_cases(monkeypatch):
    """The clock gate's plan with a second CLK high case, so the widest of two cases can be picked."""
    plan = cells.CELLS[GATE_CELL]
    high = plan.arc("CLK_high")
    late = dataclasses.replace(high.cases[0], name="GCLK_late")
    arcs = tuple(dataclasses.replace(arc, cases=arc.cases + (late,)) if arc is high else arc for arc in plan.arcs)
    monkeypatch.setitem(cells.CELLS, GATE_CELL, dataclasses.replace(plan, arcs=arcs))


def with_late_gate_case(widths, written, binding):
    """A second case whose width at one point differs from the first case's."""
    def change(results, arc):
        late = json.loads(json.dumps(arc["cases"]["GCLK_pulse"]))
        late["criteria"][2][6] = "peak"
        arc["cases"]["GCLK_late"] = late
        arc["cases"]["GCLK_pulse"]["widths_ps"][2][6], late["widths_ps"][2][6] = widths
        arc["widths_ps"][2][6] = written
        arc["binding_case"][2][6] = binding
        arc["criteria"][2][6] = arc["cases"][binding]["criteria"][2][6]
    return change


@pytest.mark.parametrize("widths, binding", [((2226.2, 2230.5), "GCLK_late"), ((2230.5, 2226.2), "GCLK_pulse")])
def test_widest_loaded_case_binds_in_either_order(tmp_path, kit, two_gate_cases, widths, binding):
    path = damaged_loaded(tmp_path, with_late_gate_case(widths, 2230.5, binding))
    arc = arc_of(read_results(path, kit.corner("typ")), "CLK", "high")
    assert (arc["widths_ps"][2][6], arc["binding_case"][2][6]) == (2230.5, binding)


@pytest.mark.parametrize("widths, binding", [((2226.2, 2230.5), "GCLK_pulse"), ((2230.5, 2226.2), "GCLK_late")])
def test_narrower_loaded_case_binding_fails_in_either_order(tmp_path, kit, two_gate_cases, widths, binding):
    path = damaged_loaded(tmp_path, with_late_gate_case(widths, 2230.5, binding))
    refused(path, kit.corner("typ"), f"{LOADED}.binding_case[2][6] {binding} is 2226.2 ps wide, not the widest case")


@pytest.mark.parametrize("widths, binding", [((2226.2, 2230.5), "GCLK_pulse"), ((2230.5, 2226.2), "GCLK_late")])
def test_narrower_loaded_width_written_fails_in_either_order(tmp_path, kit, two_gate_cases, widths, binding):
    path = damaged_loaded(tmp_path, with_late_gate_case(widths, 2226.2, binding))
    refused(path, kit.corner("typ"), f"{LOADED}.widths_ps[2][6] 2226.2 ps is not the widest case's width, 2230.5 ps")


def test_loaded_criterion_of_another_case_fails(tmp_path, kit, two_gate_cases):
    def change(results, arc):
        with_late_gate_case((2226.2, 2230.5), 2230.5, "GCLK_late")(results, arc)
        arc["criteria"][2][6] = "pushout"
    path = damaged_loaded(tmp_path, change)
    refused(path, kit.corner("typ"), f"{LOADED}.criteria[2][6] 'pushout' is not the criterion 'peak' of its binding")


def loaded_probe(kind, was_added=False, **changes):
    """Changes the clock gate's first CLK high probe of a kind, each figure given as a function of its own."""
    def change(results, arc):
        check = next(c for c in arc["checks"] if (c["kind"], c["added"]) == (kind, was_added))
        for key, value in changes.items():
            check[key] = value(check[key]) if callable(value) else value
    return change


def shifted(step):
    return lambda value: round(value + step, 4)


@pytest.mark.parametrize("kind, added, figure", [("slew", False, "interpolated_ps"),
                                                 ("load", False, "interpolated_ps"),
                                                 ("centre", False, "interpolated_ps"),
                                                 ("slew", True, "direct_ps")])
@pytest.mark.parametrize("step, passes", [(0.0011, False), (-0.0011, False), (0.0009, True), (-0.0009, True)])
def test_loaded_probe_off_its_table_fails(tmp_path, kit, kind, added, figure, step, passes):
    path = damaged_loaded(tmp_path, loaded_probe(kind, added, **{figure: shifted(step)}))
    if passes:
        read_results(path, kit.corner("typ"))
    else:
        refused(path, kit.corner("typ"), f"where the probe holds {figure}")


@pytest.mark.parametrize("kind, added", [("knee", True), ("midpoint", False), ("centre", True)])
def test_probes_that_build_or_split_lines_are_not_read_back(tmp_path, kit, kind, added):
    change = loaded_probe(kind, added, direct_ps=shifted(50.0), interpolated_ps=shifted(-50.0))
    read_results(damaged_loaded(tmp_path, change), kit.corner("typ"))


def test_probe_whose_interval_a_later_line_split_is_not_read_back(tmp_path, kit):
    def change(results, arc):
        stale = arc["checks"][-1]
        assert stale["slew_interval_ps"] == [arc["slews_ps"][0], arc["slews_ps"][2]]
        stale["interpolated_ps"] = round(stale["interpolated_ps"] + 50.0, 4)
    read_results(damaged_loaded(tmp_path, change), kit.corner("typ"))


def _interval(kind, key, value):
    def change(results, arc):
        check = next(c for c in arc["checks"] if (c["kind"], c["added"]) == (kind, False))
        if value is None:
            check.pop(key)
        else:
            check[key] = value(arc) if callable(value) else value
    return change


@pytest.mark.parametrize("change, field", [
    (_interval("slew", "slew_interval_ps", None), "has no key 'slew_interval_ps'"),
    (_interval("load", "load_interval_ff", None), "has no key 'load_interval_ff'"),
    (_interval("centre", "load_interval_ff", None), "has no key 'load_interval_ff'"),
    (_interval("slew", "slew_interval_ps", lambda arc: arc["slews_ps"][-3:-1]), "is no interval around the probe"),
    (_interval("load", "load_interval_ff", lambda arc: arc["loads_ff"][-1:-3:-1]), "is no interval around the probe"),
    (_interval("centre", "slew_interval_ps", "wide"), "is no interval around the probe"),
    (_interval("slew", "slew_interval_ps", lambda arc: [arc["slews_ps"][-2] - 1.0, arc["slews_ps"][-1]]),
     "ends off the table's index"),
])
def test_garbled_probe_interval_fails(tmp_path, kit, change, field):
    refused(damaged_loaded(tmp_path, change), kit.corner("typ"), field)


def scaled_widths(factor):
    def change(results, arc):
        for owner in [arc] + list(arc["cases"].values()):
            owner["widths_ps"] = [[round(value * factor, 4) for value in row] for row in owner["widths_ps"]]
    return change


@pytest.mark.parametrize("change, field", [
    (loaded_probe("slew", load_ff=250.0), "at load 250.0 fF lies on no load of the table, where a slew probe runs"),
    (loaded_probe("load", slew_ps=1885.2), "at slew 1885.2 ps lies on no slew of the table, where a load probe runs"),
    (loaded_probe("centre", load_ff=300.0), "lies on the table's edge, where no centre probe runs"),
    (loaded_probe("centre", slew_ps=18.6), "lies on the table's edge"),
    (loaded_probe("load", load_ff=300.5), "at slew 2507.4 ps and load 300.5 fF lies outside the table"),
    (loaded_probe("slew", slew_ps=2600.0), "at slew 2600.0 ps and load 1.0 fF lies outside the table"),
    (loaded_probe("slew", was_added=True, slew_ps=29.9), "was added, but the table holds no point there"),
    (loaded_probe("load", added=True), "was added, but the table holds no point there"),
    (loaded_probe("slew", direct_ps=None), "direct_ps None is not a finite number"),
    (loaded_probe("centre", interpolated_ps="5438.3945"), "interpolated_ps '5438.3945' is not a finite number"),
    (loaded_probe("load", added="no"), "added 'no' is neither true nor false"),
    (lambda results, arc: arc["checks"][3].__setitem__("kind", "corner"),
     "checks[3].kind 'corner' is none of knee, midpoint, fill, slew, load, centre"),
    (lambda results, arc: arc["checks"][2].pop("load_ff"), "checks[2] has no key 'load_ff'"),
    (lambda results, arc: arc.__setitem__("checks", []), f"{LOADED}.checks holds no probe"),
    (lambda results, arc: arc.__setitem__("checks", None), f"{LOADED}.checks holds no probe"),
    (lambda results, arc: arc.__setitem__("unsettled", []), f"{LOADED}.unsettled is not a list of slew and of load"),
    (lambda results, arc: arc["unsettled"].pop("load"), f"{LOADED}.unsettled is not a list of slew and of load"),
    (scaled_widths(1.001), "the table was changed after it was measured"),
])
def test_garbled_loaded_probe_fails(tmp_path, kit, change, field):
    refused(damaged_loaded(tmp_path, change), kit.corner("typ"), field)


def test_centre_probe_reads_back_off_the_grid_in_the_last_cell(tmp_path, kit):
    """The centre probe of the typ case lies in the last interval of both axes, where the four widths differ."""
    arc = loaded_of()
    [centre] = [c for c in arc["checks"] if c["kind"] == "centre" and not c["added"]]
    slews, loads, widths = arc["slews_ps"], arc["loads_ff"], arc["widths_ps"]
    assert slews[-2] < centre["slew_ps"] < slews[-1] and loads[-2] < centre["load_ff"] < loads[-1]
    corners = [widths[-2][-2], widths[-2][-1], widths[-1][-2], widths[-1][-1]]
    assert len(set(corners)) == 4
    assert centre["interpolated_ps"] == pytest.approx(sum(corners) / 4, abs=1e-4)


def settled_change(key, value, row=1, column=2):
    def change(results, arc):
        case_of(arc)[key][row][column] = value
    return change


def two_searches(written, settled, start):
    """10.5 ps written at one point, from the given values after the writes and settled."""
    def change(results, arc):
        set_skew(arc, 1, 2, 10.5)
        case = case_of(arc)
        case["written_ps"][1][2], case["settled_ps"][1][2], case["start"][1][2] = written, settled, start
        arc["start"][1][2] = start
    return change


@pytest.mark.parametrize("written, settled, start", [(10.0, 10.5, "written"), (10.5, 10.0, "settled"),
                                                      (10.0, 10.0, "settled"), (10.0, 10.5, "later")])
def test_recovery_value_not_from_its_larger_search_fails(tmp_path, kit, written, settled, start):
    refused(damaged_skew(tmp_path, two_searches(written, settled, start)), kit.corner("typ"),
            f"{SKEW}.cases.D1_capture[1][2] holds 10.5 ps from start '{start}', where the writes give {written} ps "
            f"and the settled state {settled} ps")


@pytest.mark.parametrize("written, settled, start", [(10.0, 10.5, "settled"), (10.5, 10.0, "written")])
def test_recovery_value_from_its_larger_search_is_written(tmp_path, kit, written, settled, start):
    arc = read_results(damaged_skew(tmp_path, two_searches(written, settled, start)),
                       kit.corner("typ"))["recovery_removal"][0]
    assert (arc["values_ps"][1][2], arc["start"][1][2]) == (10.5, start)


def test_recovery_start_unlike_its_binding_case_fails(tmp_path, kit):
    def change(results, arc):
        arc["start"][1][2] = "settled"
    refused(damaged_skew(tmp_path, change), kit.corner("typ"),
            f"{SKEW}.start[1][2] 'settled' is not the start 'written' of its binding case D1_capture")


@pytest.mark.parametrize("key, value, field", [
    ("settled_ps", None, "settled_ps[1][2] None is not a finite"),
    ("settled_trials", 0, "settled_trials[1][2] 0 is not a count of trials"),
])
def test_garbled_settled_search_fails(tmp_path, kit, key, value, field):
    refused(damaged_skew(tmp_path, settled_change(key, value)), kit.corner("typ"), f"{SKEW}.cases.D1_capture.{field}")


def test_recovery_without_its_settled_search_fails(tmp_path, kit):
    refused(damaged_skew(tmp_path, lambda results, arc: case_of(arc).pop("settled_ps")), kit.corner("typ"),
            f"{SKEW}.cases.D1_capture has no key 'settled_ps'")


def test_removal_with_a_settled_search_fails(tmp_path, kit):
    def change(results, arc):
        removal = results["recovery_removal"][1]
        assert removal["kind"] == "removal"
        case_of(removal)["settled_ps"] = case_of(removal)["values_ps"]
    refused(damaged_skew(tmp_path, change), kit.corner("typ"),
            "recovery_removal[1].cases.D1_ignore holds settled_ps, which a removal table never has")

import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from degrade_correlator import library_check, tables
from degrade_correlator.paths import checks, constraints, parasitics, sta, trees

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "liberty"
CORNERS = ("typ", "slow", "fast")
FLAGGED = re.compile(r"\b(warning|error)\b", re.IGNORECASE)


@pytest.fixture(scope="module")
def levels():
    return library_check.pulse_levels(LIBERTY / "sg13g2_dc_typ.lib")


def fixed_sinks(levels, through_gates=True):
    found = {}
    for plan in trees.FIXED:
        found[plan.name] = trees.sinks(trees.grow(plan), set(levels), through_gates)
    return found


def test_a_seed_grows_the_same_tree_twice():
    plan = trees.fixed("mixed")

    assert trees.verilog(plan, trees.grow(plan)) == trees.verilog(plan, trees.grow(plan))
    assert trees.grow(plan) != trees.grow(trees.Plan(plan.name, plan.seed + 1, plan.sinks, plan.gates, plan.depth))


def test_fixed_set_covers_the_cases_of_the_specification(levels):
    sinks = [sink for found in fixed_sinks(levels).values() for sink in found]
    flops = [s for s in sinks if s.pin == "CLK" and s.cell != trees.GATE]
    latches = [s for s in sinks if s.cell in ("sg13g2_dlhq_1", "sg13g2_dllrq_1")]

    assert any(s.inversions % 2 == 0 for s in flops)
    assert any(s.inversions % 2 == 1 for s in flops)
    assert any(s.inversions % 2 == 1 for s in latches)
    assert any(s.gated for s in flops)
    assert {(s.cell, s.pin) for s in sinks} == {(c, p) for c, (p, _, _) in trees.SINKS.items()} | {(trees.GATE, "CLK")}

    # unequal fan-out inside one tree
    for plan in trees.FIXED:
        nets = parasitics.clock_nets(trees.grow(plan))
        fanouts = {len(loads) for net, (_, loads) in nets.items() if net != trees.PORT}
        assert len(fanouts) > 1, (plan.name, fanouts)


def test_every_sink_is_behind_a_cell(levels):
    for plan in trees.FIXED:
        nets = parasitics.clock_nets(trees.grow(plan))
        driver, loads = nets[trees.PORT]
        assert len(loads) == 1 and loads[0].split(":")[1] == "A", (plan.name, loads)


def test_written_netlist_reads_back(tmp_path):
    plan = trees.fixed("gated")
    path, instances = trees.write(plan, tmp_path)

    assert trees.read(path) == (plan.name, instances)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("inverter1 (.A(clock), .Y(net1));", "inverter1 (.A(clock) .Y(net1));"),
    lambda text: text.replace("endmodule\n", ""),
    lambda text: text + "module again ();\n",
    lambda text: text.replace("flop2", "flop1"),
])
def test_garbled_netlist_fails(tmp_path, change):
    path, _ = trees.write(trees.fixed("gated"), tmp_path)
    text = path.read_text()
    changed = change(text)
    assert changed != text
    path.write_text(changed)

    with pytest.raises(trees.TreeError):
        trees.read(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(trees.TreeError, match="cannot read"):
        trees.read(tmp_path / "none.v")


def test_seed_that_places_no_gate_is_refused():
    with pytest.raises(trees.TreeError, match="clock gates"):
        trees.grow(trees.Plan("tight", 1, ("sg13g2_dfrbp_2",), gates=2, depth=1))


def test_unknown_sink_cell_is_refused():
    with pytest.raises(trees.TreeError, match="sg13g2_nand2_1"):
        trees.grow(trees.Plan("odd", 1, ("sg13g2_nand2_1",), gates=0, depth=2))


def test_inversions_and_gates_on_the_way():
    instances = [
        trees.Instance("inverter1", trees.INVERTER, (("A", "clock"), ("Y", "net1"))),
        trees.Instance("gate1", trees.GATE, (("CLK", "net1"), ("GATE", "enable"), ("SCE", "1'b0"), ("GCLK", "net2"))),
        trees.Instance("inverter2", trees.INVERTER, (("A", "net2"), ("Y", "net3"))),
        trees.Instance("flop1", "sg13g2_dfrbp_2", (("CLK", "net3"),)),
        trees.Instance("flop2", "sg13g2_dfrbp_2", (("CLK", "net1"),)),
    ]
    pins = {("sg13g2_dfrbp_2", "CLK"), (trees.GATE, "CLK")}

    found = {s.name: (s.inversions, s.gated) for s in trees.sinks(instances, pins)}
    assert found == {"flop1/CLK": (2, True), "flop2/CLK": (1, False), "gate1/CLK": (1, False)}
    kept = {s.name for s in trees.sinks(instances, pins, through_gates=False)}
    assert kept == {"flop2/CLK", "gate1/CLK"}


def test_wire_follows_the_fan_out_rule():
    instances = trees.grow(trees.fixed("mixed"))
    text = parasitics.spef("mixed", instances)

    for net, (driver, loads) in parasitics.clock_nets(instances).items():
        total = float(re.search(rf"^\*D_NET {net} (\S+)$", text, re.MULTILINE).group(1))
        assert total == pytest.approx(3.0 + 1.5 * len(loads))
        section = text.split(f"*D_NET {net} ")[1].split("*END")[0]
        resistances = [float(line.split()[-1]) for line in section.split("*RES")[1].strip().splitlines()]
        assert resistances == [10.0] + [5.0] * len(loads)


@pytest.mark.parametrize("corner", CORNERS)
def test_sdc_reads_back_its_corner(tmp_path, corner):
    path = constraints.write("tree", corner, tmp_path)

    assert constraints.read(path) == constraints.CORNERS[corner]


def test_latency_is_jitter_and_uncertainty():
    assert constraints.CORNERS["typ"].latency_ps == 50.0
    assert constraints.CORNERS["slow"].latency_ps == 70.0


@pytest.mark.parametrize("change, said", [
    (lambda t: t.replace("set half_cycle_jitter 0.0200\n", ""), "no jitter line"),
    (lambda t: t.replace("set half_cycle_jitter 0.0200", "set half_cycle_jitter 0.02O0"), "unparsed"),
    (lambda t: t.replace("set_clock_uncertainty 0.0300", "set_clock_uncertainty 0.0300 0.0100"), "unparsed"),
    (lambda t: t + "set half_cycle_jitter 0.0100\n", "second jitter"),
    (lambda t: t.replace("{0.0000 0.5000}", "{0.0000 0.4000}"), "not half"),
    (lambda t: t.replace("{0.0000 0.5000}", "{0.0000 0.5001}"), "not half"),
    (lambda t: t.replace("set_propagated_clock [all_clocks]\n", ""), "no propagated"),
])
def test_garbled_sdc_fails(tmp_path, change, said):
    path = constraints.write("tree", "typ", tmp_path)
    text = path.read_text()
    changed = change(text)
    assert changed != text
    path.write_text(changed)

    with pytest.raises(constraints.ConstraintsError, match=said):
        constraints.read(path)


def test_missing_sdc_and_corner_fail(tmp_path):
    with pytest.raises(constraints.ConstraintsError, match="cannot read"):
        constraints.read(tmp_path / "none.sdc")
    with pytest.raises(constraints.ConstraintsError, match="nokit"):
        constraints.sdc("tree", "nokit")


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_what_we_write_cleanly(tmp_path, corner):
    lines = [f"read_liberty {{{LIBERTY / f'sg13g2_dc_{corner}.lib'}}}"]
    for plan in trees.FIXED:
        netlist, instances = trees.write(plan, tmp_path)
        sdc = constraints.write(plan.name, corner, tmp_path)
        spef = parasitics.write(plan.name, instances, tmp_path)
        clock = " ".join(parasitics.clock_nets(instances))
        lines += [f"read_verilog {{{netlist}}}", f"link_design {plan.name}", f"read_sdc {{{sdc}}}",
                  f"read_spef {{{spef}}}", "report_parasitic_annotation -report_unannotated",
                  f"puts \"clock nets: [llength [get_nets {{{clock}}}]]\""]
    script = tmp_path / "read.tcl"
    script.write_text("\n".join(lines) + "\n")
    done = subprocess.run([sta.tool(), "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    log = done.stdout + done.stderr

    assert done.returncode == 0 and done.stderr == "", log
    assert [line for line in log.splitlines() if FLAGGED.search(line)] == []

    # only the data ports and the sinks' outputs are left without parasitics
    unannotated = re.findall(r"^ (\S+)$", done.stdout, re.MULTILINE)
    assert not [pin for pin in unannotated if not (pin in trees.INPUTS or re.fullmatch(r"\w+/Q(_N)?", pin))]
    for plan in trees.FIXED:
        assert f"clock nets: {len(parasitics.clock_nets(trees.grow(plan)))}" in done.stdout


def _table(lib, cell, pin, name):
    found = [p for p in lib.get_groups("cell", cell)[0].get_groups("pin") if str(p.args[0]).strip('"') == pin][0]
    group = found.get_groups("timing")[0].get_groups(name)[0]
    index_1 = [v * 1000 for v in group.get_array("index_1")[0]]
    index_2 = [v * 1000 for v in group.get_array("index_2")[0]]
    values = (group.get_array("values") * 1000).tolist()
    return lambda slew, load: tables.interpolate_2d(index_1, index_2, values, slew, load)


def _capacitance(lib, cell, pin, kind):
    found = [p for p in lib.get_groups("cell", cell)[0].get_groups("pin") if str(p.args[0]).strip('"') == pin][0]
    return float(found.get(kind)) * 1000


def test_two_stage_arrival_matches_our_tables(tmp_path):
    # clock, sg13g2_buf_4, sg13g2_inv_2, flop CLK; the high pulse opens on the source's falling edge
    plan = trees.Plan("two_stage", 0, ("sg13g2_dfrbp_2",), 0, 2)
    instances = [
        trees.Instance("buffer1", trees.BUFFER, (("A", "clock"), ("X", "net1"))),
        trees.Instance("inverter1", trees.INVERTER, (("A", "net1"), ("Y", "net2"))),
        trees.Instance("flop1", "sg13g2_dfrbp_2", (("CLK", "net2"), ("D", "data"), ("RESET_B", "reset_n"),
                                                   ("Q", ""), ("Q_N", ""))),
    ]
    netlist = tmp_path / "two_stage.v"
    netlist.write_text(trees.verilog(plan, instances))
    sdc = constraints.write("two_stage", "typ", tmp_path)
    spef = parasitics.write("two_stage", instances, tmp_path)
    liberty = LIBERTY / "sg13g2_dc_typ.lib"
    plain = sta.RUNS[2]
    text = sta.script(plain, "two_stage", liberty, netlist, sdc, spef, 50.0, [], 4, ["flop1/CLK", "inverter1/A"],
                      sta.arrivals_path(tmp_path, plain))
    found = {c.key: c for c in checks.read(sta.run(plain, tmp_path, text), "plain", "two_stage")}

    # With a SPEF, OpenSTA hands the inverter the slew of the driver model it fits to the buffer's
    # tables, 3 to 6 % off the table's slew at typ, so the inverter's table is read at the slew
    # OpenSTA gives its input. A swapped rise and fall would be 30 % off.
    inverter = checks.read_arrivals(sta.arrivals_path(tmp_path, plain), ["flop1/CLK", "inverter1/A"])["inverter1/A"]

    lib = parse_liberty(liberty.read_text())
    given = constraints.CORNERS["typ"]
    wire = parasitics.WIRE.capacitance_ff(1)
    first_load = _capacitance(lib, trees.INVERTER, "A", "fall_capacitance") + wire
    second_load = _capacitance(lib, "sg13g2_dfrbp_2", "CLK", "rise_capacitance") + wire
    first = _table(lib, trees.BUFFER, "X", "cell_fall")(given.slew_ps, first_load)
    slew = _table(lib, trees.BUFFER, "X", "fall_transition")(given.slew_ps, first_load)
    assert inverter.slew_fall_ps == pytest.approx(slew, rel=0.1)
    second = _table(lib, trees.INVERTER, "Y", "cell_rise")(inverter.slew_fall_ps, second_load)
    hand = given.period_ps / 2 + given.late * (first + second)

    # the rise and fall delays of this path differ by about 7 ps at typ
    assert found[("flop1/CLK", "high")].source_edge == "fall"
    assert found[("flop1/CLK", "high")].open_ps == pytest.approx(hand, abs=0.5)

    # the credit is the derates' spread over the faster edge's cell delays, the same for both levels
    other_load = _capacitance(lib, trees.INVERTER, "A", "rise_capacitance") + wire
    other_first = _table(lib, trees.BUFFER, "X", "cell_rise")(given.slew_ps, other_load)
    other_slew = _table(lib, trees.BUFFER, "X", "rise_transition")(given.slew_ps, other_load)
    assert inverter.slew_rise_ps == pytest.approx(other_slew, rel=0.1)
    other_load = _capacitance(lib, "sg13g2_dfrbp_2", "CLK", "fall_capacitance") + wire
    other_second = _table(lib, trees.INVERTER, "Y", "cell_fall")(inverter.slew_rise_ps, other_load)
    assert found[("flop1/CLK", "low")].open_ps == pytest.approx(given.late * (other_first + other_second), abs=0.5)
    credit = (given.late - given.early) * min(first + second, other_first + other_second)
    for level in ("high", "low"):
        assert found[("flop1/CLK", level)].reconvergence_ps == pytest.approx(credit, abs=0.2)


def test_clock_net_that_drives_nothing_fails():
    instances = [trees.Instance("buffer1", trees.BUFFER, (("A", "clock"), ("X", "net1")))]

    with pytest.raises(parasitics.ParasiticsError, match="net1 drives nothing"):
        parasitics.spef("lone", instances)


def test_net_reached_twice_fails():
    instances = [
        trees.Instance("buffer1", trees.BUFFER, (("A", "clock"), ("X", "net1"))),
        trees.Instance("buffer2", trees.BUFFER, (("A", "clock"), ("X", "net1"))),
    ]

    with pytest.raises(trees.TreeError, match="net1 is reached twice"):
        trees.sinks(instances, {("sg13g2_dfrbp_2", "CLK")})

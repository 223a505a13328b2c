import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from degrade_correlator import tables

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "sta_widths"
CORNERS = ("typ", "slow", "fast")

# equal rise and fall at the port, off every table's grid
SLEW_PS = 100.0

# OpenSTA prints four decimals of a ns, so a required width reads to 0.05 ps
MATCH_PS = 0.1

# the gated clock net of sinks.v and set_load on its port, inside every load index and off its points
GATED_OUTPUT = ("sg13g2_slgcp_1", "GCLK")
GATED_PINS = (("sg13g2_slgcp_1", "GCLK"), ("sg13g2_inv_2", "A"))
GATED_SET_LOAD_FF = 40.0

# OpenSTA takes the related output's load at the edge that closes the pulse
CLOSING_CAPACITANCE = {"high": "fall_capacitance", "low": "rise_capacitance"}

SINKS = {
    ("high_flop/CLK", "high"): ("sg13g2_dfrbp_2", "CLK"),
    ("high_flop/CLK", "low"): ("sg13g2_dfrbp_2", "CLK"),
    ("plain_flop/CLK", "high"): ("sg13g2_dfrbpq_1", "CLK"),
    ("plain_flop/CLK", "low"): ("sg13g2_dfrbpq_1", "CLK"),
    ("scan_flop/CLK", "high"): ("sg13g2_sdfbbp_1", "CLK"),
    ("scan_flop/CLK", "low"): ("sg13g2_sdfbbp_1", "CLK"),
    ("latch/GATE", "high"): ("sg13g2_dlhq_1", "GATE"),
    ("low_latch/GATE_N", "low"): ("sg13g2_dllrq_1", "GATE_N"),
    ("gate/CLK", "high"): ("sg13g2_slgcp_1", "CLK"),
    ("gate/CLK", "low"): ("sg13g2_slgcp_1", "CLK"),
}

PIN = re.compile(r"^Pin: (\S+)$")
REQUIRED = re.compile(r"^(-?\d+\.\d+)\s+required pulse width \((high|low)\)$")


def required_widths(report):
    """{(pin, level): required width in ps} of a verbose pulse-width report; a check without its
    required line, or one printed twice, fails."""
    found, pin = {}, None
    for line in report.splitlines():
        line = line.strip()
        match = PIN.match(line)
        if match:
            if pin is not None:
                raise ValueError(f"the check of {pin} has no required pulse width line")
            pin = match.group(1)
            continue
        match = REQUIRED.match(line)
        if match:
            if pin is None or (pin, match.group(2)) in found:
                raise ValueError(f"required pulse width line without its own check: {line}")
            found[(pin, match.group(2))] = float(match.group(1)) * 1000.0
            pin = None
    if pin is not None:
        raise ValueError(f"the check of {pin} has no required pulse width line")
    return found


def pulse_arc(corner, cell, pin, level):
    results = json.loads((ROOT / "results" / corner / f"{cell}.json").read_text())
    return next(a for a in results["pulse_width"] if (a["pin"], a["level"]) == (pin, level))


def table_ps(arc, slew_ps, load_ff=None):
    """Our width of one results arc at a slew, and on an arc with a load axis at a load on its output."""
    if "loads_ff" not in arc:
        return tables.interpolate(arc["slews_ps"], arc["widths_ps"], slew_ps)
    if load_ff is None:
        raise tables.TableError(f"{arc['pin']} {arc['level']} has a load axis and no load was given")
    return tables.interpolate_2d(arc["slews_ps"], arc["loads_ff"], arc["widths_ps"], slew_ps, load_ff)


def gated_load_ff(liberty, level):
    """The gated clock net's load as OpenSTA takes it for a width table: every pin on the net, the
    driver too, at the closing edge's capacitance or else its plain capacitance, plus set_load."""
    library = parse_liberty(Path(liberty).read_text())
    unit = library.get_attributes("capacitive_load_unit")
    if len(unit) != 1 or len(unit[0]) != 2 or float(unit[0][0]) != 1 or str(unit[0][1]).lower() != "pf":
        raise ValueError(f"{liberty}: capacitive_load_unit is not 1 pf, which set_load in widths.tcl assumes")
    total = GATED_SET_LOAD_FF
    for cell_name, pin_name in GATED_PINS:
        pins = [p for c in library.get_groups("cell", cell_name) for p in c.get_groups("pin")
                if str(p.args[0]).strip('"') == pin_name]
        if len(pins) != 1:
            raise ValueError(f"{liberty}: {len(pins)} pins {cell_name}/{pin_name}")
        value = pins[0].get(CLOSING_CAPACITANCE[level])
        if value is None:
            value = pins[0].get("capacitance")
        total += 0.0 if value is None else float(value) * 1000.0
    return total


def test_required_widths_are_read_line_by_line():
    report = "\n".join(["Pin: a/CLK", "  0.1000   required pulse width (high)", "Pin: a/CLK",
                        "  0.0500   required pulse width (low)"])
    assert required_widths(report) == {("a/CLK", "high"): pytest.approx(100.0), ("a/CLK", "low"): pytest.approx(50.0)}
    with pytest.raises(ValueError, match="a/CLK has no required"):
        required_widths("Pin: a/CLK\nPin: b/GATE\n  0.1 required pulse width (high)")
    with pytest.raises(ValueError, match="without its own check"):
        required_widths("  0.1000   required pulse width (high)")


def test_table_reads_a_loaded_arc_off_the_grid_in_its_last_intervals():
    flat = {"pin": "CLK", "level": "low", "slews_ps": [20.0, 100.0, 500.0], "widths_ps": [60.0, 90.0, 700.0]}
    loaded = {"pin": "CLK", "level": "high", "output": "GCLK", "slews_ps": [20.0, 100.0, 500.0],
              "loads_ff": [1.0, 20.0, 300.0],
              "widths_ps": [[60.0, 150.0, 1900.0], [90.0, 180.0, 2000.0], [700.0, 760.0, 2400.0]]}
    assert table_ps(flat, 400.0) == pytest.approx(547.5)
    assert table_ps(flat, 400.0, 230.0) == pytest.approx(547.5)
    assert table_ps(loaded, 400.0, 230.0) == pytest.approx(1878.75)
    with pytest.raises(tables.TableError, match="no load"):
        table_ps(loaded, 400.0)


def test_gated_load_takes_each_pin_at_the_closing_edge(tmp_path):
    liberty = tmp_path / "loads.lib"
    liberty.write_text("""library (loads) {
  capacitive_load_unit (1, pf);
  cell (sg13g2_slgcp_1) { pin (GCLK) { direction : output; capacitance : 0.002; } }
  cell (sg13g2_inv_2) { pin (A) { direction : input; capacitance : 0.008; rise_capacitance : 0.004;
    fall_capacitance : 0.012; } }
}
""")
    assert gated_load_ff(liberty, "high") == pytest.approx(GATED_SET_LOAD_FF + 14.0)
    assert gated_load_ff(liberty, "low") == pytest.approx(GATED_SET_LOAD_FF + 6.0)
    liberty.write_text(liberty.read_text().replace("(1, pf)", "(1, ff)"))
    with pytest.raises(ValueError, match="not 1 pf"):
        gated_load_ff(liberty, "high")
    liberty.write_text(liberty.read_text().replace("(1, ff)", "(1, pf)").replace("pin (A)", "pin (B)"))
    with pytest.raises(ValueError, match="0 pins sg13g2_inv_2/A"):
        gated_load_ff(liberty, "high")


@pytest.mark.skipif(shutil.which("sta") is None, reason="OpenSTA is not on PATH")
@pytest.mark.parametrize("corner", CORNERS)
def test_every_sink_kind_requires_our_table_width(tmp_path, corner):
    """OpenSTA gives a min_pulse_width table its value only on a pin that another check relates to;
    on any other it reports 0 with no warning, which this catches on every written library. A table
    with a load axis is read at the gated clock net's load, which OpenSTA extrapolates beyond the
    index, so that load must lie inside it."""
    liberty = ROOT / "liberty" / f"sg13g2_dc_{corner}.lib"
    loads_ff = {level: gated_load_ff(liberty, level) for level in CLOSING_CAPACITANCE}
    environment = dict(os.environ, LIBERTY=str(liberty), NETLIST=str(CASE / "sinks.v"), SLEW_NS=f"{SLEW_PS / 1000:g}",
                       GATED_LOAD_PF=f"{GATED_SET_LOAD_FF / 1000:g}")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(CASE / "widths.tcl")], cwd=tmp_path,
                         env=environment, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    assert "Warning" not in run.stdout and "Error" not in run.stdout, run.stdout
    found = required_widths(run.stdout)
    assert sorted(found) == sorted(SINKS)
    misses = []
    for (pin, level), (cell, cell_pin) in SINKS.items():
        arc = pulse_arc(corner, cell, cell_pin, level)
        load_ff = None
        if "loads_ff" in arc:
            assert (cell, arc.get("output")) == GATED_OUTPUT, f"{pin} {level}: no known load on {arc.get('output')}"
            load_ff, index = loads_ff[level], arc["loads_ff"]
            assert index[0] < load_ff < index[-1] and load_ff not in index, \
                f"{pin} {level}: load {load_ff:g} fF is not strictly inside and off {index}"
        wanted = table_ps(arc, SLEW_PS, load_ff)
        if abs(found[(pin, level)] - wanted) > MATCH_PS:
            misses.append(f"{pin} {level}: OpenSTA requires {found[(pin, level)]:.2f} ps, our table {wanted:.2f} ps")
    assert not misses, "; ".join(misses)

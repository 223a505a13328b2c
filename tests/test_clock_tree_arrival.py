"""Arrival at every clock pin of two-stage clock trees, OpenSTA on the written library and on the
kit's shipped library of the same corner against ngspice.

In clock_tree.v sg13g2_inv_2 drives CLK of two sg13g2_dfrbpq_1 and two sg13g2_sdfbbp_1, GATE_N of two
sg13g2_dllrq_1, A of sg13g2_buf_4 and 8 fF of wire, and the buffer drives CLK of two sg13g2_dfrbp_2
and 5 fF. In latch_tree.v sg13g2_buf_4 drives GATE of eight
sg13g2_dlhq_1, and its sg13g2_inv_2 drives CLK of two sg13g2_sdfbbp_1. The second stage's delay
depends on the edge that the loaded first net hands it, which OpenSTA knows only by its slew.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from degrade_correlator import deck, ngspice, pending
from degrade_correlator.kit import Kit
from degrade_correlator.paths import constraints

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "clock_tree"
MISSES = "misses:clock-tree-arrival"

# trees whose arrivals on our library stand on signoff/pending
LISTED = {"clock_tree": MISSES}

# the pins of each tree's two nets, and whether each net rises on the port's falling edge
TREES = {
    "clock_tree": {
        "net": (("flop1/CLK", "flop2/CLK", "scan1/CLK", "scan2/CLK", "latch1/GATE_N", "latch2/GATE_N", "buffer/A"),
                True),
        "leaf": (("flop3/CLK", "flop4/CLK"), True),
    },
    "latch_tree": {
        "net": (tuple(f"latch{number}/GATE" for number in range(1, 9)) + ("inverter/A",), False),
        "leaf": (("scan1/CLK", "scan2/CLK"), True),
    },
}
WIRES_FF = {"clock_tree": (8.0, 5.0), "latch_tree": (10.0, 5.0)}
PERIOD_PS = 2000.0
RISE_PS = 500.0
FALL_PS = 1500.0
STOP_PS = 2500.0
STEP_PS = 0.5
BOUND = 0.10
ARRIVAL = re.compile(r"^arrival (\S+) (\S+) (\S+)$")


@pytest.fixture(scope="module")
def kit():
    ngspice.version()
    return Kit()


@pytest.fixture(scope="module")
def spice(kit, tmp_path_factory):
    found = {}

    def arrivals(corner_name, tree):
        if (corner_name, tree) not in found:
            folder = tmp_path_factory.mktemp(f"{tree}_{corner_name}")
            found[corner_name, tree] = spice_arrivals_ps(kit, kit.corner(corner_name), tree, folder)
        return found[corner_name, tree]
    return arrivals


def spice_arrivals_ps(kit, corner, tree, folder):
    """Port 50 % to each net's 50 %, for the net falling and rising."""
    ramp_ps = constraints.figures(corner.name).slew_ps / corner.slew_fraction
    wire, leaf_wire = WIRES_FF[tree]
    text = deck.fill(
        (CASE / f"{tree}.sp").read_text(),
        corner=corner.name,
        header=deck.header(kit, corner, kit.netlist),
        wire=f"{wire * 1e-15:g}",
        leaf_wire=f"{leaf_wire * 1e-15:g}",
        rise_start=deck.seconds(RISE_PS),
        rise_end=deck.seconds(RISE_PS + ramp_ps),
        fall_start=deck.seconds(FALL_PS),
        fall_end=deck.seconds(FALL_PS + ramp_ps),
        half=f"{corner.vdd * corner.delay_fraction:g}",
        step=deck.seconds(STEP_PS),
        stop=deck.seconds(STOP_PS),
        max_step=deck.seconds(STEP_PS),
    )
    names = [f"{net}_{edge}" for net in ("net", "leaf") for edge in ("falling", "rising")]
    figures = ngspice.values(ngspice.run(text, folder, kit, tree), names)
    return {net: {"fall": figures[f"{net}_falling"] / 1e-12, "rise": figures[f"{net}_rising"] / 1e-12}
            for net in ("net", "leaf")}


def sta_arrivals_ps(liberty, corner, tree, folder):
    """Each pin's rise and fall arrival from the port's edge, in ps."""
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta is not on PATH")
    wire, leaf_wire = WIRES_FF[tree]
    pins = {pin: inverted for net_pins, inverted in TREES[tree].values() for pin in net_pins}
    script = Path(folder) / f"{tree}.tcl"
    script.write_text(deck.fill(
        (CASE / "tree.tcl").read_text(),
        liberty=liberty,
        netlist=CASE / f"{tree}.v",
        module=tree,
        period=f"{PERIOD_PS / 1000:g}",
        slew=f"{constraints.figures(corner).slew_ps / 1000:g}",
        wire=f"{wire / 1000:g}",
        leaf_wire=f"{leaf_wire / 1000:g}",
        pins=" ".join(pins),
    ))
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    found = {}
    for line in run.stdout.splitlines():
        match = ARRIVAL.match(line)
        if match:
            rise, fall = (float(match.group(number)) * 1000 for number in (2, 3))
            # the port falls half a period in
            if pins[match.group(1)]:
                rise -= PERIOD_PS / 2
            else:
                fall -= PERIOD_PS / 2
            found[match.group(1)] = {"rise": rise, "fall": fall}
    assert set(found) == set(pins), run.stdout
    return found


def errors(timed, spice, tree, corner_name, library):
    """Each pin's error against ngspice, printed as a row, and the pins past the bound."""
    misses = []
    for pin, arrivals in timed.items():
        [net] = [name for name, (pins, _) in TREES[tree].items() if pin in pins]
        for edge, arrival in arrivals.items():
            error = arrival / spice[net][edge] - 1
            print(f"{library} {tree} {corner_name} {pin} {edge}: OpenSTA {arrival:.2f} ps, "
                  f"ngspice {spice[net][edge]:.2f} ps, {100 * error:+.1f} %")
            if abs(error) > BOUND:
                misses.append((net, f"{pin} {edge} {arrival:.2f} against {spice[net][edge]:.2f} ps "
                                    f"({100 * error:+.1f} %)"))
    return misses


@pytest.mark.parametrize("tree", list(TREES))
@pytest.mark.parametrize("corner_name", ["typ", "slow", "fast"])
def test_arrivals_on_both_stages_agree_within_ten_percent(spice, tmp_path, request, corner_name, tree):
    # a listed miss fails without failing CI, and a pass while listed fails
    if tree in LISTED and pending.named(pending.read(), LISTED[tree]):
        request.node.add_marker(pytest.mark.xfail(strict=True, reason=LISTED[tree]))

    timed = sta_arrivals_ps(ROOT / "liberty" / f"sg13g2_dc_{corner_name}.lib", corner_name, tree, tmp_path)
    misses = errors(timed, spice(corner_name, tree), tree, corner_name, "ours")
    assert not misses, f"{tree} at {corner_name}: " + ", ".join(text for _, text in misses)


# The kit's libraries time the first net of both trees late by 12 to 17 %, from the port's straight
# ramp, and hold the second stage. That second stage is where our tables miss on clock_tree.
@pytest.mark.parametrize("tree", list(TREES))
@pytest.mark.parametrize("corner_name", ["typ", "slow", "fast"])
def test_kit_library_holds_the_second_stage(kit, spice, tmp_path, corner_name, tree):
    timed = sta_arrivals_ps(kit.corner(corner_name).liberty, corner_name, tree, tmp_path)
    misses = errors(timed, spice(corner_name, tree), tree, corner_name, "kit")
    leaf = [text for net, text in misses if net == "leaf"]
    assert not leaf, f"kit library, {tree} at {corner_name}: " + ", ".join(leaf)

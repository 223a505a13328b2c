"""Arrival at every clock pin of a two-stage clock tree, OpenSTA on the written library against ngspice.

The first stage is the net of tests/test_clock_net_arrival.py. Its sg13g2_buf_4 drives CLK of two
sg13g2_dfrbp_2 and 5 fF of wire, so the second stage's delay depends on the edge that the loaded
first net hands it, which OpenSTA knows only by its transition.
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
NET_PINS = ("flop1/CLK", "flop2/CLK", "scan1/CLK", "scan2/CLK", "latch1/GATE_N", "latch2/GATE_N", "buffer/A")
LEAF_PINS = ("flop3/CLK", "flop4/CLK")
WIRE_FF = 8.0
LEAF_WIRE_FF = 5.0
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


def spice_arrivals_ps(kit, corner, folder):
    """Port 50 % to each net's 50 %, for the net falling and rising."""
    ramp_ps = constraints.figures(corner.name).slew_ps / corner.slew_fraction
    text = deck.fill(
        (CASE / "clock_tree.sp").read_text(),
        corner=corner.name,
        header=deck.header(kit, corner, kit.netlist),
        wire=f"{WIRE_FF * 1e-15:g}",
        leaf_wire=f"{LEAF_WIRE_FF * 1e-15:g}",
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
    figures = ngspice.values(ngspice.run(text, folder, kit, "clock_tree"), names)
    return {net: {"fall": figures[f"{net}_falling"] / 1e-12, "rise": figures[f"{net}_rising"] / 1e-12}
            for net in ("net", "leaf")}


def sta_arrivals_ps(corner, folder):
    """Each pin's rise and fall arrival from the port's edge, in ps."""
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta is not on PATH")
    script = Path(folder) / "clock_tree.tcl"
    script.write_text(deck.fill(
        (CASE / "clock_tree.tcl").read_text(),
        liberty=ROOT / "liberty" / f"sg13g2_dc_{corner}.lib",
        netlist=CASE / "clock_tree.v",
        period=f"{PERIOD_PS / 1000:g}",
        slew=f"{constraints.figures(corner).slew_ps / 1000:g}",
        wire=f"{WIRE_FF / 1000:g}",
        leaf_wire=f"{LEAF_WIRE_FF / 1000:g}",
        pins=" ".join(NET_PINS + LEAF_PINS),
    ))
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    found = {}
    for line in run.stdout.splitlines():
        match = ARRIVAL.match(line)
        if match:
            # both nets rise on the port's falling edge, half a period in
            found[match.group(1)] = {"rise": float(match.group(2)) * 1000 - PERIOD_PS / 2,
                                     "fall": float(match.group(3)) * 1000}
    assert set(found) == set(NET_PINS + LEAF_PINS), run.stdout
    return found


@pytest.mark.parametrize("corner_name", ["typ", "slow", "fast"])
def test_arrivals_on_both_stages_agree_within_ten_percent(kit, tmp_path, request, corner_name):
    # a listed miss fails without failing CI, and a pass while listed fails
    if pending.named(pending.read(), MISSES):
        request.node.add_marker(pytest.mark.xfail(strict=True, reason=MISSES))

    corner = kit.corner(corner_name)
    spice = spice_arrivals_ps(kit, corner, tmp_path / "spice")
    timed = sta_arrivals_ps(corner_name, tmp_path)

    misses = []
    for pin, arrivals in timed.items():
        net = "leaf" if pin in LEAF_PINS else "net"
        for edge, arrival in arrivals.items():
            error = arrival / spice[net][edge] - 1
            print(f"{corner_name} {pin} {edge}: OpenSTA {arrival:.2f} ps, ngspice {spice[net][edge]:.2f} ps, "
                  f"{100 * error:+.1f} %")
            if abs(error) > BOUND:
                misses.append(f"{pin} {edge} {arrival:.2f} against {spice[net][edge]:.2f} ps ({100 * error:+.1f} %)")
    assert not misses, f"{corner_name}: " + ", ".join(misses)

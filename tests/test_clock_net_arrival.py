"""Arrival at the clock pins of one loaded clock net, OpenSTA on the written library against ngspice.

One sg13g2_inv_2 from the port drives CLK of two sg13g2_dfrbpq_1 and two sg13g2_sdfbbp_1, GATE_N of
two sg13g2_dllrq_1, A of one sg13g2_buf_4 and 8 fF of wire, so the delay OpenSTA gives depends on
the written pin capacitances as much as on the inverter's table.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from degrade_correlator import deck, ngspice
from degrade_correlator.kit import Kit
from degrade_correlator.paths import constraints

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "clock_net"
PINS = ("flop1/CLK", "flop2/CLK", "scan1/CLK", "scan2/CLK", "latch1/GATE_N", "latch2/GATE_N", "buffer/A")
WIRE_FF = 8.0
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
    """Port 50 % to net 50 %, for the net falling and rising."""
    ramp_ps = constraints.figures(corner.name).slew_ps / corner.slew_fraction
    text = deck.fill(
        (CASE / "clock_net.sp").read_text(),
        corner=corner.name,
        header=deck.header(kit, corner, kit.netlist),
        wire=f"{WIRE_FF * 1e-15:g}",
        rise_start=deck.seconds(RISE_PS),
        rise_end=deck.seconds(RISE_PS + ramp_ps),
        fall_start=deck.seconds(FALL_PS),
        fall_end=deck.seconds(FALL_PS + ramp_ps),
        half=f"{corner.vdd * corner.delay_fraction:g}",
        step=deck.seconds(STEP_PS),
        stop=deck.seconds(STOP_PS),
        max_step=deck.seconds(STEP_PS),
    )
    figures = ngspice.values(ngspice.run(text, folder, kit, "clock_net"), ["falling", "rising"])
    return {"fall": figures["falling"] / 1e-12, "rise": figures["rising"] / 1e-12}


def sta_arrivals_ps(corner, folder):
    """Each pin's rise and fall arrival from the port's edge, in ps."""
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta is not on PATH")
    script = Path(folder) / "clock_net.tcl"
    script.write_text(deck.fill(
        (CASE / "clock_net.tcl").read_text(),
        liberty=ROOT / "liberty" / f"sg13g2_dc_{corner}.lib",
        netlist=CASE / "clock_net.v",
        period=f"{PERIOD_PS / 1000:g}",
        slew=f"{constraints.figures(corner).slew_ps / 1000:g}",
        wire=f"{WIRE_FF / 1000:g}",
        pins=" ".join(PINS),
    ))
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    found = {}
    for line in run.stdout.splitlines():
        match = ARRIVAL.match(line)
        if match:
            # the pin rises on the port's falling edge, half a period in
            found[match.group(1)] = {"rise": float(match.group(2)) * 1000 - PERIOD_PS / 2,
                                     "fall": float(match.group(3)) * 1000}
    assert set(found) == set(PINS), run.stdout
    return found


@pytest.mark.parametrize("corner_name", ["typ", "slow", "fast"])
def test_arrivals_agree_within_ten_percent(kit, tmp_path, corner_name):
    corner = kit.corner(corner_name)
    spice = spice_arrivals_ps(kit, corner, tmp_path / "spice")
    timed = sta_arrivals_ps(corner_name, tmp_path)

    misses = []
    for pin, arrivals in timed.items():
        for edge, arrival in arrivals.items():
            error = arrival / spice[edge] - 1
            print(f"{corner_name} {pin} {edge}: OpenSTA {arrival:.1f} ps, ngspice {spice[edge]:.1f} ps, "
                  f"{100 * error:+.1f} %")
            if abs(error) > BOUND:
                misses.append(f"{pin} {edge} {arrival:.1f} against {spice[edge]:.1f} ps ({100 * error:+.1f} %)")
    assert not misses, f"{corner_name}: " + ", ".join(misses)

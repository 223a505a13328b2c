import os
import re
import shutil
import subprocess
from importlib import resources
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "liberty"
NETLIST = ROOT / "tests" / "cases" / "clock_path" / "clock_path.v"
CORNERS = ("typ", "slow", "fast")
CLOCK_PATH = ["clock", "clock_buffer/X", "clock_gate/GCLK", "clock_inverter/Y", "flop/CLK"]

FLAGGED = re.compile(r"\b(warning|error)\b", re.IGNORECASE)
PATH_TYPE = re.compile(r"^Path Type: (min|max)$")
STEP = re.compile(r"^\s*-?\d+\.\d+\s+-?\d+\.\d+ [v^] (\S+) \(")
LATENCY = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+) latency$")
CHECK = re.compile(r"^Check: (\S+)$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")


class ReportError(Exception):
    pass


def sections(log):
    """The path checks, the clock latency and the pulse-width parts of the log, in the order the script prints them."""
    lines = log.splitlines()
    try:
        latency = lines.index("Clock clock")
        width = next(i for i, line in enumerate(lines) if line.startswith("Pin: ") and i > latency)
    except (ValueError, StopIteration):
        raise ReportError("the clock latency or pulse-width report is missing")
    return lines[:latency], lines[latency:width], lines[width:]


def blocks(lines, marker):
    starts = [i for i, line in enumerate(lines) if line.startswith(marker)]
    return [lines[a:b] for a, b in zip(starts, starts[1:] + [len(lines)])]


def capture_paths(lines):
    """Pins of the capture clock path of each reported check, by path type."""
    paths = {}
    for block in blocks(lines, "Startpoint: "):
        types = [m.group(1) for m in map(PATH_TYPE.match, block) if m]
        arrival = [i for i, line in enumerate(block) if line.strip().endswith("data arrival time")]
        required = [i for i, line in enumerate(block) if line.strip().endswith("data required time")]
        if len(types) != 1 or not arrival or not required or required[0] < arrival[0]:
            raise ReportError(f"unparsed path report: {block[:2]}")
        pins = [m.group(1) for m in map(STEP.match, block[arrival[0]:required[0]]) if m]
        paths.setdefault(types[0], []).append(pins)
    if set(paths) != {"min", "max"}:
        raise ReportError(f"path types reported: {sorted(paths)}")
    return paths


def latencies(lines):
    found = [(float(m.group(1)), float(m.group(2))) for m in map(LATENCY.match, lines) if m]
    if len(found) != 2:
        raise ReportError(f"{len(found)} clock latency totals, expected rise and fall")
    return found


def pulse_widths(lines):
    """(pin, check, slack) of each pulse-width report."""
    found = []
    for block in blocks(lines, "Pin: "):
        checks = [m.group(1) for m in map(CHECK.match, block) if m]
        slacks = [float(m.group(1)) for m in map(SLACK.match, block) if m]
        if len(checks) != 1 or len(slacks) != 1:
            raise ReportError(f"unparsed pulse-width report: {block[:2]}")
        found.append((block[0].removeprefix("Pin: "), checks[0], slacks[0]))
    return found


def run_sta(library):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta is not on PATH")
    environment = dict(os.environ, CLOCK_PATH_LIBERTY=str(library), CLOCK_PATH_NETLIST=str(NETLIST))
    with resources.as_file(resources.files("degrade_correlator") / "tcl" / "clock_path.tcl") as script:
        return subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                              env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("corner", CORNERS)
def test_clock_path_times_cleanly(corner):
    library = LIBERTY / f"sg13g2_dc_{corner}.lib"
    if not library.is_file():
        pytest.fail(f"{library} is missing")
    run = run_sta(library)
    log = run.stdout + run.stderr

    assert run.returncode == 0, log
    flagged = [line for line in log.splitlines() if FLAGGED.search(line)]
    assert flagged == [], "\n".join(flagged)

    checks, latency, width = sections(run.stdout)
    for path_type, paths in capture_paths(checks).items():
        for pins in paths:
            assert pins == CLOCK_PATH, (path_type, pins)
    for low, high in latencies(latency):
        assert 0 < low <= high, latency

    flop = [(check, slack) for pin, check, slack in pulse_widths(width) if pin == "flop/CLK"]
    assert flop, "\n".join(width)
    assert all(check == "sequential_clock_pulse_width" for check, _ in flop), flop


def test_missing_library_stops_the_script(tmp_path):
    run = run_sta(tmp_path / "none.lib")

    assert run.returncode != 0
    assert "CLOCK_PATH_LIBERTY: cannot read" in run.stdout + run.stderr
    assert "Startpoint" not in run.stdout


def test_garbled_library_stops_the_script(tmp_path):
    library = tmp_path / "garbled.lib"
    library.write_text("library (garbled) {\n  cell (sg13g2_inv_2) {\n")
    run = run_sta(library)

    assert run.returncode != 0
    assert "syntax error" in run.stdout + run.stderr


PATH_REPORT = """Startpoint: reset_n (input port clocked by clock)
Endpoint: flop (recovery check against rising-edge clock clock')
Path Type: {path_type}

    Delay      Time   Description
-------------------------------------------------------------
   0.5000    0.5000 ^ reset_n (in)
             0.5000   data arrival time

   2.0000    2.0000   clock clock' (rise edge)
   0.0000    2.0000 v clock (in)
   0.0800    2.0800 v clock_buffer/X (sg13g2_buf_4)
   0.0000    2.1741 ^ flop/CLK (sg13g2_dfrbp_2)
             2.0470   data required time
"""


def test_path_report_reads_capture_pins():
    lines = (PATH_REPORT.format(path_type="max") + PATH_REPORT.format(path_type="min")).splitlines()

    assert capture_paths(lines) == {"max": [["clock", "clock_buffer/X", "flop/CLK"]],
                                    "min": [["clock", "clock_buffer/X", "flop/CLK"]]}


@pytest.mark.parametrize("report", [
    "No paths found.",
    PATH_REPORT.format(path_type="max"),
    PATH_REPORT.format(path_type="max").replace("data arrival time", "arrival"),
])
def test_garbled_path_report_fails(report):
    with pytest.raises(ReportError):
        capture_paths(report.splitlines())


@pytest.mark.parametrize("slack", ["   1.8401   slack (MET)", "   -0.2000   slack (VIOLATED)"])
def test_pulse_width_reads_slack(slack):
    lines = ["Pin: flop/CLK", "Check: sequential_clock_pulse_width", "", slack]

    assert pulse_widths(lines) == [("flop/CLK", "sequential_clock_pulse_width", float(slack.split()[0]))]


@pytest.mark.parametrize("slack", ["            slack (MET)", "   inf   slack (MET)", ""])
def test_garbled_pulse_width_fails(slack):
    with pytest.raises(ReportError):
        pulse_widths(["Pin: flop/CLK", "Check: sequential_clock_pulse_width", slack])


def test_log_without_pulse_widths_fails():
    with pytest.raises(ReportError):
        sections(PATH_REPORT.format(path_type="max") + "Clock clock\n")

import json
import os
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from degrade_correlator.kit import Kit
from degrade_correlator.liberty_writer import write_library

CASES = Path(__file__).parent / "cases"
RESULTS = CASES / "liberty_writer"
CORNERS = ("typ", "slow", "fast")
STORAGE_WORDS = ("DFF", "DLATCH", "SR")


@pytest.fixture(scope="module")
def kit():
    return Kit()


def mapped(folder, kit, corner, design, top):
    """Cell counts of a design after synthesis and dfflibmap onto the library written from the test results."""
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("yosys is not on PATH")
    library = write_library(corner, sorted((RESULTS / corner).glob("*.json")), folder, kit)
    netlist = folder / f"{top}.json"
    script = "; ".join([
        f"read_verilog {design}",
        f"synth -top {top}",
        f"dfflibmap -liberty {library}",
        "opt_clean",
        "stat",
        f"write_json {netlist}",
    ])

    # synth calls abc, which hangs under a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    run = subprocess.run([yosys, "-p", script], capture_output=True, text=True, env=environment)
    assert run.returncode == 0, run.stdout + run.stderr

    cells = json.loads(netlist.read_text())["modules"][top]["cells"]
    types = Counter(cell["type"] for cell in cells.values())
    unmapped = [t for t in types if t.startswith("$") and any(word in t.upper() for word in STORAGE_WORDS)]
    assert unmapped == [], types
    return types


@pytest.mark.parametrize("corner", CORNERS)
def test_shift_latch_maps_to_written_cells(tmp_path, kit, corner):
    types = mapped(tmp_path, kit, corner, CASES / "yosys_map" / "shift_latch.v", "shift_latch")

    # dfflibmap takes the smallest matching flop, which is the one without Q_N
    assert types["sg13g2_dfrbpq_1"] == 4, types
    assert types["sg13g2_dlhq_1"] == 1, types
    assert types["sg13g2_dfrbp_2"] == 0, types


@pytest.mark.parametrize("corner", CORNERS)
def test_reset_latch_maps_to_written_cells(tmp_path, kit, corner):
    types = mapped(tmp_path, kit, corner, RESULTS / "reset_latch.v", "reset_latch")

    assert types == Counter({"sg13g2_dllrq_1": 1}), types

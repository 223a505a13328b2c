"""Records the six OpenSTA reports of tree mixed at typ on the committed library, for the tests
of the report reader. Run from the top folder: PYTHONPATH=. python tests/cases/paths/record.py"""

import shutil
import subprocess
import tempfile
from pathlib import Path

from degrade_correlator import library_check
from degrade_correlator.paths import correlate, sta, trees

HERE = Path(__file__).resolve().parent
TREE = "mixed"
CORNER = "typ"


def main():
    target = HERE / TREE
    with tempfile.TemporaryDirectory() as build:
        liberty = correlate.liberty_path("liberty", CORNER)
        correlate.time_tree(trees.fixed(TREE), CORNER, liberty, library_check.pulse_levels(liberty), build)
        made = Path(build) / "runs" / "paths" / CORNER / TREE
        if target.exists():
            shutil.rmtree(target)
        target.mkdir()
        shutil.copy(made / f"{TREE}.v", target)
        shutil.copy(made / f"{TREE}.{CORNER}.sdc", target)
        for run in sta.RUNS:
            shutil.copy(made / f"{run.name}.txt", target)
            shutil.copy(sta.arrivals_path(made, run), target)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    (target / "NOTE").write_text(
        f"The .txt files here are the reports of OpenSTA's six runs of tree {TREE} at {CORNER}, and the\n"
        f".arrivals files the pin arrivals and slews of each run, with the\n"
        f"netlist and SDC they timed, recorded by tests/cases/paths/record.py on liberty/sg13g2_dc_{CORNER}.lib\n"
        f"at commit {commit} ({sta.version()}).\n")


if __name__ == "__main__":
    main()

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from degrade_correlator import cells

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "command_line"
CELL = "sg13g2_dlhq_1"
PROGRAM = "python -m degrade_correlator"
PENDING = ROOT / "signoff" / "pending"


def path_without_ngspice():
    folders = os.environ.get("PATH", "").split(os.pathsep)
    return os.pathsep.join(f for f in folders if f and not (Path(f) / "ngspice").exists())


def run(tmp_path, *arguments, ngspice="fake", **environment):
    """Runs the tool in tmp_path; the fake ngspice comes first on PATH so that nothing simulates."""
    path = path_without_ngspice()
    if ngspice == "fake":
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        shutil.copy(CASES / "ngspice", folder / "ngspice")
        (folder / "ngspice").chmod(0o755)
        path = os.pathsep.join([str(folder), os.environ.get("PATH", "")])
    env = dict(os.environ, PDK_ROOT="/opt/pdk", PYTHONPATH=str(ROOT), PATH=path)
    env.update(environment)
    return subprocess.run([sys.executable, "-m", "degrade_correlator", *map(str, arguments)],
                          cwd=tmp_path, env=env, capture_output=True, text=True)


def refusal(result, command):
    """The one line of a refusal."""
    lines = result.stderr.splitlines()
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith(f"{PROGRAM} {command}: "), lines[0]
    return lines[0]


def output(tmp_path):
    """Every file under tmp_path/out with its text, and anything beside it named after it."""
    found = {p.name: None for p in tmp_path.iterdir() if p.name.startswith(".out")}
    out = tmp_path / "out"
    if out.exists():
        found.update({str(p.relative_to(out)): p.read_text() for p in sorted(out.rglob("*")) if p.is_file()})
    return found


@pytest.fixture
def results(tmp_path):
    shutil.copytree(ROOT / "results", tmp_path / "results")
    return tmp_path / "results"


@pytest.fixture
def sample(tmp_path):
    """A sample folder holding one cell at typ only."""
    folder = tmp_path / "sample"
    (folder / "typ").mkdir(parents=True)
    for name in (f"{CELL}.json", f"{CELL}.delay.json"):
        shutil.copy(ROOT / "results" / "typ" / name, folder / "typ" / name)
    return folder


def test_missing_results_folder_is_refused(tmp_path, results):
    result = run(tmp_path, "write-lib", "--results", tmp_path / "missing", results, "--out", tmp_path / "out",
                 "--pending", PENDING)
    assert f"results folder {tmp_path / 'missing'} is missing" in refusal(result, "write-lib")
    assert output(tmp_path) == {}


@pytest.mark.parametrize("entry, corners, missing", [
    ("sample:sg13g2_dlhq_1", ["typ", "fast"], "fast/sg13g2_dlhq_1.json"),
    ("sample:sg13g2_dfrbp_2", ["typ"], "typ/sg13g2_dfrbp_2.json"),
    ("sample:sg13g2_dlhq_1,sg13g2_dfrbp_2", ["typ"], "typ/sg13g2_dfrbp_2.json"),
    ("sample", ["typ", "fast"], "fast/sg13g2_dlhq_1.json"),
    ("sample", ["fast"], "no results at fast"),
])
def test_folder_lacking_a_cell_or_corner_is_refused(tmp_path, results, sample, entry, corners, missing):
    result = run(tmp_path, "write-lib", "--results", entry, results, "--out", tmp_path / "out", "--corners", *corners,
                 "--pending", PENDING)
    assert missing in refusal(result, "write-lib")
    assert output(tmp_path) == {}


def test_first_folder_holding_a_cell_gives_it(tmp_path, results, sample):
    path = sample / "typ" / f"{CELL}.json"
    entry = json.loads(path.read_text())
    pin = sorted(entry["capacitance_ff"])[0]
    entry["capacitance_ff"][pin]["rise"] = 9.87654
    path.write_text(json.dumps(entry))
    result = run(tmp_path, "write-lib", "--results", f"sample:{CELL}", results, "--out", tmp_path / "out",
                 "--pending", PENDING)
    assert result.returncode == 0, result.stderr
    assert "rise_capacitance : 0.009877;" in (tmp_path / "out" / "sg13g2_dc_typ.lib").read_text()
    assert sorted(output(tmp_path)) == ["sg13g2_dc_typ.lib"]


def test_garbled_fast_results_write_no_library(tmp_path, results):
    garbled = results / "fast" / f"{CELL}.json"
    garbled.write_text("{\"cell\": ")
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "sg13g2_dc_typ.lib").write_text("old\n")
    result = run(tmp_path, "write-lib", "--results", "results", "--out", "out", "--corners", "typ", "slow", "fast",
                 "--pending", PENDING)
    assert "results/fast/sg13g2_dlhq_1.json" in refusal(result, "write-lib")
    assert output(tmp_path) == {"sg13g2_dc_typ.lib": "old\n"}


@pytest.mark.parametrize("arguments", [
    ("characterise", "--jobs", "-1"),
    ("characterise", "--jobs", "0"),
    ("characterise", "--jobs", "x"),
    ("prove", "--points", "-1"),
])
def test_bad_count_is_refused(tmp_path, arguments):
    result = run(tmp_path, *arguments, "--results", tmp_path / "out", "--cells", CELL)
    assert result.returncode == 2
    assert "is not a" in refusal(result, arguments[0])
    assert output(tmp_path) == {}


def test_relative_pdk_root_is_refused(tmp_path, results):
    result = run(tmp_path, "write-lib", "--results", results, "--out", tmp_path / "out", "--pending", PENDING,
                 PDK_ROOT="pdk")
    assert "PDK_ROOT is not an absolute path: pdk" in refusal(result, "write-lib")
    assert output(tmp_path) == {}


def test_characterise_without_ngspice_is_refused(tmp_path):
    result = run(tmp_path, "characterise", "--cells", CELL, "--results", tmp_path / "out", "--build", tmp_path / "build",
                 "--jobs", "1", ngspice=None)
    assert "ngspice is not on PATH" in refusal(result, "characterise")
    assert output(tmp_path) == {}


def test_failed_ngspice_run_in_a_worker_is_refused(tmp_path):
    result = run(tmp_path, "characterise", "--cells", CELL, "--results", tmp_path / "out", "--build", tmp_path / "build",
                 "--jobs", "1")
    line = refusal(result, "characterise")
    assert CELL in line and "ngspice" in line
    assert output(tmp_path) == {}


def test_failed_proof_keeps_the_old_report(tmp_path, results):
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "proof.csv").write_text("old\n")
    result = run(tmp_path, "prove", "--cells", CELL, "--results", results, "--report", tmp_path / "out" / "proof.csv",
                 "--build", tmp_path / "build", "--jobs", "1", "--points", "1", "--pending", PENDING)
    assert "ngspice" in refusal(result, "prove")
    assert output(tmp_path) == {"proof.csv": "old\n"}


def test_pending_refusal_names_the_list(tmp_path):
    listing = tmp_path / "pending"
    listing.write_text("arcs:proof/typ waived\n")
    result = run(tmp_path, "pending", "--pending", listing)
    assert f"{listing}: accuracy gates may not stand on the pending list: arcs:proof/typ" in refusal(result, "pending")


@pytest.mark.parametrize("before", [True, False])
def test_debug_shows_the_traceback(tmp_path, before):
    arguments = ["write-lib", "--results", tmp_path / "missing", "--out", tmp_path / "out"]
    arguments = ["--debug", *arguments] if before else [*arguments, "--debug"]
    result = run(tmp_path, *arguments)
    assert result.returncode == 1
    assert "Traceback" in result.stderr and "is missing" in result.stderr.splitlines()[-1]
    assert output(tmp_path) == {}


def _pending_leaving_out(tmp_path, key):
    path = tmp_path / "pending"
    path.write_text(PENDING.read_text() + f"{key}    left out for this test\n")
    return path


@pytest.mark.parametrize("key, listed", [
    ("degrade:liberty:sg13g2_dlhq_1/fast/present", True),
    ("degrade:liberty:sg13g2_dlhq_1/slow/present", False),
    ("degrade:liberty:sg13g2_dfrbp_2/fast/present", False),
])
def test_cell_missing_at_a_corner_is_left_out_only_when_listed(tmp_path, results, key, listed):
    (results / "fast" / f"{CELL}.json").unlink()
    result = run(tmp_path, "write-lib", "--results", "results", "--out", "out", "--corners", "typ", "fast",
                 "--pending", _pending_leaving_out(tmp_path, key))
    if listed:
        assert result.returncode == 0, result.stderr
        assert f"left out: {CELL} at fast" in result.stdout
        assert f"cell ({CELL})" not in (tmp_path / "out" / "sg13g2_dc_fast.lib").read_text()
        assert f"cell ({CELL})" in (tmp_path / "out" / "sg13g2_dc_typ.lib").read_text()
    else:
        assert f"results/fast/{CELL}.json is missing" in refusal(result, "write-lib")
        assert output(tmp_path) == {}


@pytest.mark.parametrize("key, listed", [
    ("degrade:liberty:sg13g2_dlhq_1/fast/present", True),
    ("degrade:liberty:sg13g2_dlhq_1/typ/present", False),
])
def test_proof_skips_a_cell_missing_at_a_corner_only_when_listed(tmp_path, results, key, listed):
    (results / "fast" / f"{CELL}.json").unlink()
    result = run(tmp_path, "prove", "--cells", CELL, "--corners", "fast", "--results", "results",
                 "--report", "proof.csv", "--pending", _pending_leaving_out(tmp_path, key))
    if listed:
        assert f"not proved: {CELL} at fast" in result.stdout
        assert "nothing to prove" in refusal(result, "prove")
    else:
        assert f"results/fast/{CELL}.json" in refusal(result, "prove")


# rows that excuse (E6)

@pytest.mark.parametrize("key", ["degrade:liberty:*/present", "degrade:liberty:sg13g2_dlhq_1/*/present",
                                 "degrade:liberty:*/fast/present"])
def test_wildcard_row_excuses_no_missing_results(tmp_path, results, key):
    (results / "fast" / f"{CELL}.json").unlink()
    result = run(tmp_path, "write-lib", "--results", "results", "--out", "out", "--corners", "typ", "fast",
                 "--pending", _pending_leaving_out(tmp_path, key))
    assert f"results/fast/{CELL}.json is missing" in refusal(result, "write-lib")
    assert output(tmp_path) == {}

    result = run(tmp_path, "prove", "--cells", CELL, "--corners", "fast", "--results", "results",
                 "--report", "proof.csv", "--build", "build", "--pending", tmp_path / "pending")
    assert f"results/fast/{CELL}.json is missing" in refusal(result, "prove")
    assert not (tmp_path / "proof.csv").exists() and not (tmp_path / "build").exists()


@pytest.mark.parametrize("command", ["write-lib", "prove"])
def test_list_with_an_accuracy_row_stops_write_lib_and_prove(tmp_path, results, command):
    listing = _pending_leaving_out(tmp_path, "kit_median:typ")
    arguments = (["--out", "out"] if command == "write-lib" else ["--cells", CELL, "--report", "proof.csv",
                                                                   "--build", "build"])
    result = run(tmp_path, command, "--results", "results", *arguments, "--pending", listing)
    assert f"{listing}: accuracy gates may not stand on the pending list: kit_median:typ" in refusal(result, command)
    assert output(tmp_path) == {} and not (tmp_path / "proof.csv").exists() and not (tmp_path / "build").exists()


@pytest.mark.parametrize("command", ["write-lib", "prove"])
def test_missing_pending_list_stops_write_lib_and_prove(tmp_path, results, command):
    arguments = (["--out", "out"] if command == "write-lib" else ["--cells", CELL, "--report", "proof.csv",
                                                                   "--build", "build"])
    result = run(tmp_path, command, "--results", "results", *arguments, "--pending", tmp_path / "pending")
    assert refusal(result, command).endswith(f"{tmp_path / 'pending'} is missing")
    assert output(tmp_path) == {} and not (tmp_path / "proof.csv").exists() and not (tmp_path / "build").exists()


# the proof report covers what is written (E4)

ADDED = ROOT / "reports" / "proof-added.csv"
LOAD = ROOT / "reports" / "proof-load.csv"


def proof_without(tmp_path, cell, corner, arc):
    lines = (ROOT / "reports" / "proof.csv").read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(f"{cell},{corner},{arc},")]
    assert len(kept) < len(lines)
    path = tmp_path / "proof.csv"
    path.write_text("".join(kept))
    return path


def test_header_only_proof_is_refused(tmp_path, results):
    path = tmp_path / "proof.csv"
    path.write_text("".join((ROOT / "reports" / "proof.csv").read_text().splitlines(keepends=True)[:2]))
    result = run(tmp_path, "write-lib", "--results", "results", "--out", "out", "--proof", path,
                 "--pending", PENDING)
    planned = sum(len(plan.arcs + plan.skews + plan.delays) for plan in cells.CELLS.values())
    assert f"proof report {path} holds no row for {planned} arcs being written: sg13g2_buf_4/typ/A_X" in \
        refusal(result, "write-lib")
    assert output(tmp_path) == {}


@pytest.mark.parametrize("cell, corner, arc", [("sg13g2_dlhq_1", "fast", "GATE_high"),
                                               ("sg13g2_dfrbp_2", "fast", "RESET_B_removal"),
                                               ("sg13g2_inv_2", "fast", "A_Y")])
def test_proof_lacking_one_arc_is_refused(tmp_path, results, cell, corner, arc):
    path = proof_without(tmp_path, cell, corner, arc)
    result = run(tmp_path, "write-lib", "--results", "results", "--out", "out", "--corners", "typ", corner,
                 "--proof", path, ADDED, LOAD, "--pending", PENDING)
    assert refusal(result, "write-lib").endswith(
        f"proof reports {path} and {ADDED} and {LOAD} hold no row for 1 arcs being written: {cell}/{corner}/{arc}")
    assert output(tmp_path) == {}


def test_proof_lacking_an_arc_of_a_corner_not_written_is_taken(tmp_path, results):
    path = proof_without(tmp_path, CELL, "fast", "GATE_high")
    result = run(tmp_path, "write-lib", "--results", "results", "--out", "out", "--corners", "typ",
                 "--proof", path, ADDED, LOAD, "--pending", PENDING)
    assert result.returncode == 0, result.stderr
    assert sorted(output(tmp_path)) == ["sg13g2_dc_typ.lib"]


# all or none (E9)

def test_blocked_library_puts_back_none(tmp_path, results):
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "sg13g2_dc_typ.lib").write_text("old typ\n")
    (tmp_path / "out" / "sg13g2_dc_slow.lib").mkdir()
    result = run(tmp_path, "write-lib", "--results", "results", "--out", "out", "--corners", "typ", "slow",
                 "--pending", PENDING)
    assert f"a folder stands where a file is to be moved in: '{Path('out') / 'sg13g2_dc_slow.lib'}'" in \
        refusal(result, "write-lib")
    assert output(tmp_path) == {"sg13g2_dc_typ.lib": "old typ\n"}


# a results folder that cannot take the results is found before any run (E11)

def test_results_folder_that_cannot_be_written_stops_before_any_run(tmp_path):
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "typ").write_text("a file where the corner's folder goes\n")
    result = run(tmp_path, "characterise", "--cells", CELL, "--results", tmp_path / "out", "--build",
                 tmp_path / "build", "--jobs", "1")
    assert "out/typ" in refusal(result, "characterise")
    assert "fake ngspice" not in result.stderr
    assert not (tmp_path / "build").exists()
    assert output(tmp_path) == {"typ": "a file where the corner's folder goes\n"}

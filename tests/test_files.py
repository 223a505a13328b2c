import os
import resource
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from degrade_correlator import files, workers

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def staged(tmp_path):
    """Two new files in a staging folder, and targets of which the first exists already."""
    staging = tmp_path / "staging"
    out = tmp_path / "out"
    staging.mkdir()
    out.mkdir()
    for name in ("first", "second"):
        (staging / name).write_text(f"new {name}\n")
    (out / "first").write_text("old first\n")
    return [(staging / "first", out / "first"), (staging / "second", out / "second")]


def contents(folder):
    return {path.name: path.read_text() for path in sorted(Path(folder).iterdir()) if path.is_file()}


def test_every_file_moves_in(tmp_path, staged):
    files.move_in(staged)
    assert contents(tmp_path / "out") == {"first": "new first\n", "second": "new second\n"}
    assert contents(tmp_path / "staging") == {"first.replaced": "old first\n"}


def test_folder_in_the_way_is_refused_before_any_move(tmp_path, staged):
    (tmp_path / "out" / "second").mkdir()
    with pytest.raises(IsADirectoryError, match="a folder stands where a file is to be moved in"):
        files.move_in(staged)
    assert contents(tmp_path / "out") == {"first": "old first\n"}


@pytest.mark.parametrize("failure", [OSError(28, "No space left on device"), workers.Stopped(15)])
def test_failed_move_puts_back_what_it_replaced(tmp_path, staged, monkeypatch, failure):
    real = os.replace

    def replace(source, target):
        if Path(source).name == "second":
            raise failure
        real(source, target)

    monkeypatch.setattr(os, "replace", replace)
    with pytest.raises(type(failure)):
        files.move_in(list(reversed(staged)) if isinstance(failure, OSError) else staged)
    monkeypatch.undo()
    assert contents(tmp_path / "out") == {"first": "old first\n"}
    assert contents(tmp_path / "staging") == {"first": "new first\n", "second": "new second\n"}


def test_failed_move_of_a_new_file_takes_back_the_files_before_it(tmp_path, staged, monkeypatch):
    real = os.replace
    (tmp_path / "staging" / "third").write_text("new third\n")

    def replace(source, target):
        if Path(source).name == "third":
            raise OSError(28, "No space left on device")
        real(source, target)

    monkeypatch.setattr(os, "replace", replace)
    with pytest.raises(OSError):
        files.move_in(staged + [(tmp_path / "staging" / "third", tmp_path / "out" / "third")])
    monkeypatch.undo()
    assert contents(tmp_path / "out") == {"first": "old first\n"}


def test_missing_source_puts_back_the_files_before_it(tmp_path, staged):
    missing = (tmp_path / "staging" / "third", tmp_path / "out" / "third")
    with pytest.raises(FileNotFoundError):
        files.move_in(staged + [missing])
    assert contents(tmp_path / "out") == {"first": "old first\n"}
    assert contents(tmp_path / "staging") == {"first": "new first\n", "second": "new second\n"}


def test_whole_write_takes_the_mode_of_a_plain_write(tmp_path):
    before = os.umask(0o022)
    try:
        files.write_whole(tmp_path / "report.csv", lambda temporary: Path(temporary).write_text("a,b\n"))
        (tmp_path / "plain.csv").write_text("a,b\n")
    finally:
        os.umask(before)
    assert stat.S_IMODE((tmp_path / "report.csv").stat().st_mode) == 0o644
    assert stat.S_IMODE((tmp_path / "plain.csv").stat().st_mode) == 0o644


def test_failed_whole_write_keeps_the_old_file(tmp_path):
    (tmp_path / "report.csv").write_text("old\n")

    def write(temporary):
        Path(temporary).write_text("half")
        raise OSError(28, "No space left on device")

    with pytest.raises(OSError, match="report.csv"):
        files.write_whole(tmp_path / "report.csv", write)
    assert contents(tmp_path) == {"report.csv": "old\n"}


def _small_files():
    resource.setrlimit(resource.RLIMIT_FSIZE, (20000, 20000))


def test_write_past_the_file_size_limit_names_the_file(tmp_path):
    """The libraries are about 90 kB, so a limit of 20 kB stops the first of them."""
    environment = dict(os.environ, PDK_ROOT="/opt/pdk", PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "degrade_correlator", "write-lib", "--results", ROOT / "results",
                             "--out", tmp_path / "out", "--pending", ROOT / "signoff" / "pending"],
                            cwd=tmp_path, env=environment, capture_output=True, text=True, preexec_fn=_small_files)
    assert result.returncode == 1
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and "File too large" in lines[0], result.stderr
    assert "sg13g2_dc_typ.lib" in lines[0]
    assert sorted(path.name for path in tmp_path.iterdir()) == []

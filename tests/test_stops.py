import multiprocessing
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from degrade_correlator import workers

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "stops"
PROGRAM = "python -m degrade_correlator"

# polls of the started runs, a twentieth of a second apart
POLLS = 2400


def alive(pid):
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except FileNotFoundError:
        return False
    return state != "Z"


def children(pid):
    found = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rsplit(")", 1)[1].split()
        except (FileNotFoundError, ProcessLookupError):
            continue
        if int(fields[1]) == pid:
            found.append(int(stat.parent.name))
    return found


def started(folder, count):
    for _ in range(POLLS):
        found = [int(path.name) for path in folder.iterdir()]
        if len(found) >= count:
            return found
        time.sleep(0.05)
    pytest.fail(f"{count} ngspice runs did not start")


@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT])
def test_stop_kills_the_workers_and_their_runs_and_leaves_the_results(tmp_path, number):
    """SIGTERM to the main process, or SIGINT to its group as Ctrl-C in a terminal sends it, while
    two workers each wait on an ngspice run that would last five minutes."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_bytes((CASES / "ngspice").read_bytes())
    (folder / "ngspice").chmod(0o755)
    (tmp_path / "started").mkdir()
    (tmp_path / "results" / "typ").mkdir(parents=True)
    (tmp_path / "results" / "typ" / "sg13g2_dlhq_1.json").write_text("old\n")
    environment = dict(os.environ, PDK_ROOT="/opt/pdk", PYTHONPATH=str(ROOT), STARTED=str(tmp_path / "started"),
                       PATH=os.pathsep.join([str(folder), os.environ.get("PATH", "")]))
    process = subprocess.Popen(
        [sys.executable, "-m", "degrade_correlator", "characterise", "--cells", "sg13g2_dlhq_1", "sg13g2_dfrbp_2",
         "--corners", "typ", "--results", "results", "--build", "build", "--jobs", "2", "--parts", "constraints"],
        cwd=tmp_path, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
        start_new_session=True)
    runs = started(tmp_path / "started", 2)
    pool = children(process.pid)
    assert len(pool) == 2

    if number == signal.SIGTERM:
        os.kill(process.pid, number)
    else:
        os.killpg(process.pid, number)
    _, error = process.communicate()

    assert process.returncode == 128 + number
    assert "Traceback" not in error
    assert error.splitlines() == [f"{PROGRAM} characterise: stopped by {signal.Signals(number).name}; its workers and "
                                  "ngspice runs are killed and its results, libraries and reports are as they were"]
    assert [pid for pid in runs + pool if alive(pid)] == []
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bin", "build", "results", "started"]
    assert [str(path.relative_to(tmp_path)) for path in (tmp_path / "results").rglob("*")] == [
        "results/typ", "results/typ/sg13g2_dlhq_1.json"]
    assert (tmp_path / "results" / "typ" / "sg13g2_dlhq_1.json").read_text() == "old\n"


def _job(item):
    if item == "fails":
        raise ValueError("job fails")
    if item == "waits":
        time.sleep(300)
    return item.upper()


@pytest.mark.parametrize("items", [["a", "b", "c"], ["c", "b", "a"]])
def test_results_come_in_the_order_of_the_items(items):
    ended = []
    assert workers.run(_job, items, 2, lambda item, result: ended.append(item)) == [item.upper() for item in items]
    assert sorted(ended) == sorted(items)


@pytest.mark.parametrize("items", [["waits", "fails"], ["fails", "waits"]])
def test_a_failed_job_kills_the_job_still_running(items):
    with pytest.raises(ValueError, match="job fails"):
        workers.run(_job, items, 2)
    assert multiprocessing.active_children() == []


def test_stop_while_the_pool_starts_its_manager_thread(monkeypatch):
    """A SIGTERM that lands between the creation and the start of the pool's manager thread,
    which once in six stops of correlate ended in "cannot join thread before it is started"."""
    import concurrent.futures.process as pool_module

    created = pool_module._ExecutorManagerThread.__init__

    def signalled(self, *arguments):
        created(self, *arguments)
        os.kill(os.getpid(), signal.SIGTERM)

    monkeypatch.setattr(pool_module._ExecutorManagerThread, "__init__", signalled)
    with pytest.raises(workers.Stopped, match="SIGTERM"):
        with workers.stops():
            workers.run(_job, ["waits", "waits"], 2)
    assert multiprocessing.active_children() == []

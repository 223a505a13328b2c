import functools
import math
import re
import shutil
import subprocess
from pathlib import Path

from . import files

# one word after the sign; ngspice's own measure lines go on with at= or targ= and are not read
NAME_VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S*)\s*$")
# a round whose transient stops with a time step too small runs once more at this share of each step
STALLED = "timestep too small"
RETRY_SHARE = 0.875
ERROR_LINE = re.compile(r"\berror\b|\bfailed\b|timestep too small|singular matrix", re.I)

# in pipe mode ngspice echoes each command after its prompt, and those lines are ours
PROMPT = re.compile(r"^(ngspice \d+ ->|>)")


class NgspiceError(Exception):
    pass


@functools.lru_cache(maxsize=1)
def version():
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if result.returncode != 0 or not match:
        raise NgspiceError(f"cannot read the ngspice version: {result.stdout!r} {result.stderr!r}")
    return "ngspice-" + match.group(1)


def prepare(folder, kit):
    """Makes a run folder with the kit's .spiceinit beside the deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.spiceinit, folder / ".spiceinit")
    return folder


def require_one_thread(deck_text, deck):
    if "set num_threads=1" not in deck_text:
        raise NgspiceError(f"{deck}: the control block does not set num_threads=1")


def errors(lines):
    """Lines that read as ngspice's own error reports."""
    return [line.strip() for line in lines if ERROR_LINE.search(line) and not PROMPT.match(line)]


def run(deck_text, folder, kit, name="deck"):
    """Runs one deck in batch mode in its own folder and returns what it printed.

    A non-zero exit, or any line that reads as an ngspice error, fails the run.
    """
    folder = prepare(folder, kit)
    deck = folder / f"{name}.sp"
    files.write_text(deck, deck_text)
    require_one_thread(deck_text, deck)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=kit.environment(),
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    files.write_text(folder / f"{name}.log", output)
    if result.returncode != 0:
        raise NgspiceError(f"{deck}: ngspice exited with {result.returncode}; see {name}.log")
    reported = errors(output.splitlines())
    if reported:
        raise NgspiceError(f"{deck}: ngspice reported: {reported[0]}")
    return output


def values(output, names):
    """Reads 'name = value' lines; every name asked for must be there exactly once, as a finite number."""
    found = {}
    for line in output.splitlines():
        match = NAME_VALUE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise NgspiceError(f"{match.group(1)} is printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise NgspiceError(f"garbled value line: {line.strip()!r}")
            found[match.group(1)] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise NgspiceError(f"ngspice printed no value for {', '.join(missing)}")
    return found

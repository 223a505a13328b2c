"""The pending list: every figure, cell, row and fault of the specification not met yet."""

import fnmatch
import re
from pathlib import Path

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"

# Name patterns of the accuracy gates, the sign-off's checks of this design and the project's own.
# A row whose key could cover one of them would waive a gate, which CI never accepts.
GATES = (
    "degrade:goals:*", "degrade-*:goals:*",
    "degrade:reference*", "degrade-*:reference*",
    "degrade:arcs:*", "degrade-*:arcs:*",
    "proof*", "unseen*", "accuracy*", "kit_median*", "timed*path*", "release*:timed*path*",
)

# Words that no row may spell. A star in any key could stand for them, so we match them
# against the key's own text only.
ACCURACY = ("*:goals:*", "*:reference*", "*proof*", "*accuracy*", "*kit_median*", "*unseen*", "*timed*path*")

# The sign-off compares each pin capacitance with the charge over the whole swing, which our
# delay-matched capacitance does not follow. Such an item may stand as a 'tool:' row naming its
# cell and pin, since no delay, slew or median hides under that key.
CAPACITANCE_ITEM = re.compile(r"degrade:arcs:[a-z0-9_]+/(\*|[a-z]+)/capacitance/[A-Z0-9_]+")
TOOL = "tool:"

# the sign-off's keys allow * only
OTHER_WILDCARDS = "?[]"


class PendingError(Exception):
    pass


def read(path=PENDING):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = []
    lines = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or ":" not in parts[0]:
            raise PendingError(f"{path}:{number}: a row needs a KEY with a colon and a reason: {line!r}")
        key = parts[0]
        wildcards = sorted(set(key) & set(OTHER_WILDCARDS))
        if wildcards:
            raise PendingError(f"{path}:{number}: key {key} holds the wildcard {''.join(wildcards)}; "
                               "keys allow * only")
        if key in lines:
            raise PendingError(f"{path}:{number}: key {key} appears twice, on lines {lines[key]} and {number}")
        lines[key] = number
        rows.append((key, parts[1].strip()))
    return rows


def overlap(first, second):
    """Whether some name matches both patterns, where * stands for any text and all else for itself.

    Walks both patterns at once. A star may end, or take the other pattern's next letter,
    and two equal letters step together; the patterns meet when both ends are reached.
    """
    reached = {(0, 0)}
    waiting = [(0, 0)]
    while waiting:
        here, there = waiting.pop()
        if (here, there) == (len(first), len(second)):
            return True
        mine = first[here] if here < len(first) else None
        theirs = second[there] if there < len(second) else None
        steps = []
        if mine == "*":
            steps.append((here + 1, there))
            if theirs not in (None, "*"):
                steps.append((here, there + 1))
        if theirs == "*":
            steps.append((here, there + 1))
            if mine not in (None, "*"):
                steps.append((here + 1, there))
        if mine not in (None, "*") and mine == theirs:
            steps.append((here + 1, there + 1))
        for step in steps:
            if step not in reached:
                reached.add(step)
                waiting.append(step)
    return False


def is_accuracy(key, reason=""):
    if CAPACITANCE_ITEM.fullmatch(key) and reason.startswith(TOOL):
        return False
    key = key.lower()
    return (any(overlap(key, gate) for gate in GATES)
            or any(fnmatch.fnmatchcase(key, pattern) for pattern in ACCURACY))


def accuracy_rows(rows):
    return [(key, reason) for key, reason in rows if is_accuracy(key, reason)]


def refuse_accuracy(rows, path=PENDING):
    accuracy = accuracy_rows(rows)
    if accuracy:
        names = ", ".join(key for key, _ in accuracy)
        raise PendingError(f"{path}: accuracy gates may not stand on the pending list: {names}")


def read_without_accuracy(path=PENDING):
    """The rows of the list, refusing it when an accuracy gate stands on it."""
    rows = read(path)
    refuse_accuracy(rows, path)
    return rows


def reason(rows, key):
    """The reason of the row that names the key itself, or None; a wildcard row excuses no missing
    file and no missed arc."""
    return next((text for pattern, text in rows if pattern == key), None)


def named(rows, key):
    return reason(rows, key) is not None


def arc_key(cell, corner, arc):
    """The row that leaves one arc of a cell out of the library of a corner."""
    return f"arcs:{cell}/{corner}/{arc}"


def unlisted_misses(rows, missed):
    """Arcs that the proof missed and that the list does not name."""
    return sorted(arc_key(cell, corner, arc) for corner, cell, arc in missed
                  if not named(rows, arc_key(cell, corner, arc)))


def absent(rows, cell, corner):
    """Whether the list leaves a cell out of the library of a corner, so its results may be missing."""
    return named(rows, f"degrade:liberty:{cell}/{corner}/present")

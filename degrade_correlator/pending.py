"""The pending list: every figure, cell, row and fault of the specification not met yet."""

import fnmatch
from pathlib import Path

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"

# rows that would waive an accuracy gate, which CI never accepts
ACCURACY = ("*:goals:*", "*:reference*", "*proof*", "*accuracy*", "*kit_median*", "*unseen*", "*timed*path*")


class PendingError(Exception):
    pass


def read(path=PENDING):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or ":" not in parts[0]:
            raise PendingError(f"{path}:{number}: a row needs a KEY with a colon and a reason: {line!r}")
        rows.append((parts[0], parts[1].strip()))
    return rows


def accuracy_rows(rows):
    return [(key, reason) for key, reason in rows
            if any(fnmatch.fnmatchcase(key.lower(), pattern) for pattern in ACCURACY)]


def listed(rows, key):
    return any(fnmatch.fnmatchcase(key, pattern) for pattern, _ in rows)


def unlisted_misses(rows, missed):
    """Arcs that the proof missed and that the list does not name."""
    return sorted(f"arcs:{cell}/{corner}/{arc}" for corner, cell, arc in missed
                  if not listed(rows, f"arcs:{cell}/{corner}/{arc}"))

"""The pulse-width levels of each clock pin in a written library, which set the checks a tree
must report."""

from pathlib import Path

from liberty.parser import parse_liberty

TABLES = {"rise_constraint": "high", "fall_constraint": "low"}
TIME_UNIT = "1ns"


class LibraryError(Exception):
    pass


def _plain(value):
    return "".join(str(getattr(value, "value", value)).strip().strip('"').split())


def levels(path):
    """{(cell, pin): levels} of every pin with a min_pulse_width group related to itself."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibraryError(f"cannot read library {path}: {error.strerror}") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibraryError(f"{path}: cannot parse the library: {' '.join(str(error).split())}") from None
    unit = _plain(library.get("time_unit"))
    if unit != TIME_UNIT:
        raise LibraryError(f"{path}: time_unit is {unit!r}; the report reader takes OpenSTA's figures in ns")
    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            name = _plain(pin.args[0])
            for timing in pin.get_groups("timing"):
                if _plain(timing.get("timing_type")) != "min_pulse_width":
                    continue
                if _plain(timing.get("related_pin")) != name:
                    raise LibraryError(f"{path}: cell {_plain(cell.args[0])} pin {name}: a min_pulse_width "
                                       "group relates to another pin")
                for table, level in TABLES.items():
                    if timing.get_groups(table):
                        found.setdefault((_plain(cell.args[0]), name), set()).add(level)
    if not found:
        raise LibraryError(f"{path}: no min_pulse_width group")
    return {key: tuple(level for level in ("high", "low") if level in value) for key, value in found.items()}

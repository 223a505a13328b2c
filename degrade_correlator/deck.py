"""Pieces shared by every deck we write, and the small template filler for decks/."""

import re
from importlib import resources

# ngspice's own step control is loose at reltol 1e-3; a 5 ps cap keeps the
# pass-fail edge of an 18.6 ps pulse where 0.5 ps steps put it (see doc/method.md)
OPTIONS = ".option method=gear reltol=1e-3 noinit"
MAX_STEP_PS = 5.0
PLACEHOLDER = re.compile(r"@([a-z_]+)@")


def template(name):
    return resources.files("degrade_correlator").joinpath("decks", name).read_text()


def fill(text, **values):
    """Replaces @name@ fields; a field without a value, or a value without a field, is an error."""
    wanted = set(PLACEHOLDER.findall(text))
    given = set(values)
    if wanted - given:
        raise KeyError(f"deck template fields without a value: {', '.join(sorted(wanted - given))}")
    if given - wanted:
        raise KeyError(f"values for fields the template lacks: {', '.join(sorted(given - wanted))}")
    return PLACEHOLDER.sub(lambda m: str(values[m.group(1)]), text)


def seconds(ps):
    return f"{ps:.6f}p"


def header(kit, corner, netlist):
    """Device models, temperature and supplies for one corner; netlist is the file holding the cell."""
    return "\n".join([
        f".lib {kit.corner_lib} {corner.section}",
        f".include {netlist}",
        f".temp {corner.temperature:g}",
        f".param vdd={corner.vdd:g}",
        "vvdd VDD 0 {vdd}",
        "vvss VSS 0 0",
        OPTIONS,
    ])

"""Access to the IHP SG13G2 kit: netlists, device corners and the shipped Liberty headers.

Every electrical condition of a corner (supply, temperature, units and thresholds) is read
from the shipped Liberty of that corner. Nothing here is a table value of a shipped cell.
"""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import LibertyParser

KIT_NAME = "ihp-sg13g2"

# corner name, device section in cornerMOSlv.lib, shipped Liberty used for the header
CORNERS = {
    "typ": ("mos_tt", "sg13g2_stdcell_typ_1p20V_25C.lib"),
    "slow": ("mos_ss", "sg13g2_stdcell_slow_1p08V_125C.lib"),
    "fast": ("mos_ff", "sg13g2_stdcell_fast_1p32V_m40C.lib"),
}

THRESHOLD_KEYS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

UNIT_SCALE = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ff": 1e-15, "pf": 1e-12}


class KitError(Exception):
    pass


@dataclass
class Corner:
    name: str
    section: str
    liberty: Path
    vdd: float
    temperature: float
    time_unit_s: float
    capacitance_unit_f: float
    thresholds: dict
    kit_slews_ps: list
    header: object = field(repr=False)

    @property
    def slew_fraction(self):
        """Share of the swing between the slew thresholds (0.6 for 20 % to 80 %)."""
        lower = self.thresholds["slew_lower_threshold_pct_rise"]
        upper = self.thresholds["slew_upper_threshold_pct_rise"]
        if (lower, upper) != (self.thresholds["slew_lower_threshold_pct_fall"],
                              self.thresholds["slew_upper_threshold_pct_fall"]):
            raise KitError(f"{self.liberty}: rise and fall slew thresholds differ")
        return (upper - lower) / 100.0 / self.thresholds["slew_derate_from_library"]

    @property
    def delay_fraction(self):
        shares = {self.thresholds[k] for k in THRESHOLD_KEYS if "_threshold_pct_" in k and "slew" not in k}
        if len(shares) != 1:
            raise KitError(f"{self.liberty}: input and output delay thresholds differ: {sorted(shares)}")
        return shares.pop() / 100.0


def _unit(text, what, source):
    match = re.fullmatch(r"\s*(\d+(?:\.\d+)?)\s*([a-zA-Z]+)\s*", str(text).strip('"'))
    if not match or match.group(2).lower() not in UNIT_SCALE:
        raise KitError(f"{source}: cannot read {what} {text!r}")
    return float(match.group(1)) * UNIT_SCALE[match.group(2).lower()]


def _number(group, key, source):
    value = group.get(key)
    if value is None:
        raise KitError(f"{source}: the header has no {key}")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise KitError(f"{source}: {key} is not a number: {value!r}") from None


def read_header(path):
    """Parses the library header of a shipped Liberty file, skipping every cell."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"shipped Liberty {path} is missing")
    parser = LibertyParser()
    parser.set_cell_name_filter(lambda name: False)
    try:
        return parser.parse_liberty(path.read_text())
    except Exception as error:
        raise KitError(f"{path}: cannot parse the Liberty header: {error}") from None


class Kit:
    def __init__(self, name=KIT_NAME, pdk_root=None):
        if name != KIT_NAME:
            raise KitError(f"unknown kit {name!r}; this tool knows only {KIT_NAME}")
        pdk_root = pdk_root or os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set")

        # ngspice runs inside each run folder and reads PDK_ROOT there
        if not Path(pdk_root).is_absolute():
            raise KitError(f"PDK_ROOT is not an absolute path: {pdk_root}")
        self.pdk_root = Path(pdk_root)
        self.root = self.pdk_root / name
        self.name = name
        self.spiceinit = self.root / "libs.tech/ngspice/.spiceinit"
        self.models = self.root / "libs.tech/ngspice/models"
        self.corner_lib = self.models / "cornerMOSlv.lib"
        self.netlist = self.root / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        self.liberty_dir = self.root / "libs.ref/sg13g2_stdcell/lib"
        self.lef = self.root / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
        if not self.root.is_dir():
            raise KitError(f"kit {name} is not installed under {self.pdk_root}")
        for path in (self.spiceinit, self.corner_lib, self.netlist, self.lef):
            if not path.is_file():
                raise KitError(f"kit file {path} is missing")
        self._corners = {}

    def environment(self):
        env = dict(os.environ)
        env["PDK_ROOT"] = str(self.pdk_root)
        env["PDK"] = self.name
        return env

    def sections(self):
        text = self.corner_lib.read_text()
        return {m.group(1).lower() for m in re.finditer(r"^\s*\.lib\s+(\S+)\s*$", text, re.I | re.M)}

    def corner(self, name):
        if name in self._corners:
            return self._corners[name]
        if name not in CORNERS:
            raise KitError(f"unknown corner {name!r}; corners are {', '.join(CORNERS)}")
        section, liberty_name = CORNERS[name]
        if section not in self.sections():
            raise KitError(f"{self.corner_lib} has no section {section}")
        liberty = self.liberty_dir / liberty_name
        header = read_header(liberty)
        source = str(liberty)
        conditions = header.get_groups("operating_conditions")
        if len(conditions) != 1:
            raise KitError(f"{source}: expected one operating_conditions group, found {len(conditions)}")
        condition = conditions[0]
        capacitance = header.get_attributes("capacitive_load_unit")
        if len(capacitance) != 1 or len(capacitance[0]) != 2:
            raise KitError(f"{source}: cannot read capacitive_load_unit")
        scale, unit = capacitance[0]
        if str(unit).lower() not in UNIT_SCALE:
            raise KitError(f"{source}: unknown capacitance unit {unit!r}")
        thresholds = {key: _number(header, key, source) for key in THRESHOLD_KEYS}
        corner = Corner(
            name=name,
            section=section,
            liberty=liberty,
            vdd=_number(condition, "voltage", source),
            temperature=_number(condition, "temperature", source),
            time_unit_s=_unit(header.get("time_unit"), "time_unit", source),
            capacitance_unit_f=float(scale) * UNIT_SCALE[str(unit).lower()],
            thresholds=thresholds,
            kit_slews_ps=self._pulse_slews(header, source),
            header=header,
        )
        nominal = _number(header, "nom_voltage", source), _number(header, "nom_temperature", source)
        if nominal != (corner.vdd, corner.temperature):
            raise KitError(f"{source}: nominal conditions {nominal} differ from operating_conditions")
        self._corners[name] = corner
        return corner

    def _pulse_slews(self, header, source):
        templates = [g for g in header.get_groups("lu_table_template") if g.args == ["mpw_CONSTRAINT_4x4"]]
        if len(templates) != 1:
            raise KitError(f"{source}: no mpw_CONSTRAINT_4x4 template to take the slew grid from")
        time_unit = _unit(header.get("time_unit"), "time_unit", source)
        try:
            index = [float(v) for v in templates[0].get_array("index_1").flatten()]
        except Exception as error:
            raise KitError(f"{source}: cannot read the pulse-width slew grid: {error}") from None
        if not index or sorted(index) != index:
            raise KitError(f"{source}: pulse-width slew grid {index} is not ascending")
        return [round(v * time_unit / 1e-12, 6) for v in index]

    def subcircuit(self, cell, netlist=None):
        """Returns (ports, text) of one cell's subcircuit, ends included."""
        netlist = Path(netlist or self.netlist)
        lines = netlist.read_text().splitlines()
        start = None
        for number, line in enumerate(lines):
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
                start = number
                break
        if start is None:
            raise KitError(f"{netlist} has no subcircuit {cell}")
        for end in range(start + 1, len(lines)):
            if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
                ports = lines[start].split()[2:]
                return ports, "\n".join(lines[start:end + 1]) + "\n"
        raise KitError(f"{netlist}: subcircuit {cell} has no .ends")

    def area(self, cell):
        text = self.lef.read_text()
        match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
        if not match:
            raise KitError(f"{self.lef} has no macro {cell}")
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(1), re.M)
        if not size:
            raise KitError(f"{self.lef}: macro {cell} has no SIZE")
        return float(size.group(1)) * float(size.group(2))


CELL_GROUP = re.compile(r'^[ \t]*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{', re.M)


def library_without(text, names, source):
    """The text of a Liberty library with the named cells' groups cut out, every other line as it was.

    With both whole libraries read, OpenSTA 3.1 linked sg13g2_dlhq_1 from ours, read first, but timed
    its setup with the kit's table, so a design that uses our cells beside the kit's reads our library
    and this copy of the kit's, where each cell has one definition."""
    kept, position, found = [], 0, set()
    for match in CELL_GROUP.finditer(text):
        if match.group(1) not in names or match.start() < position:
            continue
        depth, index = 0, match.end() - 1
        while True:
            if index >= len(text):
                raise KitError(f"{source}: cell {match.group(1)} has no closing brace")
            if text[index] == "{":
                depth += 1
            elif text[index] == "}":
                depth -= 1
                if depth == 0:
                    break
            index += 1
        end = text.find("\n", index)
        kept.append(text[position:match.start()])
        position = len(text) if end < 0 else end + 1
        found.add(match.group(1))
    missing = sorted(set(names) - found)
    if missing:
        raise KitError(f"{source} defines no cell {', '.join(missing)}")
    kept.append(text[position:])
    return "".join(kept)

"""The sequential cells we characterise, with the writes that set their state before each pulse.

A case starts from static input levels, applies its writes in order through the cell's own
inputs, then applies the tested pulse. It names the output levels before and after the pulse,
and the pulse edge that launches the output change.
"""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Case:
    name: str
    start: dict
    writes: tuple
    before: dict
    after: dict
    launch: str

    def levels_before_pulse(self):
        levels = dict(self.start)
        for pin, level in self.writes:
            levels[pin] = level
        return levels


@dataclass(frozen=True)
class PulseArc:
    pin: str
    level: str
    when: dict
    cases: tuple

    @property
    def name(self):
        return f"{self.pin}_{self.level}"

    @property
    def table(self):
        return "rise_constraint" if self.level == "high" else "fall_constraint"


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: dict
    clock_pins: tuple
    storage: dict
    arcs: tuple = field(default_factory=tuple)

    def arc(self, name):
        for arc in self.arcs:
            if arc.name == name:
                return arc
        raise KeyError(f"{self.name} has no pulse-width arc {name}")


def _flop_clock_cases(level):
    """Cases for a high or low pulse on CLK of a flop with RESET_B held high."""
    cases = []
    for new in (1, 0):
        old = 1 - new
        direction = "Q_rise" if new else "Q_fall"
        if level == "high":
            writes = (("CLK", 1), ("CLK", 0), ("D", new))
            launch = "open"
        else:
            writes = (("CLK", 1), ("D", new))
            launch = "close"
        cases.append(Case(
            name=direction,
            start={"CLK": 0, "D": old, "RESET_B": 1},
            writes=writes,
            before={"Q": old, "Q_N": new},
            after={"Q": new, "Q_N": old},
            launch=launch,
        ))
    return tuple(cases)


def _flop_reset_cases():
    cases = []
    for clock in (0, 1):
        for data in (0, 1):
            writes = [("CLK", 1)]
            if clock == 0:
                writes.append(("CLK", 0))
            if data == 0:
                writes.append(("D", 0))
            cases.append(Case(
                name=f"Q_fall_CLK{clock}_D{data}",
                start={"CLK": 0, "D": 1, "RESET_B": 1},
                writes=tuple(writes),
                before={"Q": 1, "Q_N": 0},
                after={"Q": 0, "Q_N": 1},
                launch="open",
            ))
    return tuple(cases)


def _latch_gate_cases():
    cases = []
    for new in (1, 0):
        old = 1 - new
        cases.append(Case(
            name="Q_rise" if new else "Q_fall",
            start={"D": old, "GATE": 0},
            writes=(("GATE", 1), ("GATE", 0), ("D", new)),
            before={"Q": old},
            after={"Q": new},
            launch="open",
        ))
    return tuple(cases)


CELLS = {
    "sg13g2_dlhq_1": Cell(
        name="sg13g2_dlhq_1",
        inputs=("D", "GATE"),
        outputs={"Q": "IQ"},
        clock_pins=("GATE",),
        storage={"group": "latch", "enable": "GATE", "data_in": "D"},
        arcs=(PulseArc("GATE", "high", {}, _latch_gate_cases()),),
    ),
    "sg13g2_dfrbp_2": Cell(
        name="sg13g2_dfrbp_2",
        inputs=("CLK", "D", "RESET_B"),
        outputs={"Q": "IQ", "Q_N": "IQN"},
        clock_pins=("CLK",),
        storage={"group": "ff", "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
        arcs=(
            PulseArc("CLK", "high", {"RESET_B": 1}, _flop_clock_cases("high")),
            PulseArc("CLK", "low", {"RESET_B": 1}, _flop_clock_cases("low")),
            PulseArc("RESET_B", "low", {}, _flop_reset_cases()),
        ),
    ),
}

RELEASE1 = (
    "sg13g2_dfrbp_2",
    "sg13g2_dfrbpq_1",
    "sg13g2_dlhq_1",
    "sg13g2_dllrq_1",
    "sg13g2_sdfbbp_1",
    "sg13g2_slgcp_1",
)


def cell(name):
    if name not in CELLS:
        raise KeyError(f"no characterisation plan for {name}; planned cells are {', '.join(CELLS)}")
    return CELLS[name]


def when_expression(when):
    """Liberty when and sdf_cond strings for a set of side inputs held at fixed levels."""
    if not when:
        return None, None
    terms = [pin if level else f"!{pin}" for pin, level in sorted(when.items())]
    sdf = [f"{pin} == 1'b{level}" for pin, level in sorted(when.items())]
    return "&".join(terms), " && ".join(sdf)

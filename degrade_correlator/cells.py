"""The sequential cells we characterise, with the writes that set their state before each test.

A case starts from static input levels, applies its writes in order through the cell's own
inputs, then applies the tested edges. It names the output levels before and after them,
and the edge that launches the output change.
"""

from dataclasses import dataclass, field


def _after_writes(start, writes):
    levels = dict(start)
    for pin, level in writes:
        levels[pin] = level
    return levels


@dataclass(frozen=True)
class Case:
    name: str
    start: dict
    writes: tuple
    before: dict
    after: dict
    launch: str
    pulses: tuple = ()
    quiet: tuple = ()

    def levels_before_pulse(self):
        return _after_writes(self.start, self.writes)


@dataclass(frozen=True)
class PulseArc:
    """A high or low pulse on one pin. An arc with an output passes the pulse to that output, whose
    load the width depends on, so its table has a load axis as well as the slew axis. Its wide
    reference trial is the full-swing width plus reference_factor nominal delays at its load."""

    pin: str
    level: str
    when: dict
    cases: tuple
    output: str = None
    reference_factor: int = 2

    @property
    def name(self):
        return f"{self.pin}_{self.level}"

    @property
    def table(self):
        return "rise_constraint" if self.level == "high" else "fall_constraint"


@dataclass(frozen=True)
class SkewArc:
    """Recovery or removal of an active-low set or reset pin, or setup or hold of a data or
    enable pin, against the related edge that closes the cell.

    The searched skew is positive when the constrained edge comes first for recovery and
    setup, and when the related edge comes first for removal and hold, so a larger skew
    always passes. Recovery and removal time the rising release; setup and hold time either
    edge of the constrained pin, as rise_constraint and fall_constraint.
    """

    pin: str
    related: str
    kind: str
    when: dict
    cases: tuple
    edge: int = 1
    related_edge: int = 1

    @property
    def name(self):
        if self.kind in ("setup", "hold"):
            return f"{self.pin}_{self.kind}_{'rise' if self.edge else 'fall'}"
        return f"{self.pin}_{self.kind}"

    @property
    def timing_type(self):
        return f"{self.kind}_{'rising' if self.related_edge else 'falling'}"

    @property
    def table(self):
        return "rise_constraint" if self.edge else "fall_constraint"

    @property
    def leads(self):
        """Whether the constrained edge comes first at a positive skew."""
        return self.kind in ("recovery", "setup")


@dataclass(frozen=True)
class DelayCase:
    """Writes that set the state, then one edge of the related pin that switches the outputs."""

    name: str
    start: dict
    writes: tuple
    pin: str
    level: int
    outputs: dict

    def levels_before_edge(self):
        return _after_writes(self.start, self.writes)


@dataclass(frozen=True)
class DelayArc:
    """Delay and transition from a related pin to one output, the slowest case at each point."""

    related: str
    output: str
    timing_type: str
    sense: str
    when: dict
    cases: tuple
    suffix: str = ""

    @property
    def name(self):
        return f"{self.related}_{self.output}" + (f"_{self.suffix}" if self.suffix else "")

    def directions(self):
        return sorted({"rise" if case.outputs[self.output] else "fall" for case in self.cases})


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: dict
    clock_pins: tuple
    storage: dict
    arcs: tuple = field(default_factory=tuple)
    skews: tuple = field(default_factory=tuple)
    delays: tuple = field(default_factory=tuple)

    def delay(self, name):
        for arc in self.delays:
            if arc.name == name:
                return arc
        raise KeyError(f"{self.name} has no delay arc {name}")

    def arc(self, name):
        for arc in self.arcs:
            if arc.name == name:
                return arc
        raise KeyError(f"{self.name} has no pulse-width arc {name}")

    def skew(self, name):
        for arc in self.skews:
            if arc.name == name:
                return arc
        raise KeyError(f"{self.name} has no recovery or removal arc {name}")


def _levels(outputs, q):
    levels = {"Q": q, "Q_N": 1 - q}
    return {pin: levels[pin] for pin in outputs}


def _flop_clock_cases(level, side, outputs=("Q", "Q_N")):
    """High or low pulse on CLK of a flop, its set and reset pins held released."""
    cases = []
    for new in (1, 0):
        old = 1 - new
        if level == "high":
            writes = (("CLK", 1), ("CLK", 0), ("D", new))
            launch = "open"
        else:
            writes = (("CLK", 1), ("D", new))
            launch = "close"
        cases.append(Case(
            name="Q_rise" if new else "Q_fall",
            start={"CLK": 0, "D": old, **side},
            writes=writes,
            before=_levels(outputs, old),
            after=_levels(outputs, new),
            launch=launch,
        ))
    return tuple(cases)


def _force_writes(forced, clock, data):
    """A clock edge that stores the level the reset or set will override, then CLK and D as asked."""
    writes = [("CLK", 1)]
    if clock == 0:
        writes.append(("CLK", 0))
    if data != 1 - forced:
        writes.append(("D", data))
    return tuple(writes)


def _flop_force_cases(pin, side, outputs=("Q", "Q_N")):
    """Low pulse on an active-low reset (Q falls) or set (Q rises), from either clock level and D."""
    forced = 0 if pin == "RESET_B" else 1
    cases = []
    for clock in (0, 1):
        for data in (0, 1):
            cases.append(Case(
                name=f"Q_{'fall' if forced == 0 else 'rise'}_CLK{clock}_D{data}",
                start={"CLK": 0, "D": 1 - forced, pin: 1, **side},
                writes=_force_writes(forced, clock, data),
                before=_levels(outputs, 1 - forced),
                after=_levels(outputs, forced),
                launch="open",
            ))
    return tuple(cases)


def _flop_skew_cases(pin, kind, side, outputs=("Q", "Q_N")):
    """Release of a set or reset against CLK rising, with D at the value the clock would capture."""
    forced = 0 if pin == "RESET_B" else 1
    data = 1 - forced
    captured = kind == "recovery"
    return (Case(
        name=f"D{data}_{'capture' if captured else 'ignore'}",
        start={"CLK": 0, "D": forced, pin: 1, **side},
        writes=((pin, 0), ("D", data)),
        before=_levels(outputs, forced),
        after=_levels(outputs, data if captured else forced),
        launch="related",
        quiet=() if captured else tuple(outputs),
    ),)


def _flop_data_cases(kind, edge, side, outputs=("Q", "Q_N")):
    """An edge of D near CLK rising, after a clock edge that stored the old D.

    Setup must capture the new level, judged with pushout from the clock edge. Hold must keep
    the old one, so the outputs stay quiet.
    """
    old = 1 - edge
    captured = kind == "setup"
    return (Case(
        name=f"Q_{'rise' if edge else 'fall'}" if captured else f"Q{old}_kept",
        start={"CLK": 0, "D": old, **side},
        writes=(("CLK", 1), ("CLK", 0)),
        before=_levels(outputs, old),
        after=_levels(outputs, edge if captured else old),
        launch="related",
        quiet=() if captured else tuple(outputs),
    ),)


def _flop_data_checks(side, outputs=("Q", "Q_N")):
    return tuple(SkewArc("D", "CLK", kind, dict(side), _flop_data_cases(kind, edge, side, outputs), edge)
                 for kind in ("setup", "hold") for edge in (1, 0))


def _latch_data_cases(gate, active, kind, edge, side):
    """An edge of D near the closing edge of an open latch.

    Setup must leave the new level in the closed latch, judged with pushout from the D edge
    that passes through the open latch. Hold must keep the old level, so Q stays quiet.
    """
    old = 1 - edge
    captured = kind == "setup"
    return (Case(
        name=f"Q_{'rise' if edge else 'fall'}" if captured else f"Q{old}_kept",
        start={"D": old, gate: 1 - active, **side},
        writes=((gate, active),),
        before={"Q": old},
        after={"Q": edge if captured else old},
        launch="release" if captured else "related",
        quiet=() if captured else ("Q",),
    ),)


def _latch_data_checks(gate, active, side):
    return tuple(SkewArc("D", gate, kind, dict(side), _latch_data_cases(gate, active, kind, edge, side), edge,
                         related_edge=1 - active)
                 for kind in ("setup", "hold") for edge in (1, 0))


def _latch_cases(gate, active):
    """Pulse on a latch enable: open, close, change D, then the tested pulse passes it to Q."""
    cases = []
    for new in (1, 0):
        old = 1 - new
        cases.append(Case(
            name="Q_rise" if new else "Q_fall",
            start={"D": old, gate: 1 - active},
            writes=((gate, active), (gate, 1 - active), ("D", new)),
            before={"Q": old},
            after={"Q": new},
            launch="open",
        ))
    return tuple(cases)


def _latch_reset_cases(gate, side):
    """Low pulse on RESET_B of a closed latch holding 1, with either D."""
    cases = []
    for data in (0, 1):
        writes = [(gate, 0), (gate, 1)]
        if data == 0:
            writes.append(("D", 0))
        cases.append(Case(
            name=f"Q_fall_D{data}",
            start={"D": 1, gate: 1, "RESET_B": 1, **side},
            writes=tuple(writes),
            before={"Q": 1},
            after={"Q": 0},
            launch="open",
        ))
    return tuple(cases)


def _latch_skew_cases(gate, kind):
    """Release of RESET_B against the closing edge of an open latch whose D is 1."""
    captured = kind == "recovery"
    return (Case(
        name=f"D1_{'capture' if captured else 'ignore'}",
        start={"D": 0, gate: 0, "RESET_B": 1},
        writes=(("RESET_B", 0), ("D", 1)),
        before={"Q": 0},
        after={"Q": 1 if captured else 0},
        launch="release" if captured else "related",
        quiet=() if captured else ("Q",),
    ),)


def _gate_clock_cases(level):
    """Pulses on CLK of the clock gate.

    A high pulse passes to GCLK when the gate is enabled. A low pulse opens the enable latch,
    which must take the new GATE: GCLK pulses at the next rising edge when GATE went high,
    and stays quiet when GATE went low.
    """
    if level == "high":
        return (Case(
            name="GCLK_pulse",
            start={"CLK": 0, "GATE": 1, "SCE": 0},
            writes=(),
            before={"GCLK": 0},
            after={"GCLK": 0},
            launch="open",
            pulses=("GCLK",),
        ),)
    return (
        Case(
            name="GCLK_enabled",
            start={"CLK": 0, "GATE": 0, "SCE": 0},
            writes=(("CLK", 1), ("GATE", 1)),
            before={"GCLK": 0},
            after={"GCLK": 1},
            launch="close",
        ),
        Case(
            name="GCLK_quiet",
            start={"CLK": 0, "GATE": 1, "SCE": 0},
            writes=(("CLK", 1), ("GATE", 0)),
            before={"GCLK": 1},
            after={"GCLK": 0},
            launch="open",
            quiet=("GCLK",),
        ),
    )


def _edge_cases(pin, output, inverting):
    return tuple(DelayCase(f"{output}_{'rise' if (1 - level if inverting else level) else 'fall'}",
                           {pin: 1 - level}, (), pin, level, {output: 1 - level if inverting else level})
                 for level in (1, 0))


def _flop_clock_delays(side, outputs):
    """CLK rising with D written to the other value, so that Q and Q_N switch."""
    cases = []
    for new in (1, 0):
        cases.append(DelayCase(
            name="Q_rise" if new else "Q_fall",
            start={"CLK": 0, "D": 1 - new, **side},
            writes=(("CLK", 1), ("CLK", 0), ("D", new)),
            pin="CLK",
            level=1,
            outputs=_levels(outputs, new),
        ))
    return tuple(cases)


def _flop_force_delays(pin, side, outputs):
    """An active-low reset or set forcing the outputs, from either clock level and D."""
    forced = 0 if pin == "RESET_B" else 1
    cases = []
    for clock in (0, 1):
        for data in (0, 1):
            cases.append(DelayCase(
                name=f"CLK{clock}_D{data}",
                start={"CLK": 0, "D": 1 - forced, pin: 1, **side},
                writes=_force_writes(forced, clock, data),
                pin=pin,
                level=0,
                outputs=_levels(outputs, forced),
            ))
    return tuple(cases)


def _flop_delays(outputs, side_clock, resets):
    """CLK to every output, and each reset or set to every output, with its Liberty kind."""
    arcs = []
    for output in outputs:
        arcs.append(DelayArc("CLK", output, "rising_edge", "non_unate", dict(side_clock),
                             _flop_clock_delays(side_clock, outputs)))
    for pin, when in resets:
        forced = 0 if pin == "RESET_B" else 1
        for output in outputs:
            level = forced if output == "Q" else 1 - forced
            arcs.append(DelayArc(pin, output, "preset" if level else "clear",
                                 "negative_unate" if level else "positive_unate", dict(when),
                                 _flop_force_delays(pin, when, outputs)))
    return tuple(arcs)


def _latch_delays(gate, active, side):
    cases = []
    for new in (1, 0):
        cases.append(DelayCase(
            name="Q_rise" if new else "Q_fall",
            start={"D": 1 - new, gate: 1 - active, **side},
            writes=((gate, active), (gate, 1 - active), ("D", new)),
            pin=gate,
            level=active,
            outputs={"Q": new},
        ))
    return DelayArc(gate, "Q", "rising_edge" if active else "falling_edge", "non_unate", dict(side), tuple(cases))


def _latch_data_delays(gate, active, side):
    """D to Q through the open latch, opened by a write of its enable."""
    cases = tuple(DelayCase(f"Q_{'rise' if new else 'fall'}", {"D": 1 - new, gate: 1 - active, **side},
                            ((gate, active),), "D", new, {"Q": new}) for new in (1, 0))
    return DelayArc("D", "Q", "combinational", "positive_unate", {gate: active, **side}, cases)


def _latch_release_delay():
    """RESET_B rising on sg13g2_dllrq_1 while the latch is open with D high, so Q rises as the
    reset lets go. Liberty keeps this rising arc apart from the clear arc, as a preset group."""
    case = DelayCase("Q_rise", {"D": 1, "GATE_N": 0, "RESET_B": 1}, (("RESET_B", 0),), "RESET_B", 1, {"Q": 1})
    return DelayArc("RESET_B", "Q", "preset", "positive_unate", {"D": 1, "GATE_N": 0}, (case,), "release")


def _latch_reset_delays():
    """RESET_B low on sg13g2_dllrq_1 holding 1: closed with either D, or open with D high."""
    cases = []
    for closed, data in ((1, 0), (1, 1), (0, 1)):
        writes = [("GATE_N", 0)]
        if closed:
            writes.append(("GATE_N", 1))
        if data == 0:
            writes.append(("D", 0))
        cases.append(DelayCase(
            name=f"GATE_N{closed}_D{data}",
            start={"D": 1, "GATE_N": 1, "RESET_B": 1},
            writes=tuple(writes),
            pin="RESET_B",
            level=0,
            outputs={"Q": 0},
        ))
    return DelayArc("RESET_B", "Q", "clear", "positive_unate", {}, tuple(cases))


def _gate_check_cases(pin, kind, edge):
    """The enable latch of the clock gate taking, or ignoring, an edge of GATE or SCE near CLK rising.

    A rising edge before CLK (setup) and a falling edge after it (hold) must leave the latch
    open to the new or old 1, so GCLK rises with CLK and stays high. A falling edge before
    CLK and a rising edge after it must leave GCLK low throughout.
    """
    other = "SCE" if pin == "GATE" else "GATE"
    enabled = (kind == "setup") == bool(edge)
    return (Case(
        name=f"GCLK_{'enabled' if enabled else 'quiet'}",
        start={"CLK": 0, pin: 1 - edge, other: 0},
        writes=(),
        before={"GCLK": 0},
        after={"GCLK": 1 if enabled else 0},
        launch="related",
        quiet=() if enabled else ("GCLK",),
    ),)


def _gate_checks(pins=("GATE", "SCE")):
    return tuple(SkewArc(pin, "CLK", kind, {"SCE" if pin == "GATE" else "GATE": 0},
                         _gate_check_cases(pin, kind, edge), edge)
                 for pin in pins for kind in ("setup", "hold") for edge in (1, 0))


def _gate_delays():
    """CLK to GCLK of the clock gate with its enable latch holding 1.

    GCLK rises with CLK under every enabling pair of GATE and SCE, and falls with CLK under
    every pair, since the latch opens as CLK falls.
    """
    cases = []
    for gate, test in ((1, 0), (0, 1), (1, 1)):
        cases.append(DelayCase(f"GCLK_rise_GATE{gate}_SCE{test}", {"CLK": 0, "GATE": gate, "SCE": test}, (),
                               "CLK", 1, {"GCLK": 1}))
    for gate in (0, 1):
        for test in (0, 1):
            writes = [("CLK", 1)]
            if gate == 0:
                writes.append(("GATE", 0))
            if test == 1:
                writes.append(("SCE", 1))
            cases.append(DelayCase(f"GCLK_fall_GATE{gate}_SCE{test}", {"CLK": 0, "GATE": 1, "SCE": 0},
                                   tuple(writes), "CLK", 0, {"GCLK": 0}))
    return (DelayArc("CLK", "GCLK", "combinational", "positive_unate", {}, tuple(cases)),)


FUNCTIONAL = {"SCE": 0, "SCD": 0}

CELLS = {
    "sg13g2_dlhq_1": Cell(
        name="sg13g2_dlhq_1",
        inputs=("D", "GATE"),
        outputs={"Q": "IQ"},
        clock_pins=("GATE",),
        storage={"group": "latch", "enable": "GATE", "data_in": "D"},
        arcs=(PulseArc("GATE", "high", {}, _latch_cases("GATE", 1)),),
        skews=_latch_data_checks("GATE", 1, {}),
        delays=(_latch_delays("GATE", 1, {}), _latch_data_delays("GATE", 1, {})),
    ),
    "sg13g2_dfrbp_2": Cell(
        name="sg13g2_dfrbp_2",
        inputs=("CLK", "D", "RESET_B"),
        outputs={"Q": "IQ", "Q_N": "IQN"},
        clock_pins=("CLK",),
        storage={"group": "ff", "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
        arcs=(
            PulseArc("CLK", "high", {"RESET_B": 1}, _flop_clock_cases("high", {"RESET_B": 1})),
            PulseArc("CLK", "low", {"RESET_B": 1}, _flop_clock_cases("low", {"RESET_B": 1})),
            PulseArc("RESET_B", "low", {}, _flop_force_cases("RESET_B", {})),
        ),
        skews=tuple(SkewArc("RESET_B", "CLK", kind, {}, _flop_skew_cases("RESET_B", kind, {}))
                    for kind in ("recovery", "removal")),
        delays=_flop_delays(("Q", "Q_N"), {"RESET_B": 1}, (("RESET_B", {}),)),
    ),
    "sg13g2_dfrbpq_1": Cell(
        name="sg13g2_dfrbpq_1",
        inputs=("CLK", "D", "RESET_B"),
        outputs={"Q": "IQ"},
        clock_pins=("CLK",),
        storage={"group": "ff", "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"},
        arcs=(
            PulseArc("CLK", "high", {"RESET_B": 1}, _flop_clock_cases("high", {"RESET_B": 1}, ("Q",))),
            PulseArc("CLK", "low", {"RESET_B": 1}, _flop_clock_cases("low", {"RESET_B": 1}, ("Q",))),
            PulseArc("RESET_B", "low", {}, _flop_force_cases("RESET_B", {}, ("Q",))),
        ),
        skews=tuple(SkewArc("RESET_B", "CLK", kind, {}, _flop_skew_cases("RESET_B", kind, {}, ("Q",)))
                    for kind in ("recovery", "removal")),
        delays=_flop_delays(("Q",), {"RESET_B": 1}, (("RESET_B", {}),)),
    ),
    "sg13g2_dllrq_1": Cell(
        name="sg13g2_dllrq_1",
        inputs=("D", "GATE_N", "RESET_B"),
        outputs={"Q": "IQ"},
        clock_pins=("GATE_N",),
        storage={"group": "latch", "enable": "!GATE_N", "data_in": "D", "clear": "!RESET_B"},
        arcs=(
            PulseArc("GATE_N", "low", {"RESET_B": 1},
                     tuple(Case(c.name, {**c.start, "RESET_B": 1}, c.writes, c.before, c.after, c.launch)
                           for c in _latch_cases("GATE_N", 0))),
            PulseArc("RESET_B", "low", {"GATE_N": 1}, _latch_reset_cases("GATE_N", {})),
        ),
        skews=tuple(SkewArc("RESET_B", "GATE_N", kind, {}, _latch_skew_cases("GATE_N", kind))
                    for kind in ("recovery", "removal")),
        delays=(_latch_delays("GATE_N", 0, {"RESET_B": 1}), _latch_reset_delays(),
                _latch_data_delays("GATE_N", 0, {"RESET_B": 1}), _latch_release_delay()),
    ),
    "sg13g2_sdfbbp_1": Cell(
        name="sg13g2_sdfbbp_1",
        inputs=("CLK", "D", "RESET_B", "SCD", "SCE", "SET_B"),
        outputs={"Q": "IQ", "Q_N": "IQN"},
        clock_pins=("CLK",),
        storage={"group": "ff", "clocked_on": "CLK", "next_state": "(SCE&SCD)|(!SCE&D)",
                 "clear": "!RESET_B", "preset": "!SET_B",
                 "clear_preset_var1": "H", "clear_preset_var2": "L"},
        arcs=(
            PulseArc("CLK", "high", {"RESET_B": 1, "SET_B": 1, **FUNCTIONAL},
                     _flop_clock_cases("high", {"RESET_B": 1, "SET_B": 1, **FUNCTIONAL})),
            PulseArc("CLK", "low", {"RESET_B": 1, "SET_B": 1, **FUNCTIONAL},
                     _flop_clock_cases("low", {"RESET_B": 1, "SET_B": 1, **FUNCTIONAL})),
            PulseArc("RESET_B", "low", {"SET_B": 1, **FUNCTIONAL},
                     _flop_force_cases("RESET_B", {"SET_B": 1, **FUNCTIONAL})),
            PulseArc("SET_B", "low", {"RESET_B": 1, **FUNCTIONAL},
                     _flop_force_cases("SET_B", {"RESET_B": 1, **FUNCTIONAL})),
        ),
        skews=tuple(SkewArc(pin, "CLK", kind, {other: 1, **FUNCTIONAL},
                            _flop_skew_cases(pin, kind, {other: 1, **FUNCTIONAL}))
                    for pin, other in (("RESET_B", "SET_B"), ("SET_B", "RESET_B"))
                    for kind in ("recovery", "removal")),
        delays=_flop_delays(("Q", "Q_N"), {"RESET_B": 1, "SET_B": 1, **FUNCTIONAL},
                            (("RESET_B", {"SET_B": 1, **FUNCTIONAL}), ("SET_B", {"RESET_B": 1, **FUNCTIONAL}))),
    ),
    "sg13g2_slgcp_1": Cell(
        name="sg13g2_slgcp_1",
        inputs=("CLK", "GATE", "SCE"),
        outputs={"GCLK": "CLK&int_GATE"},
        clock_pins=("CLK",),
        storage={"group": "clock_gating", "kind": "latch_posedge_precontrol", "clock": "CLK",
                 "enable": "GATE", "test": "SCE", "state": "int_GATE"},
        arcs=(
            PulseArc("CLK", "high", {"GATE": 1, "SCE": 0}, _gate_clock_cases("high"), output="GCLK",
                     reference_factor=4),
            PulseArc("CLK", "low", {"SCE": 0}, _gate_clock_cases("low")),
        ),
        skews=_gate_checks(("GATE",)),
        delays=_gate_delays(),
    ),
    "sg13g2_buf_4": Cell(
        name="sg13g2_buf_4",
        inputs=("A",),
        outputs={"X": "A"},
        clock_pins=(),
        storage={"group": "none"},
        delays=(DelayArc("A", "X", "combinational", "positive_unate", {}, _edge_cases("A", "X", False)),),
    ),
    "sg13g2_inv_2": Cell(
        name="sg13g2_inv_2",
        inputs=("A",),
        outputs={"Y": "!A"},
        clock_pins=(),
        storage={"group": "none"},
        delays=(DelayArc("A", "Y", "combinational", "negative_unate", {}, _edge_cases("A", "Y", True)),),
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

CLOCK_PATH = ("sg13g2_buf_4", "sg13g2_inv_2")

CHECK_KINDS = ("setup", "hold")
SKEW_KINDS = ("recovery", "removal")
# Setup and hold of SCE of the clock gate, of D of the flops and of D of sg13g2_dllrq_1 are built
# and tested but not in the plans yet; their sessions did not fit this step's time (signoff/pending).
GATE_CHECKS = _gate_checks()
DATA_CHECKS = {
    "sg13g2_dllrq_1": _latch_data_checks("GATE_N", 0, {"RESET_B": 1}),
    "sg13g2_dfrbp_2": _flop_data_checks({"RESET_B": 1}),
    "sg13g2_dfrbpq_1": _flop_data_checks({"RESET_B": 1}, ("Q",)),
    "sg13g2_sdfbbp_1": _flop_data_checks({"RESET_B": 1, "SET_B": 1, **FUNCTIONAL}),
}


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

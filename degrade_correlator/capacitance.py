"""Input pin capacitance of one cell at one corner, from a single ngspice run.

Each input is measured in every combination of static levels of the other inputs. The charge
its source delivers over a measured ramp and the settling after it, divided by the swing, is the
pin capacitance we write to Liberty.
"""

import itertools
from dataclasses import dataclass
from pathlib import Path

from . import cells, deck, files, ngspice
from .kit import KitError

# A nanosecond settles the internal nodes even at the slow corner. Four move no
# figure by more than 1 %, and that only through floating nodes that leak at 125 C.
SETTLE_PS = 1000.0
LOAD_TEMPLATE = "TIMING_DELAY_7x7ds1"
DIRECTIONS = ("rise", "fall")
SUPPLIES = ("VDD", "VSS")


class CapacitanceError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    pin: str
    levels: tuple

    def name(self, direction):
        words = ["cap", self.pin] + [f"{pin}{level}" for pin, level in self.levels] + [direction]
        return "_".join(words).lower()

    def start(self):
        return dict(self.levels, **{self.pin: 0})


def points(inputs):
    """Every input with every combination of static levels on the others."""
    found = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            found.append(Point(pin, tuple(zip(others, levels))))
    return found


def smallest_load_f(corner):
    templates = [g for g in corner.header.get_groups("lu_table_template") if g.args == [LOAD_TEMPLATE]]
    if len(templates) != 1:
        raise CapacitanceError(f"{corner.liberty}: no {LOAD_TEMPLATE} template to take the load from")
    try:
        index = [float(v) for v in templates[0].get_array("index_2").flatten()]
    except Exception as error:
        raise CapacitanceError(f"{corner.liberty}: cannot read the {LOAD_TEMPLATE} loads: {error}") from None
    if not index or index[0] <= 0:
        raise CapacitanceError(f"{corner.liberty}: {LOAD_TEMPLATE} loads {index} do not start positive")
    return index[0] * corner.capacitance_unit_f


def schedule(inputs, measured, ramp_ps, settle_ps):
    """Edge times of every input and the integration windows of every measured ramp.

    Each point takes five steps of one ramp and one settle: the static levels, the
    precondition rise and fall of the pin, then the measured rise and the measured fall.
    """
    step = ramp_ps + settle_ps
    first = measured[0].start()
    levels = dict(first)
    edges = {pin: [(0.0, first[pin])] for pin in inputs}
    windows = {}
    time = 0.0

    def drive(pin, level):
        if levels[pin] != level:
            edges[pin].append((time, levels[pin]))
            edges[pin].append((time + ramp_ps, level))
            levels[pin] = level
            return True
        return False

    for point in measured:
        # static levels change one pin at a time; simultaneous edges on sg13g2_sdfbbp_1
        # stop ngspice with a time step too small
        for pin, level in point.start().items():
            if drive(pin, level):
                time += ramp_ps
        time += step

        drive(point.pin, 1)
        time += step
        drive(point.pin, 0)
        time += step

        for direction, level in zip(DIRECTIONS, (1, 0)):
            drive(point.pin, level)
            windows[point.name(direction)] = (point.pin, direction, time, time + step)
            time += step
    return edges, windows, time


def deck_text(cell_name, kit, corner, netlist, ports, plan):
    ramp_ps = corner.kit_slews_ps[0] / corner.slew_fraction
    measured = points(plan.inputs)
    edges, windows, stop_ps = schedule(plan.inputs, measured, ramp_ps, SETTLE_PS)
    load = smallest_load_f(corner)

    # Steps of a tenth of the ramp keep every figure within 0.5 % of 0.5 ps steps.
    max_step_ps = min(deck.MAX_STEP_PS, ramp_ps / 10)

    sources = []
    for pin in plan.inputs:
        sources.append(f"v{pin} {pin} 0 pwl(")
        sources += [f"+ {deck.seconds(time)} {level * corner.vdd:g}" for time, level in edges[pin]]
        sources.append("+ )")

    measures = []
    for name, (pin, direction, start, end) in windows.items():
        charge = "q" + name[len("cap"):]
        # ngspice counts a source's current from its positive node through the source,
        # so the charge a rising pin draws comes out negative.
        sign = "-" if direction == "rise" else ""
        measures += [
            f"meas tran {charge} integ i(v{pin}) from={deck.seconds(start)} to={deck.seconds(end)}",
            f"let {name} = {sign}{charge} / swing",
            f"print {name}",
        ]

    text = deck.fill(
        deck.template("capacitance.sp"),
        cell=cell_name,
        corner=corner.name,
        header=deck.header(kit, corner, netlist),
        ports=" ".join(ports),
        loads="\n".join(f"c{pin} {pin} 0 {load:g}" for pin in plan.outputs),
        sources="\n".join(sources),
        step=deck.seconds(1.0),
        stop=deck.seconds(stop_ps),
        max_step=deck.seconds(max_step_ps),
        swing=f"{corner.vdd:g}",
        measures="\n".join(measures),
    )
    return text, windows


def read_figures(output, names):
    """Capacitances in farads; each name must be printed once, readable and positive."""
    try:
        figures = ngspice.values(output, names)
    except ngspice.NgspiceError as error:
        raise CapacitanceError(str(error)) from None
    for name, value in figures.items():
        if not value > 0:
            raise CapacitanceError(f"{name} is not positive: {value:g}")
    return figures


def measure(cell_name, kit, corner, folder, netlist=None, cache=None):
    """Rise and fall capacitance of every input in fF, the means over its states, with their spread."""
    plan = cells.cell(cell_name)
    folder = Path(folder)
    try:
        ports, subcircuit = kit.subcircuit(cell_name, netlist)
    except KitError as error:
        raise CapacitanceError(str(error)) from None
    expected = set(plan.inputs) | set(plan.outputs) | set(SUPPLIES)
    if set(ports) != expected:
        raise CapacitanceError(f"{cell_name}: ports {ports} differ from the plan's {sorted(expected)}")
    if netlist is None:
        ngspice.prepare(folder, kit)
        netlist = f"{cell_name}.spice"
        files.write_text(folder / netlist, subcircuit)

    text, windows = deck_text(cell_name, kit, corner, netlist, ports, plan)
    try:
        if cache is None:
            output = ngspice.run(text, folder, kit, "capacitance")
        else:
            output = cache.run(text, folder, kit, "capacitance", cell_text=subcircuit)
    except ngspice.NgspiceError as error:
        raise CapacitanceError(f"{cell_name} at {corner.name}: {error}") from None
    figures = read_figures(output, list(windows))

    result = {}
    for pin in plan.inputs:
        found = {direction: [] for direction in DIRECTIONS}
        for name, (owner, direction, _, _) in windows.items():
            if owner == pin:
                found[direction].append(figures[name] / 1e-15)
        every = found["rise"] + found["fall"]
        result[pin] = {
            "rise": round(sum(found["rise"]) / len(found["rise"]), 4),
            "fall": round(sum(found["fall"]) / len(found["fall"]), 4),
            "states": len(found["rise"]),
            "min": round(min(every), 4),
            "max": round(max(every), 4),
        }
    return result

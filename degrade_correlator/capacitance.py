"""Input pin capacitance of one cell at one corner, matched to a kit driver's delay.

A kit inverter drives four copies of the cell through the measured pin while the other inputs sit
at each combination of static levels. The same inverter drives a row of plain capacitors beside
them, and the capacitance that gives the inverter the delay it has into the pins is the one we
write, so Miller charge that arrives after the driver's 50 % crossing is not counted.
"""

import itertools
from dataclasses import dataclass
from pathlib import Path

from . import cells, deck, files, ngspice
from .kit import KitError

# A nanosecond settles the internal nodes even at the slow corner. Four moved no fit of
# sg13g2_dfrbp_2 at slow by more than 0.3 %.
SETTLE_PS = 1000.0
LOAD_TEMPLATE = "TIMING_DELAY_7x7ds1"
DIRECTIONS = ("rise", "fall")
SUPPLIES = ("VDD", "VSS")

# Plain capacitors per copy of the pin; the delay between two of them is read on a straight line.
REFERENCES_FF = tuple(step / 4 for step in range(2, 33))


@dataclass(frozen=True)
class Drive:
    """A kit buffer or inverter into copies of the pin, its input ramped at one slew."""
    driver: str
    fanout: int
    slew_ps: float
    references_ff: tuple = ()

    @property
    def inverting(self):
        return self.driver.startswith("sg13g2_inv")

    def output(self):
        return "Y" if self.inverting else "X"


# The matched value grows with the time the pin's edge takes, so the fit drives it from the middle
# of the kit's slews, the second of its pulse-width index (doc/method.md, "Pin capacitance").
DRIVER = "sg13g2_inv_2"
FANOUT = 4


def fit(corner):
    return Drive(DRIVER, FANOUT, corner.kit_slews_ps[1], REFERENCES_FF)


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
    """Edge times of every input and the windows of every measured ramp.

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


def matched_ff(references_ff, delays_ps, delay_ps):
    """The capacitance whose delay, on a straight line between two references, is the one given."""
    if len(references_ff) != len(delays_ps) or len(references_ff) < 2:
        raise CapacitanceError(f"{len(references_ff)} references with {len(delays_ps)} delays")
    for (low, low_delay), (high, high_delay) in zip(zip(references_ff, delays_ps),
                                                    zip(references_ff[1:], delays_ps[1:])):
        if not (high > low and high_delay > low_delay):
            raise CapacitanceError(f"the delay into {high:g} fF ({high_delay:.3f} ps) does not exceed "
                                   f"the delay into {low:g} fF ({low_delay:.3f} ps)")
        if low_delay <= delay_ps <= high_delay:
            return low + (delay_ps - low_delay) / (high_delay - low_delay) * (high - low)
    raise CapacitanceError(f"a delay of {delay_ps:.3f} ps lies outside the references' "
                           f"{delays_ps[0]:.3f} to {delays_ps[-1]:.3f} ps")


def _source(name, node, edges, vdd):
    lines = [f"v{name} {node} 0 pwl("]
    lines += [f"+ {deck.seconds(time)} {level * vdd:g}" for time, level in edges]
    lines.append("+ )")
    return lines


def _instance(name, cell_ports, connections, cell):
    return f"x{name} " + " ".join(connections[port] for port in cell_ports) + f" {cell}"


def _delay_name(window, node):
    return f"{window}_{node}"


def deck_text(cell_name, kit, corner, netlist, ports, driver_ports, plan, pin, drive, levels=None):
    """The deck of one pin: the driver into the copies, and the driver into each reference.

    Levels, where given, keep only the states in which those other inputs sit at them.
    """
    ramp_ps = drive.slew_ps / corner.slew_fraction
    measured = [point for point in points(plan.inputs)
                if point.pin == pin and set((levels or {}).items()) <= set(point.levels)]
    if not measured:
        raise CapacitanceError(f"{cell_name} {pin}: no state holds {levels}")
    edges, windows, stop_ps = schedule(plan.inputs, measured, ramp_ps, SETTLE_PS)
    load = smallest_load_f(corner)
    half = corner.vdd * corner.delay_fraction

    # the references share every step, so the step moves the match little (doc/method.md)
    max_step_ps = min(deck.MAX_STEP_PS, ramp_ps / 10)

    driven = [(time, 1 - level if drive.inverting else level) for time, level in edges[pin]]
    sources = _source("drive", "drive", driven, corner.vdd)
    for other in plan.inputs:
        if other != pin:
            sources += _source(other, other, edges[other], corner.vdd)

    driver = {"A": "drive", drive.output(): "pin", "VDD": "VDD", "VSS": "VSS"}
    circuit = [_instance("driver", driver_ports, driver, drive.driver)]
    for copy in range(drive.fanout):
        connections = {port: port for port in ports}
        connections[pin] = "pin"
        for output in plan.outputs:
            connections[output] = f"{output}_{copy}"
            circuit.append(f"c{output}_{copy} {output}_{copy} 0 {load:g}")
        circuit.append(_instance(f"copy{copy}", ports, connections, cell_name))
    nodes = ["pin"]
    for number, reference_ff in enumerate(drive.references_ff):
        node = f"reference{number}"
        nodes.append(node)
        circuit.append(_instance(f"driver{number}", driver_ports, dict(driver, **{drive.output(): node}),
                                 drive.driver))
        circuit.append(f"c{node} {node} 0 {drive.fanout * reference_ff * 1e-15:g}")

    measures = []
    for window, (_, direction, start, _) in windows.items():
        before = ("fall" if direction == "rise" else "rise") if drive.inverting else direction
        for node in nodes:
            name = _delay_name(window, node)
            measures += [
                f"meas tran {name} trig v(drive) val={half:g} td={deck.seconds(start)} {before}=1 "
                f"targ v({node}) val={half:g} td={deck.seconds(start)} {direction}=1",
                f"print {name}",
            ]

    text = deck.fill(
        deck.template("capacitance.sp"),
        cell=cell_name,
        pin=pin,
        driver=drive.driver,
        fanout=drive.fanout,
        slew=f"{drive.slew_ps:g}",
        corner=corner.name,
        header=deck.header(kit, corner, netlist),
        circuit="\n".join(circuit),
        sources="\n".join(sources),
        step=deck.seconds(1.0),
        stop=deck.seconds(stop_ps),
        max_step=deck.seconds(max_step_ps),
        measures="\n".join(measures),
    )
    return text, windows, nodes


def read_figures(output, names):
    """Delays in seconds; each name must be printed once, readable and positive."""
    try:
        figures = ngspice.values(output, names)
    except ngspice.NgspiceError as error:
        raise CapacitanceError(str(error)) from None
    for name, value in figures.items():
        if not value > 0:
            raise CapacitanceError(f"{name} is not positive: {value:g}")
    return figures


def delays_ps(cell_name, pin, kit, corner, folder, drive, netlist=None, cache=None, levels=None):
    """The driver's delay into the copies of one pin in each window, and into each reference.

    Returns the cell's windows (pin, direction, start, end) and, for each window, the delay into the
    pin followed by the delays into the references, in ps.
    """
    plan = cells.cell(cell_name)
    folder = Path(folder)
    try:
        ports, subcircuit = kit.subcircuit(cell_name, netlist)
        driver_ports, driver_text = kit.subcircuit(drive.driver, netlist)
    except KitError as error:
        raise CapacitanceError(str(error)) from None
    expected = set(plan.inputs) | set(plan.outputs) | set(SUPPLIES)
    if set(ports) != expected:
        raise CapacitanceError(f"{cell_name}: ports {ports} differ from the plan's {sorted(expected)}")
    if set(driver_ports) != {"A", drive.output(), *SUPPLIES}:
        raise CapacitanceError(f"{drive.driver}: ports {driver_ports} are not A, {drive.output()} and the supplies")
    if pin not in plan.inputs:
        raise CapacitanceError(f"{cell_name} has no input {pin}")
    texts = subcircuit if cell_name == drive.driver else subcircuit + driver_text
    if netlist is None:
        ngspice.prepare(folder, kit)
        netlist = f"{cell_name}.{drive.driver}.spice"
        files.write_text(folder / netlist, texts)

    text, windows, nodes = deck_text(cell_name, kit, corner, netlist, ports, driver_ports, plan, pin, drive, levels)
    name = f"capacitance_{pin}"
    try:
        if cache is None:
            output = ngspice.run(text, folder, kit, name)
        else:
            output = cache.run(text, folder, kit, name, cell_text=texts)
        figures = read_figures(output, [_delay_name(window, node) for window in windows for node in nodes])
    except (ngspice.NgspiceError, CapacitanceError) as error:
        raise CapacitanceError(f"{cell_name} {pin} at {corner.name}: {error}") from None
    return windows, {window: [figures[_delay_name(window, node)] / 1e-12 for node in nodes] for window in windows}


def measure(cell_name, kit, corner, folder, netlist=None, cache=None):
    """Rise and fall capacitance of every input in fF, the means over its states, with their spread."""
    drive = fit(corner)
    result = {}
    for pin in cells.cell(cell_name).inputs:
        windows, delays = delays_ps(cell_name, pin, kit, corner, folder, drive, netlist, cache)
        found = {direction: [] for direction in DIRECTIONS}
        for window, (_, direction, _, _) in windows.items():
            try:
                matched = matched_ff(drive.references_ff, delays[window][1:], delays[window][0])
            except CapacitanceError as error:
                raise CapacitanceError(f"{cell_name} {pin} at {corner.name}, {window}: {error}") from None
            found[direction].append(matched)
        every = found["rise"] + found["fall"]
        result[pin] = {
            "rise": round(sum(found["rise"]) / len(found["rise"]), 4),
            "fall": round(sum(found["fall"]) / len(found["fall"]), 4),
            "states": len(found["rise"]),
            "min": round(min(every), 4),
            "max": round(max(every), 4),
        }
    return result

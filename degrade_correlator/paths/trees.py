"""Clock trees of sg13g2_buf_4, sg13g2_inv_2 and sg13g2_slgcp_1 ending on the clock and enable
pins of the release-1 cells, grown from a fixed seed and written as structural Verilog.

The reader takes back only the Verilog this module writes, and finds the pins that the clock
reaches with the number of inversions on the way.
"""

import random
import re
from dataclasses import dataclass
from pathlib import Path

from .. import files

PORT = "clock"
BUFFER = "sg13g2_buf_4"
INVERTER = "sg13g2_inv_2"
GATE = "sg13g2_slgcp_1"

# input and output pin of each stage, and whether it inverts
STAGES = {BUFFER: ("A", "X", False), INVERTER: ("A", "Y", True), GATE: ("CLK", "GCLK", False)}
ROLES = {BUFFER: "buffer", INVERTER: "inverter", GATE: "gate"}

# clock or enable pin of each sink, and its other inputs, tied as the Liberty's when asks
SINKS = {
    "sg13g2_dfrbp_2": ("CLK", {"D": "data", "RESET_B": "reset_n"}, ("Q", "Q_N")),
    "sg13g2_dfrbpq_1": ("CLK", {"D": "data", "RESET_B": "reset_n"}, ("Q",)),
    "sg13g2_sdfbbp_1": ("CLK", {"D": "data", "RESET_B": "reset_n", "SET_B": "set_n", "SCD": "1'b0",
                                "SCE": "1'b0"}, ("Q", "Q_N")),
    "sg13g2_dlhq_1": ("GATE", {"D": "data"}, ("Q",)),
    "sg13g2_dllrq_1": ("GATE_N", {"D": "data", "RESET_B": "reset_n"}, ("Q",)),
}
SINK_ROLES = {"sg13g2_dfrbp_2": "flop", "sg13g2_dfrbpq_1": "flop", "sg13g2_sdfbbp_1": "scanflop",
              "sg13g2_dlhq_1": "latch", "sg13g2_dllrq_1": "latch"}
GATE_SIDES = {"GATE": "enable", "SCE": "1'b0"}
INPUTS = ("clock", "data", "enable", "reset_n", "set_n")

BRANCHES = 3
GATE_SHARE = 0.5


class TreeError(Exception):
    pass


@dataclass(frozen=True)
class Plan:
    """One tree: its name, seed, sink cells in any order, clock gates and most stages to a sink."""

    name: str
    seed: int
    sinks: tuple
    gates: int
    depth: int


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple

    def net(self, pin):
        return dict(self.pins).get(pin)


@dataclass(frozen=True)
class Sink:
    """A pin the clock reaches, with the inversions on its way and the gates it passes."""

    instance: str
    cell: str
    pin: str
    inversions: int
    gated: bool

    @property
    def name(self):
        return f"{self.instance}/{self.pin}"


# the fixed set that CI times, whose cover tests/test_trees.py checks
FIXED = (
    Plan("mixed", 3, ("sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1",
                      "sg13g2_dllrq_1", "sg13g2_dfrbp_2"), gates=1, depth=3),
    Plan("inverted", 5, ("sg13g2_dfrbp_2", "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_dfrbpq_1"),
         gates=0, depth=3),
    Plan("gated", 7, ("sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_dlhq_1"), gates=1, depth=2),
)


def fixed(name):
    for plan in FIXED:
        if plan.name == name:
            return plan
    raise TreeError(f"no tree {name!r} in the fixed set ({', '.join(p.name for p in FIXED)})")


def _split(rng, items, parts):
    cuts = sorted(rng.sample(range(1, len(items)), parts - 1))
    return [items[a:b] for a, b in zip([0] + cuts, cuts + [len(items)])]


def grow(plan):
    """The instances of one tree, stages first, in the order they were grown."""
    unknown = sorted(set(plan.sinks) - set(SINKS))
    if unknown:
        raise TreeError(f"tree {plan.name}: {', '.join(unknown)} is no release-1 sink cell")
    if not plan.sinks or plan.depth < 1 or plan.gates < 0:
        raise TreeError(f"tree {plan.name}: needs a sink, a depth of one stage or more and no negative gate count")
    rng = random.Random(plan.seed)
    sinks = list(plan.sinks)
    rng.shuffle(sinks)
    stages, loads = [], []
    counts = {}
    gates_left = plan.gates

    def named(role):
        counts[role] = counts.get(role, 0) + 1
        return f"{role}{counts[role]}"

    def stage(cell, net):
        given, taken, _ = STAGES[cell]
        output = f"net{len(stages) + 1}"
        pins = ((given, net), (taken, output))
        if cell == GATE:
            pins = pins[:1] + tuple(GATE_SIDES.items()) + pins[1:]
        stages.append(Instance(named(ROLES[cell]), cell, pins))
        return output

    def drive(net, group, depth):
        nonlocal gates_left
        if depth == 0 or (len(group) == 1 and rng.random() < 0.5):
            loads.extend((net, cell) for cell in group)
            return
        kept = rng.randint(0, len(group) - 1)
        loads.extend((net, cell) for cell in group[:kept])
        rest = group[kept:]
        for part in _split(rng, rest, rng.randint(1, min(BRANCHES, len(rest)))):
            if gates_left and rng.random() < GATE_SHARE:
                gates_left -= 1
                cell = GATE
            else:
                cell = rng.choice((BUFFER, INVERTER))
            drive(stage(cell, net), part, depth - 1)

    drive(stage(rng.choice((BUFFER, INVERTER)), PORT), sinks, plan.depth - 1)
    if gates_left:
        raise TreeError(f"tree {plan.name}: seed {plan.seed} placed {plan.gates - gates_left} of {plan.gates} "
                        "clock gates; take another seed")

    instances = list(stages)
    for net, cell in loads:
        clock, sides, outputs = SINKS[cell]
        pins = ((clock, net),) + tuple(sides.items()) + tuple((pin, "") for pin in outputs)
        instances.append(Instance(named(SINK_ROLES[cell]), cell, pins))
    return instances


def verilog(plan, instances):
    nets = sorted({net for i in instances for _, net in i.pins if net.startswith("net")},
                  key=lambda n: int(n[3:]))
    lines = [f"// clock tree {plan.name}, seed {plan.seed}, written by degrade_correlator.paths.trees",
             f"module {plan.name} ({', '.join(INPUTS)});"]
    lines += [f"  input {port};" for port in INPUTS]
    lines += [f"  wire {net};" for net in nets]
    lines.append("")
    for instance in instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins)
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write(plan, folder):
    """Writes FOLDER/NAME.v and returns its path and the instances."""
    instances = grow(plan)
    path = Path(folder) / f"{plan.name}.v"
    files.write_text(path, verilog(plan, instances))
    return path, instances


MODULE = re.compile(r"module (\w+) \(([\w, ]+)\);")
DECLARED = re.compile(r"(input|wire) (\w+);")
PLACED = re.compile(r"(\w+) (\w+) \(((?:\.\w+\([\w']*\)(?:, )?)+)\);")
CONNECTION = re.compile(r"\.(\w+)\(([\w']*)\)")


def read(path):
    """(module name, instances) of a tree written by `write`."""
    path = Path(path)
    text = files.read_text(path, "tree", TreeError)
    module, instances, ended = None, [], False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        where = f"{path}:{number}"
        if not line or line.startswith("//"):
            continue
        if ended:
            raise TreeError(f"{where}: text after endmodule")
        if module is None:
            match = MODULE.fullmatch(line)
            if not match:
                raise TreeError(f"{where}: expected the module line, read {line!r}")
            module = match.group(1)
            continue
        if line == "endmodule":
            ended = True
            continue
        if DECLARED.fullmatch(line):
            continue
        match = PLACED.fullmatch(line)
        if not match:
            raise TreeError(f"{where}: unparsed line {line!r}")
        instances.append(Instance(match.group(2), match.group(1), tuple(CONNECTION.findall(match.group(3)))))
    if module is None or not ended:
        raise TreeError(f"{path}: no whole module")
    names = [i.name for i in instances]
    if len(set(names)) != len(names):
        raise TreeError(f"{path}: an instance name appears twice")
    return module, instances


def sinks(instances, clock_pins, through_gates=True):
    """The pins the clock reaches from its port that `clock_pins` names as (cell, pin) pairs,
    through buffers and inverters, and through clock gates when `through_gates` is set."""
    by_net = {}
    for instance in instances:
        for pin, net in instance.pins:
            by_net.setdefault(net, []).append((instance, pin))
    found, seen = [], set()
    front = [(PORT, 0, False)]
    while front:
        net, inversions, gated = front.pop(0)
        if net in seen:
            raise TreeError(f"net {net} is reached twice; a tree has one path to each pin")
        seen.add(net)
        for instance, pin in sorted(by_net.get(net, []), key=lambda item: (item[0].name, item[1])):
            if (instance.cell, pin) in clock_pins:
                found.append(Sink(instance.name, instance.cell, pin, inversions, gated))
            stage = STAGES.get(instance.cell)
            if stage and pin == stage[0] and (through_gates or instance.cell != GATE):
                output = instance.net(stage[1])
                if output:
                    front.append((output, inversions + stage[2], gated or instance.cell == GATE))
    return found

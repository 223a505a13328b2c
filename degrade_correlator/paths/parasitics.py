"""Wire parasitics of a clock tree from one rule per fan-out, written as SPEF."""

from dataclasses import dataclass
from pathlib import Path

from .. import files
from . import trees


@dataclass(frozen=True)
class Rule:
    """A trunk from the driver to a branch point, and one branch from there to each load."""

    trunk_ff: float
    trunk_ohm: float
    branch_ff: float
    branch_ohm: float

    def capacitance_ff(self, fanout):
        return self.trunk_ff + self.branch_ff * fanout


# about 20 um of trunk and 10 um to each load on Metal2
WIRE = Rule(trunk_ff=3.0, trunk_ohm=10.0, branch_ff=1.5, branch_ohm=5.0)


class ParasiticsError(Exception):
    pass


def clock_nets(instances):
    """{net: (driver, [loads])} of every net on the clock's way, each end as INSTANCE:PIN or the
    port's name."""
    drivers = {trees.PORT: trees.PORT}
    for instance in instances:
        stage = trees.STAGES.get(instance.cell)
        if stage:
            drivers[instance.net(stage[1])] = f"{instance.name}:{stage[1]}"
    loads = {net: [] for net in drivers}
    for instance in instances:
        for pin, net in instance.pins:
            if net in loads and f"{instance.name}:{pin}" != drivers[net]:
                loads[net].append(f"{instance.name}:{pin}")
    empty = sorted(net for net, found in loads.items() if not found)
    if empty:
        raise ParasiticsError(f"clock net {', '.join(empty)} drives nothing")
    return {net: (drivers[net], loads[net]) for net in drivers}


def _number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def spef(module, instances, rule=WIRE):
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{module}"',
        '*DATE "not recorded"',
        '*VENDOR "degrade-correlator"',
        '*PROGRAM "degrade_correlator.paths.parasitics"',
        '*VERSION "1"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        "*PORTS",
        f"{trees.PORT} I",
    ]
    for net, (driver, loads) in clock_nets(instances).items():
        branch = f"{net}:1"
        lines += ["", f"*D_NET {net} {_number(rule.capacitance_ff(len(loads)))}", "*CONN"]
        lines.append(f"*P {driver} I" if driver == trees.PORT else f"*I {driver} O")
        lines += [f"*I {load} I" for load in loads]
        lines += ["*CAP", f"1 {branch} {_number(rule.trunk_ff)}"]
        lines += [f"{n} {load} {_number(rule.branch_ff)}" for n, load in enumerate(loads, 2)]
        lines += ["*RES", f"1 {driver} {branch} {_number(rule.trunk_ohm)}"]
        lines += [f"{n} {branch} {load} {_number(rule.branch_ohm)}" for n, load in enumerate(loads, 2)]
        lines.append("*END")
    return "\n".join(lines) + "\n"


def write(module, instances, folder, rule=WIRE):
    path = Path(folder) / f"{module}.spef"
    files.write_text(path, spef(module, instances, rule))
    return path

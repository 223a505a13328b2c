"""Rewrites the probes of the made-up results here so that each table reads back what its probes hold.

The results reader checks every delay and skew table against its own probes, so a made-up table
needs made-up probes that agree with it. Each delay table's worst probe is the bilinear value at
the point it names, with a direct figure 0.05 ps below it. Each recovery, removal, setup and hold
table gets one probe per axis at the middle of the axis's last interval, on the other axis's last
line, with a direct figure 0.5 ps below the line's value. Each pulse-width table over slew and load
gets a slew probe in the middle of the last slew interval on the first load, a load probe in the
middle of the last load interval on the last slew and a centre probe in the last cell, each 0.5 ps
below the bilinear value there, a slew probe that became the point at the second slew and last
load, and one that settled the interval the second slew split later, whose figures no longer read
back. A knee, a midpoint and a centre that added its line stand for the probes that are not read
back. Run from the project's top folder:
PYTHONPATH=. python tests/cases/liberty_writer/probes.py
"""

import json
from pathlib import Path

from degrade_correlator import tables

FOLDER = Path(__file__).parent


def delay_probes(arc):
    for name, check in arc["checks"].items():
        worst = check["worst"]
        value = tables.interpolate_2d(arc["slews_ps"], arc["loads_ff"], arc["tables"][name]["values_ps"],
                                      worst["slew_ps"], worst["load_ff"])
        worst.update(direct_ps=round(value - 0.05, 4), interpolated_ps=round(value, 4), error_ps=0.05)


def skew_probes(arc):
    xs, ys, values = arc["constrained_slews_ps"], arc["related_slews_ps"], arc["values_ps"]
    checks = []
    for axis, index in (("x", xs), ("y", ys)):
        a, b = index[-2], index[-1]
        middle = round((a + b) / 2, 3)
        if axis == "x":
            point = (middle, ys[-1])
            value = values[-2][-1] + (values[-1][-1] - values[-2][-1]) * (middle - a) / (b - a)
        else:
            point = (xs[-1], middle)
            value = values[-1][-2] + (values[-1][-1] - values[-1][-2]) * (middle - a) / (b - a)
        checks.append({"axis": axis, "constrained_ps": point[0], "related_ps": point[1],
                       "direct_ps": round(value - 0.5, 4), "interpolated_ps": round(value, 4), "error_ps": 0.5})
    arc["checks"] = checks


def pulse_probes(arc):
    slews, loads, widths = arc["slews_ps"], arc["loads_ff"], arc["widths_ps"]
    last_slew = round((slews[-2] + slews[-1]) / 2, 3)
    last_load = round((loads[-2] + loads[-1]) / 2, 3)
    first_slew = round((slews[0] + slews[1]) / 2, 3)
    first_load = round((loads[0] + loads[1]) / 2, 3)

    def figures(kind, slew, load, direct, interpolated, added, intervals):
        return {"kind": kind, "slew_ps": slew, "load_ff": load, **intervals, "direct_ps": round(direct, 4),
                "interpolated_ps": round(interpolated, 4), "error_ps": round(interpolated - direct, 4),
                "tolerance_ps": round(0.5 * max(0.05 * direct, 2.0), 4), "added": added}

    def between(kind, slew, load, miss, intervals, added=False):
        value = tables.interpolate_2d(slews, loads, widths, slew, load)
        return figures(kind, slew, load, value - miss, value, added, intervals)

    def on_point(kind, row, column, miss, intervals):
        value = widths[row][column]
        return figures(kind, slews[row], loads[column], value, value + miss, True, intervals)

    last = {"slew_interval_ps": slews[-2:], "load_interval_ff": loads[-2:]}
    arc["checks"] = [
        on_point("knee", 1, 0, 3.0, {}),
        between("midpoint", first_slew, loads[-1], 40.0, {}),
        between("slew", last_slew, loads[0], 0.5, {"slew_interval_ps": slews[-2:]}),
        between("load", slews[-1], last_load, 0.5, {"load_interval_ff": loads[-2:]}),
        between("centre", last_slew, last_load, 0.5, last),
        on_point("slew", 1, len(loads) - 1, 4.0, {"slew_interval_ps": [slews[0], slews[2]]}),
        between("centre", first_slew, first_load, 30.0,
                {"slew_interval_ps": slews[:2], "load_interval_ff": loads[:2]}, added=True),
        between("slew", round((slews[0] + slews[2]) / 2 + 0.5, 3), loads[0], 9.0,
                {"slew_interval_ps": [slews[0], slews[2]]}),
    ]


def dump(value, depth=0):
    """JSON with one space a level and each list of plain values on one line, as the delay files are laid out."""
    inner = " " * (depth + 1)
    if isinstance(value, dict) and value:
        items = [f"{inner}{json.dumps(key)}: {dump(item, depth + 1)}" for key, item in value.items()]
        return "{\n" + ",\n".join(items) + "\n" + " " * depth + "}"
    if isinstance(value, list) and any(isinstance(item, (dict, list)) for item in value):
        items = [f"{inner}{dump(item, depth + 1)}" for item in value]
        return "[\n" + ",\n".join(items) + "\n" + " " * depth + "]"
    return json.dumps(value)


def main():
    for path in sorted(FOLDER.glob("*/*.json")):
        results = json.loads(path.read_text())
        for arc in results.get("delay", []):
            delay_probes(arc)
        for arc in results.get("recovery_removal", []) + results.get("setup_hold", []):
            skew_probes(arc)
        for arc in results.get("pulse_width", []):
            if "loads_ff" in arc:
                pulse_probes(arc)
        text = dump(results) if "delay" in results else json.dumps(results, indent=1)
        path.write_text(text + "\n")


if __name__ == "__main__":
    main()

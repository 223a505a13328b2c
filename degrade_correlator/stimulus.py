"""Input waveforms for one case: the writes that set the state, then the tested pulse.

Every edge is a straight ramp whose 20 % to 80 % time is the slew, so it lasts slew divided by
the share of the swing between the slew thresholds. A pulse's width is the time between the
50 % crossings of its two edges, never its flat top.
"""

from dataclasses import dataclass

# time between writes; the session checks that each write has settled
GAP_PS = 500.0
FAR_PS = 1.0e6
WIDTH_TOLERANCE_PS = 0.01


class StimulusError(Exception):
    pass


@dataclass(frozen=True)
class Edge:
    time_ps: float
    level: int
    ramp_ps: float
    factor: int = 0

    def start(self, width_ps):
        """Ramp start for a searched width or skew, which moves the edge by factor times it."""
        return self.time_ps + self.factor * width_ps


@dataclass(frozen=True)
class Timeline:
    start: dict
    edges: dict
    pin: str
    level: str
    ramp_ps: float
    open_ps: float
    launch: str

    def launch_ps(self, width_ps):
        """Time of the launching edge's 50 % crossing."""
        return self.open_ps + self.ramp_ps / 2 + (width_ps if self.launch == "close" else 0.0)

    def close_end_ps(self, width_ps):
        return self.open_ps + width_ps + self.ramp_ps


def ramp_ps(slew_ps, corner):
    return slew_ps / corner.slew_fraction


def floor_ps(slew_ps, corner):
    """Full-swing width: the narrowest pulse whose edges still have the table's slew."""
    return ramp_ps(slew_ps, corner)


def _writes(cell, case, corner):
    """Edges of the writes that set the state, 500 ps apart at the kit's smallest slew."""
    missing = set(cell.inputs) - set(case.start)
    if missing:
        raise StimulusError(f"{cell.name} {case.name}: no start level for {', '.join(sorted(missing))}")
    setup_ramp = ramp_ps(corner.kit_slews_ps[0], corner)
    edges = {pin: [] for pin in cell.inputs}
    current = dict(case.start)
    for number, (pin, level) in enumerate(case.writes, start=1):
        if current[pin] == level:
            raise StimulusError(f"{cell.name} {case.name}: write {number} leaves {pin} at {level}")
        edges[pin].append(Edge(GAP_PS * number, level, setup_ramp))
        current[pin] = level
    return edges


def timeline(cell, arc, case, slew_ps, corner):
    levels = case.levels_before_pulse()
    resting = 0 if arc.level == "high" else 1
    if levels.get(arc.pin) != resting:
        raise StimulusError(f"{cell.name} {case.name}: {arc.pin} is not {resting} before a {arc.level} pulse")
    edges = _writes(cell, case, corner)
    test_ramp = ramp_ps(slew_ps, corner)
    open_ps = GAP_PS * (len(case.writes) + 1)
    edges[arc.pin].append(Edge(open_ps, 1 - resting, test_ramp))
    edges[arc.pin].append(Edge(open_ps, resting, test_ramp, factor=1))
    return Timeline(dict(case.start), {p: tuple(e) for p, e in edges.items()}, arc.pin, arc.level,
                    test_ramp, open_ps, case.launch)


def points(start_level, edges, width_ps, vdd):
    """Piecewise-linear corners (ps, V) of one pin for a given pulse width."""
    result = [(0.0, start_level * vdd)]
    level = start_level
    for edge in edges:
        begin = edge.start(width_ps)
        if begin < result[-1][0]:
            raise StimulusError(f"edge at {begin:.3f} ps does not follow the previous corner at {result[-1][0]:.3f} ps")
        result.append((begin, level * vdd))
        result.append((begin + edge.ramp_ps, edge.level * vdd))
        level = edge.level
    return result


def crossings(corners, threshold):
    """Times at which a piecewise-linear waveform crosses a level, with the sense of each crossing."""
    found = []
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if (v0 - threshold) * (v1 - threshold) < 0 or (v1 == threshold and v0 != threshold):
            found.append((t0 + (threshold - v0) * (t1 - t0) / (v1 - v0), "rise" if v1 > v0 else "fall"))
    return found


def measured_width(line, width_ps, vdd, fraction=0.5):
    """Width of the tested pulse between its 50 % crossings, taken from the built waveform."""
    corners = points(line.start[line.pin], line.edges[line.pin], width_ps, vdd)
    after = [(t, sense) for t, sense in crossings(corners, fraction * vdd) if t >= line.open_ps]
    if len(after) != 2:
        raise StimulusError(f"the pulse on {line.pin} crosses {fraction:.0%} {len(after)} times, not twice")
    (t_open, open_sense), (t_close, close_sense) = after
    if open_sense != ("rise" if line.level == "high" else "fall") or open_sense == close_sense:
        raise StimulusError(f"the pulse on {line.pin} has edges {open_sense} then {close_sense}")
    return t_close - t_open


def check(line, width_ps, vdd, fraction=0.5):
    """Refuses a built pulse whose width between crossings is not the width asked for."""
    if width_ps < line.ramp_ps - 1e-9:
        raise StimulusError(f"{width_ps:.3f} ps is narrower than the full-swing width {line.ramp_ps:.3f} ps")
    measured = measured_width(line, width_ps, vdd, fraction)
    if abs(measured - width_ps) > WIDTH_TOLERANCE_PS:
        raise StimulusError(f"pulse on {line.pin} measures {measured:.4f} ps where {width_ps:.4f} ps was asked")
    return measured


def slot_count(lines):
    """Edges per pin that a session must provide for, over all its timelines."""
    counts = {}
    for line in lines:
        for pin, edges in line.edges.items():
            counts[pin] = max(counts.get(pin, 0), len(edges))
    return counts


def slot_values(line, counts):
    """Parameter values of every edge slot for one timeline; unused slots sit far past the run."""
    values = {}
    for pin, count in counts.items():
        edges = list(line.edges.get(pin, ()))
        level = line.start[pin]
        values[f"{pin}_v0"] = level
        for slot in range(1, count + 1):
            if slot <= len(edges):
                edge = edges[slot - 1]
                level = edge.level
                values.update({f"{pin}_t{slot}": edge.time_ps, f"{pin}_f{slot}": edge.factor,
                               f"{pin}_r{slot}": edge.ramp_ps, f"{pin}_v{slot}": level})
            else:
                values.update({f"{pin}_t{slot}": FAR_PS * slot, f"{pin}_f{slot}": 0,
                               f"{pin}_r{slot}": 1.0, f"{pin}_v{slot}": level})
    return values


def source_lines(counts):
    """One PWL source per input pin, its corners written in the slot parameters."""
    lines = []
    for pin, count in counts.items():
        corners = [f"0 {{{pin}_v0*vdd}}"]
        for slot in range(1, count + 1):
            start = f"{pin}_t{slot}*1p+{pin}_f{slot}*w"
            corners.append(f"{{{start}}} {{{pin}_v{slot - 1}*vdd}}")
            corners.append(f"{{{start}+{pin}_r{slot}*1p}} {{{pin}_v{slot}*vdd}}")
        lines.append(f"v{pin} {pin} 0 pwl(" + " ".join(corners) + ")")
    return lines


# skew bracket: both full ramps and this many nominal delays on either side of zero
SKEW_DELAYS = 3
# the timeline leaves room for a nominal delay up to this; the session refuses a longer one
NOMINAL_CAP_PS = 700.0
# least time from the slot after the last write to the related edge (doc/method.md, quiet time)
QUIET_PS = 2193.0


@dataclass(frozen=True)
class SkewTimeline:
    start: dict
    edges: dict
    pin: str
    related: str
    kind: str
    ramp_ps: float
    related_ramp_ps: float
    related_ps: float
    release_ps: float
    factor: int
    launch: str
    edge: int = 1
    related_edge: int = 1

    def span_ps(self, nominal_ps):
        """Half-width of the cold bracket, which spans both signs."""
        return self.ramp_ps + self.related_ramp_ps + SKEW_DELAYS * nominal_ps

    def release_mid_ps(self, skew_ps):
        return self.release_ps + self.factor * skew_ps + self.ramp_ps / 2

    def related_mid_ps(self):
        return self.related_ps + self.related_ramp_ps / 2

    def launch_ps(self, skew_ps):
        return self.release_mid_ps(skew_ps) if self.launch == "release" else self.related_mid_ps()

    def first_ps(self, skew_ps):
        return min(self.release_ps + self.factor * skew_ps, self.related_ps)

    def last_ps(self, skew_ps):
        return max(self.release_ps + self.factor * skew_ps + self.ramp_ps, self.related_ps + self.related_ramp_ps)


def skew_timeline(cell, arc, case, slew_ps, related_slew_ps, corner, quiet_ps=QUIET_PS):
    """Writes, then the tested edge of arc.pin and the related edge at a signed skew.

    The release edge sits at skew zero when both 50 % crossings coincide, and moves by the
    searched skew: earlier for recovery, later for removal.
    """
    levels = case.levels_before_pulse()
    if levels.get(arc.pin) != 1 - arc.edge or levels.get(arc.related) != 1 - arc.related_edge:
        raise StimulusError(f"{cell.name} {case.name}: {arc.pin} is not {1 - arc.edge} or {arc.related} "
                            f"is not {1 - arc.related_edge} before the test")
    if case.launch not in ("release", "related"):
        raise StimulusError(f"{cell.name} {case.name}: launch {case.launch!r} is neither release nor related")
    edges = _writes(cell, case, corner)
    release_ramp = ramp_ps(slew_ps, corner)
    related_ramp = ramp_ps(related_slew_ps, corner)
    room = max(quiet_ps, 2 * release_ramp + related_ramp + SKEW_DELAYS * NOMINAL_CAP_PS)
    related_ps = GAP_PS * (len(case.writes) + 1) + room
    release_ps = related_ps + related_ramp / 2 - release_ramp / 2
    factor = -1 if arc.leads else 1
    edges[arc.related].append(Edge(related_ps, arc.related_edge, related_ramp))
    edges[arc.pin].append(Edge(release_ps, arc.edge, release_ramp, factor=factor))
    return SkewTimeline(dict(case.start), {p: tuple(e) for p, e in edges.items()}, arc.pin, arc.related,
                        arc.kind, release_ramp, related_ramp, related_ps, release_ps, factor, case.launch,
                        arc.edge, arc.related_edge)


def measured_skew(line, skew_ps, vdd, fraction=0.5):
    """Signed skew between the 50 % crossings of the built release and related edges."""
    found = {}
    for pin, wanted in ((line.pin, "rise" if line.edge else "fall"),
                        (line.related, "rise" if line.related_edge else "fall")):
        corners = points(line.start[pin], line.edges[pin], skew_ps, vdd)
        moving = [t for t, sense in crossings(corners, fraction * vdd) if sense == wanted]
        if not moving:
            raise StimulusError(f"{pin} never {'rises' if wanted == 'rise' else 'falls'} through {fraction:.0%}")
        found[pin] = moving[-1]
    return line.factor * (found[line.pin] - found[line.related])


def check_skew(line, skew_ps, vdd, fraction=0.5):
    """Refuses a built pair of edges whose skew is not the one asked for."""
    measured = measured_skew(line, skew_ps, vdd, fraction)
    if abs(measured - skew_ps) > WIDTH_TOLERANCE_PS:
        raise StimulusError(f"{line.pin} to {line.related} measures {measured:.4f} ps where {skew_ps:.4f} ps was asked")
    return measured

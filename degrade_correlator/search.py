"""Pulse-width searches of one cell at one corner, run as rounds of one ngspice session.

Each round's control commands hold one bisection per search. Every trial prints what it
measured, and we judge each trial again here from those figures, so a search is only
accepted when our own judge and the deck agree on every trial.
"""

import re
from dataclasses import dataclass, field, replace

from . import capacitance, deck, ngspice, stimulus

# pass criteria
PEAK_SHARE = 0.9
SETTLED_SHARE = 0.1
PUSHOUT_FACTOR = 1.1
# settle windows in nominal delays: the short one holds for an arc once its check agrees (R17)
SETTLE_FACTOR = 3
LONG_SETTLE_FACTOR = 5
CHECK_STEP_PS = 1.0
REFERENCE_FACTOR = 2

# bracket around a prediction, sized from how far the committed probes missed theirs (doc/method.md)
MARGIN = 0.0
MARGIN_ABSOLUTE_PS = 0.5
RESOLUTION_RELATIVE = 0.0025
RESOLUTION_ABSOLUTE_PS = 0.25
WIDEN_LIMIT = 10
TRIAL_LIMIT = 40
NOMINAL_WIDTH_PS = 2000.0
NOMINAL_WINDOW_PS = 3000.0
PRINT_STEP_PS = 1.0

CRITERIA = ("no_switch", "peak", "pushout", "glitch")
# a figure this close to its limit, relative, is a tie at the printed digits
TIE = 1e-9

# a secant step within one resolution of an end moves to this share of it, so that one trial closes
# the bracket when the estimate was right
CLOSE = 0.95
EXCESS_FLOOR = 1e-6

# skew bisection: the bound on recovery and removal is absolute, so the step is too
SKEW_MARGIN = 0.0
SKEW_MARGIN_ABSOLUTE_PS = 1.0
SKEW_RESOLUTION_PS = 0.5
FIELD = re.compile(r"(\w+)=(\S*)")

# the shared stretch ends this long before the earliest tested edge of the bracket
STRETCH_MARGIN_PS = 20.0
# a full run that flips a final end moves the bracket by this share of the resolution
CONFIRM_STEP = 0.99
TAIL_DECK = "tail.sp"
STRETCH_IC = "stretch.ic"
IC_PER_LINE = 8


class SearchError(Exception):
    pass


@dataclass
class Search:
    number: int
    arc: object
    case: object
    slew_ps: float
    line: object
    prediction_ps: float = 0.0
    follows: tuple = ()
    related_slew_ps: float = None
    weights: tuple = ()
    resolution_ps: float = SKEW_RESOLUTION_PS
    settle_factor: int = SETTLE_FACTOR
    max_step_ps: float = deck.MAX_STEP_PS
    load_ff: float = None
    settled: bool = False

    @property
    def kind(self):
        return "skew" if isinstance(self.line, stimulus.SkewTimeline) else "width"

    @property
    def label(self):
        if self.kind == "skew":
            return (f"{self.arc.name} {self.case.name} slew {self.slew_ps:g} ps "
                    f"related slew {self.related_slew_ps:g} ps{' settled' if self.settled else ''}")
        return f"{self.arc.name} {self.case.name} slew {self.slew_ps:g} ps"


@dataclass
class Trial:
    number: int
    phase: int
    width_ps: float
    passed: bool
    criterion: str
    figures: dict


@dataclass
class Outcome:
    search: Search
    width_ps: float
    failing_ps: float
    criterion: str
    trials: list = field(default_factory=list)
    span_ps: float = None


def _name(pin):
    return pin.lower()


def _switching(case):
    return [pin for pin in case.after if case.after[pin] != case.before[pin]]


def roles(case):
    """Each judged output of a case with its role: switch, pulse or quiet, and whether it must
    also stay on its rail once it got there."""
    switching = _switching(case)
    found = {}
    for pin in case.after:
        if pin in switching:
            found[pin] = ("switch", pin in case.quiet)
        elif pin in case.pulses:
            found[pin] = ("pulse", False)
        elif pin in case.quiet:
            found[pin] = ("quiet", True)
    return found


def figure_names(case):
    """The figures a trial prints for each judged output."""
    names = {}
    for pin, (role, glitch) in roles(case).items():
        keys = ["ve", "vb"] + (["pk", "dq"] if role != "quiet" else []) + (["gl"] if glitch else [])
        names[_name(pin)] = keys
    return names


def _slots(line, counts):
    """Each input pin's slots as (start, factor, ramp, level before, level after), in ps."""
    values = stimulus.slot_values(line, counts)
    found = {}
    for pin, count in counts.items():
        found[pin] = [(values[f"{pin}_t{slot}"], values[f"{pin}_f{slot}"], values[f"{pin}_r{slot}"],
                       values[f"{pin}_v{slot - 1}"], values[f"{pin}_v{slot}"]) for slot in range(1, count + 1)]
    return values, found


def _writes_per_pin(line):
    """Edges of each pin before its tested edges: the writes, which every trial of a search shares."""
    tested = {line.pin: 1 if isinstance(line, stimulus.SkewTimeline) else 2}
    if isinstance(line, stimulus.SkewTimeline):
        tested[line.related] = 1
    return {pin: len(edges) - tested.get(pin, 0) for pin, edges in line.edges.items()}


def _earliest_ps(line):
    """The earliest a tested edge can start over every bracket the search may try."""
    if isinstance(line, stimulus.SkewTimeline):
        widest = line.span_ps(stimulus.NOMINAL_CAP_PS)
        return min(line.first_ps(-widest), line.first_ps(widest))
    return line.open_ps


def _vectors(line, counts, vdd, shifted=False, indent="  ", loads=()):
    """Nutmeg lines that set every source's PWL vector for the trial's w, by alter and without a
    new parse, and each given output's load. A shifted vector starts at the stretch's end tstr,
    holding the level the writes left."""
    values, slots = _slots(line, counts)
    writes = _writes_per_pin(line)
    earliest = _earliest_ps(line) - STRETCH_MARGIN_PS
    lines = []
    for pin, pin_slots in slots.items():
        name = f"{'qv' if shifted else 'pv'}_{_name(pin)}"
        skip = writes.get(pin, 0) if shifted else 0
        for start, factor, ramp, _, _ in pin_slots[:writes.get(pin, 0)]:
            if factor or start + ramp >= earliest:
                raise SearchError(f"{line.pin}: a write of {pin} ends at {start + ramp:.3f} ps, after the "
                                  f"earliest stretch end {earliest:.3f} ps")
        corners = [("0", f"{values[f'{pin}_v{skip}'] * vdd:.6g}")]
        shift = " - tstr" if shifted else ""
        for start, factor, ramp, before, after in pin_slots[skip:]:
            moving = f" + {factor}*w" if factor else ""
            corners.append((f"{deck.seconds(start)}{moving}{shift}", f"{before * vdd:.6g}"))
            corners.append((f"{deck.seconds(start + ramp)}{moving}{shift}", f"{after * vdd:.6g}"))
        lines.append(f"let {name} = vector({2 * len(corners)})")
        for index, (time, value) in enumerate(corners):
            lines.append(f"let {name}[{2 * index}] = {time}")
            lines.append(f"let {name}[{2 * index + 1}] = {value}")
        lines.append(f"alter @v{_name(pin)}[pwl] = {name}")
    for pin, farads in loads:
        lines.append(f"alter cload_{_name(pin)} = {farads:.6g}")
    return "\n".join(indent + text for text in lines)


def _minimum(terms):
    """A nutmeg expression for the least of several expressions."""
    found = terms[0]
    for term in terms[1:]:
        found = f"(({found})*(({found}) lt ({term})) + ({term})*(({found}) ge ({term})))"
    return found


def _stretch(search, corner, counts, nodes, key, loads=()):
    """The lines that run the stretch before the tested edges once, keep every node voltage at its
    end for the tail circuit, and set the sources for a full or a resumed trial."""
    line = search.line
    if isinstance(line, stimulus.SkewTimeline):
        release = lambda skew: f"({deck.seconds(line.release_ps)} + {line.factor}*{skew})"
        related = deck.seconds(line.related_ps)
        first = _minimum([release("w"), related])
        bracket_first = _minimum([release("ga"), release("gb"), release("w"), related])
    else:
        first = bracket_first = "topen"
    # A settled search hands the voltages over as a nodeset, so the tail's operating point starts
    # from them and settles to the held state instead of keeping them.
    card = ".nodeset" if search.settled else ".ic"
    dump = []
    if nodes:
        dump = [f"      let icv{index} = v({node})[last]" for index, node in enumerate(nodes)]
        for start in range(0, len(nodes), IC_PER_LINE):
            chunk = " ".join(f"v({node})=$&icv{index}" for index, node in
                             list(enumerate(nodes))[start:start + IC_PER_LINE])
            dump.append(f"      echo {card} {chunk} {'>' if start == 0 else '>>'} {STRETCH_IC}")
    return deck.fill(
        deck.template("stretch.sp"),
        first=first,
        bracket_first=bracket_first,
        margin=deck.seconds(STRETCH_MARGIN_PS),
        key=key,
        print_step=deck.seconds(PRINT_STEP_PS),
        max_step=deck.seconds(search.max_step_ps),
        full_vectors=_vectors(line, counts, corner.vdd, indent="      ", loads=loads),
        tail_vectors=_vectors(line, counts, corner.vdd, shifted=True, indent="    ", loads=loads),
        dump="\n".join(dump),
        tail=TAIL_DECK,
    ).rstrip("\n")


def _full_rule(search, nodes):
    """When a trial runs in full: always without the nodes to resume from, else the reference of a
    skew search, the full-swing width, every confirming run, and any trial that can close the bracket."""
    if search.settled:
        if not nodes:
            raise SearchError(f"{search.label}: a settled search needs the nodes to resume from")
        return "0"
    if not nodes:
        return "1"
    closing = "((ph eq 3) + (ph eq 5))*(((w - lo) le res*1.00001) + ((hi - w) le res*1.00001))"
    if search.kind == "skew":
        return f"(ph eq 6) + (ph eq 0) + {closing}"
    return f"(ph eq 6) + (w le floor*1.000001) + {closing}"


def stretch_keys(searches, counts):
    """One key per stretch: width searches whose sources agree up to their opening edge share one."""
    keys, found = {}, {}
    for item in searches:
        line = item.line
        if item.kind == "skew":
            found[item.number] = len(keys) + 1
            keys[("skew", item.number)] = found[item.number]
            continue
        _, slots = _slots(line, counts)
        writes = _writes_per_pin(line)
        identity = (line.open_ps, item.load_ff) + tuple((pin, tuple(pin_slots[:writes.get(pin, 0)])) for pin, pin_slots
                                          in sorted(slots.items()))
        found[item.number] = keys.setdefault(identity, len(keys) + 1)
    return found


def origin(search):
    """Where a search's prediction comes from: earlier searches of its round, the table, or nowhere."""
    if search.weights or search.follows:
        return "followed"
    if search.prediction_ps is not None and (search.kind == "skew" or search.prediction_ps > 0):
        return "table"
    return "cold"


def _prediction(search):
    """Nutmeg expressions for the predicted width or skew in seconds, and whether there is one."""
    at = search.slew_ps
    skew = search.kind == "skew"
    if search.weights:
        terms = " + ".join(f"{weight:.9g}*r{number}" for number, weight in search.weights)
        return f"({terms})", "*".join(f"k{number}" for number, _ in search.weights)
    if search.follows:
        if len(search.follows) == 1:
            (previous, _), = search.follows
            if skew:
                return f"r{previous}", f"k{previous}"
            return f"r{previous}*(r{previous} gt 0)", "1"
        (first, first_at), (second, second_at) = search.follows
        slope = (at - second_at) / (second_at - first_at)
        if skew:
            return f"(r{second} + (r{second} - r{first})*{slope:.9g})", f"k{first}*k{second}"
        return f"(r{second} + (r{second} - r{first})*{slope:.9g})*(r{first} gt 0)*(r{second} gt 0)", "1"
    if search.prediction_ps is not None and (skew or search.prediction_ps > 0):
        return deck.seconds(search.prediction_ps), "1"
    return "0", "0"


def _rail_deviation(pin, level, vdd, start):
    """Measures gl, the furthest the output strays from the rail of level after start."""
    name = _name(pin)
    if level == 0:
        return [f"  meas tran gl_{name} max v({pin}) from={start} to=$tev"]
    return [f"  meas tran gm_{name} min v({pin}) from={start} to=$tev",
            f"  let gl_{name} = {vdd:.6g} - gm_{name}"]


def _judge_blocks(case, vdd, vmid):
    measures, collect, report, settled, passes, pushout, init, keep = [], [], [], [], [], [], [], []
    delayed = []
    rail = SETTLED_SHARE * vdd
    for pin, (role, glitch) in roles(case).items():
        name = _name(pin)
        keys = figure_names(case)[name]
        before = case.before[pin]
        final = case.after[pin]
        measures += [
            f"  meas tran ve_{name} find v({pin}) at=$tev",
            f"  meas tran vb_{name} find v({pin}) at=$tfv",
        ]
        if role in ("switch", "pulse"):
            rising = final == 1 if role == "switch" else before == 0
            extreme = "max" if rising else "min"
            if role == "switch":
                reached = f"ve_{name} {'gt' if rising else 'lt'} {vmid:.6g}"
                crossing = "cross=LAST"
            else:
                reached = f"pk_{name} {'gt' if rising else 'lt'} {vmid:.6g}"
                crossing = f"{'rise' if rising else 'fall'}=1"
            measures += [
                f"  meas tran pk_{name} {extreme} v({pin}) from=$tlv to=$tev",
                f"  let sw_{name} = {reached}",
                f"  let dq_{name} = -1",
                f"  if sw_{name} eq 1",
                f"    meas tran tq_{name} when v({pin})={vmid:.6g} {crossing} from=$tlv to=$tev",
                f"    let dq_{name} = tq_{name} - tl",
                "  end",
            ]
            peak = f"(pk_{name} ge {PEAK_SHARE * vdd:.6g})" if rising else f"(pk_{name} le {(1 - PEAK_SHARE) * vdd:.6g})"
            end_level = final if role == "switch" else before
            end = f"(ve_{name} gt {vmid:.6g})" if end_level == 1 else f"(ve_{name} lt {vmid:.6g})"
            passes.append(f"{end}*{peak}")
            pushout.append(f"(dq_{name} le {PUSHOUT_FACTOR}*dref_{name})")
            delayed.append(name)
            init.append(f"let dref_{name} = 1")
            keep.append(f"      let dref_{name} = dq_{name}")
            if glitch:
                edge = "fall" if final == 0 else "rise"
                target = rail if final == 0 else vdd - rail
                measures += [f"  let gl_{name} = 0",
                             f"  if ({peak}) eq 1",
                             f"    meas tran tr_{name} when v({pin})={target:.6g} {edge}=1 from=$tlv to=$tev",
                             f"    set trv_{name} = \"$&tr_{name}\""]
                measures += ["  " + line for line in _rail_deviation(pin, final, vdd, f"$trv_{name}")]
                measures += ["  end"]
        else:
            end = f"(ve_{name} gt {vmid:.6g})" if final == 1 else f"(ve_{name} lt {vmid:.6g})"
            passes.append(end)
            measures += _rail_deviation(pin, final, vdd, "$tfv")
        if glitch:
            passes.append(f"(gl_{name} le {rail:.6g})")
        measures += [f'  set {k}_{name}v = "$&{k}_{name}"' for k in keys]
        collect += [f"  let {k}_{name} = ${k}_{name}v" for k in keys]
        report.append(" ".join(f"{name}_{k}=$&{k}_{name}" for k in keys))
        if before == 0:
            settled.append(f"(vb_{name} le {rail:.6g})")
        else:
            settled.append(f"(vb_{name} ge {vdd - rail:.6g})")
    return {
        "measures": "\n".join(measures),
        "collect": "\n".join(collect),
        "report": " ".join(report),
        "settled": "*".join(settled) or "1",
        "passes": "*".join(passes) or "1",
        "pushout": "*".join(pushout) or "1",
        "reference_init": "\n".join(init),
        "reference_keep": "\n".join(keep),
        "margin": _margin(delayed, "*".join(passes) or "1"),
    }


def _margin(delayed, passes):
    """Nutmeg lines for mg, the log of the largest delay excess over its reference against the
    pushout limit's excess, and mv, which is 1 where every other criterion passes, every delayed
    output switched and the excess is above zero, so that mg alone decides the trial.

    The delay rises roughly exponentially as the searched value shrinks towards the capture
    failing, so the log of the excess is close to a straight line there and a secant on it lands
    near the root. Where the delay is still at or below its reference there is no such line.
    """
    if not delayed:
        return "  let mg = -1\n  let mv = 0"
    lines = [f"  let ex = dq_{delayed[0]}/dref_{delayed[0]} - 1"]
    for name in delayed[1:]:
        lines += [f"  let et = dq_{name}/dref_{name} - 1", "  let ex = ex + (et - ex)*(et gt ex)"]
    switched = "*".join(f"(dq_{name} gt 0)" for name in delayed)
    lines += [f"  let mv = {passes}*{switched}*(ex gt {EXCESS_FLOOR:g})",
              f"  let ex = ex + ({EXCESS_FLOOR:g} - ex)*(ex lt {EXCESS_FLOOR:g})",
              f"  let mg = ln(ex/{PUSHOUT_FACTOR - 1:.6g})"]
    return "\n".join(lines)


def _next():
    """The bracket's next trial: a secant step on mg where both ends carry it, a halving otherwise."""
    return deck.fill(deck.template("next.sp"), close=CLOSE)


def _skew_trial(search, corner, counts, nodes, key, loads=()):
    vdd = corner.vdd
    vmid = corner.delay_fraction * vdd
    line = search.line
    judge_blocks = _judge_blocks(search.case, vdd, vmid)
    widest = line.span_ps(stimulus.NOMINAL_CAP_PS)
    for skew in (-widest, 0.0, widest):
        stimulus.check_skew(line, skew, vdd, corner.delay_fraction)
    if line.launch == "release":
        launch_base, launch_factor = line.release_ps + line.ramp_ps / 2, line.factor
    else:
        launch_base, launch_factor = line.related_mid_ps(), 0
    return judge_blocks, deck.fill(
        deck.template("skew_trial.sp"),
        id=search.number,
        stretch=_stretch(search, corner, counts, nodes, key, loads),
        launch_base=deck.seconds(launch_base),
        launch_factor=launch_factor,
        release_base=deck.seconds(line.release_ps),
        release_factor=line.factor,
        release_ramp=deck.seconds(line.ramp_ps),
        related_start=deck.seconds(line.related_ps),
        related_end=deck.seconds(line.related_ps + line.related_ramp_ps),
        settle_factor=search.settle_factor,
        print_step=deck.seconds(PRINT_STEP_PS),
        max_step=deck.seconds(search.max_step_ps),
        pin=line.pin,
        pin_sense="rise" if line.edge else "fall",
        related=line.related,
        related_sense="rise" if line.related_edge else "fall",
        vmid=f"{vmid:.6g}",
        width_tolerance=deck.seconds(stimulus.WIDTH_TOLERANCE_PS),
        **{k: judge_blocks[k] for k in ("measures", "collect", "report", "settled", "passes", "pushout",
                                        "margin")},
    )


def _skew_fields(search, corner, counts, nodes, key, loads=()):
    judge_blocks, trial = _skew_trial(search, corner, counts, nodes, key, loads)
    line = search.line
    prediction, has_prediction = _prediction(search)
    return deck.fill(
        deck.template("skew.sp"),
        id=search.number,
        label=search.label,
        full=_full_rule(search, nodes),
        final=int(search.settled),
        step=CONFIRM_STEP,
        ramps=deck.seconds(line.ramp_ps + line.related_ramp_ps),
        delays=stimulus.SKEW_DELAYS,
        open=deck.seconds(line.related_ps),
        prediction=prediction,
        has_prediction=has_prediction,
        resolution=deck.seconds(search.resolution_ps),
        margin=SKEW_MARGIN,
        margin_absolute=deck.seconds(SKEW_MARGIN_ABSOLUTE_PS),
        widen_limit=WIDEN_LIMIT,
        trial_limit=TRIAL_LIMIT,
        needs_reference=int(bool(judge_blocks["reference_keep"])),
        reference_init=judge_blocks["reference_init"],
        reference_keep=judge_blocks["reference_keep"],
        trial=trial,
        next=_next(),
        origin=origin(search),
    )


def _fields(search, corner, counts, nodes, key, loads=()):
    vdd = corner.vdd
    vmid = corner.delay_fraction * vdd
    line = search.line
    sense = ("rise", "fall") if line.level == "high" else ("fall", "rise")
    judge_blocks = _judge_blocks(search.case, vdd, vmid)
    trial = deck.fill(
        deck.template("trial.sp"),
        id=search.number,
        stretch=_stretch(search, corner, counts, nodes, key, loads),
        launch_offset=deck.seconds(line.ramp_ps / 2),
        launch_after_width=1 if line.launch == "close" else 0,
        settle_factor=search.settle_factor,
        print_step=deck.seconds(PRINT_STEP_PS),
        max_step=deck.seconds(search.max_step_ps),
        pin=line.pin,
        vmid=f"{vmid:.6g}",
        open_sense=sense[0],
        close_sense=sense[1],
        width_tolerance=deck.seconds(stimulus.WIDTH_TOLERANCE_PS),
        **{k: judge_blocks[k] for k in ("measures", "collect", "report", "settled", "passes", "pushout",
                                        "margin")},
    )
    return {
        "id": search.number,
        "label": search.label,
        "floor": deck.seconds(stimulus.floor_ps(search.slew_ps, corner)),
        "ramp": deck.seconds(line.ramp_ps),
        "open": deck.seconds(line.open_ps),
        "reference_factor": search.arc.reference_factor,
        "reference_init": judge_blocks["reference_init"],
        "reference_keep": judge_blocks["reference_keep"],
        "trial": trial,
    }


def search_block(search, corner, counts, nodes=None, key=0, loads=()):
    if search.kind == "skew":
        return _skew_fields(search, corner, counts, nodes, key, loads)
    return deck.fill(
        deck.template("search.sp"),
        full=_full_rule(search, nodes),
        step=CONFIRM_STEP,
        prediction=_prediction(search)[0],
        margin=MARGIN,
        margin_absolute=deck.seconds(MARGIN_ABSOLUTE_PS),
        resolution_relative=RESOLUTION_RELATIVE,
        resolution_absolute=deck.seconds(RESOLUTION_ABSOLUTE_PS),
        widen_limit=WIDEN_LIMIT,
        trial_limit=TRIAL_LIMIT,
        next=_next(),
        origin=origin(search),
        **_fields(search, corner, counts, nodes, key, loads),
    )


def widths_block(search, corner, counts, widths_ps, loads=()):
    """Trials at fixed widths after the reference trial, with no bisection."""
    line = search.line
    for width in widths_ps:
        stimulus.check(line, width, corner.vdd, corner.delay_fraction)
    return deck.fill(
        deck.template("widths.sp"),
        widths=" ".join(f"{w * 1e-12:.6e}" for w in widths_ps),
        **_fields(search, corner, counts, None, 0, loads),
    )


def skews_block(search, corner, counts, skews_ps, loads=()):
    """Trials at fixed skews, after the reference trial where the case times a delay, with no bisection."""
    line = search.line
    for skew in skews_ps:
        stimulus.check_skew(line, skew, corner.vdd, corner.delay_fraction)
    judge_blocks, trial = _skew_trial(search, corner, counts, None, 0, loads)
    needs_reference = bool(judge_blocks["reference_keep"])
    listed = " ".join(f"{w * 1e-12:.6e}" for w in skews_ps)
    return deck.fill(
        deck.template("skews.sp"),
        id=search.number,
        label=search.label,
        ramps=deck.seconds(line.ramp_ps + line.related_ramp_ps),
        delays=stimulus.SKEW_DELAYS,
        first_phase=0 if needs_reference else 4,
        skews=f"$spanv {listed}" if needs_reference else listed,
        reference_init=judge_blocks["reference_init"],
        reference_keep=judge_blocks["reference_keep"],
        trial=trial,
    )


def fixed_block(search, corner, counts, values_ps, loads=()):
    if search.kind == "skew":
        return skews_block(search, corner, counts, values_ps, loads)
    return widths_block(search, corner, counts, values_ps, loads)


def ic_nodes(cell, ports, subcircuit):
    """The nodes whose voltages start a resumed trial: the cell's outputs and its own internal nets.
    Inputs are driven by sources, and nodes inside the device models are solved by ngspice."""
    outside = {port.lower() for port in ports}
    inside = []
    for number, text in enumerate(subcircuit.splitlines(), start=1):
        words = text.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        if words[0].startswith("+") or words[0][0].lower() not in "xm":
            raise SearchError(f"{cell.name}: subcircuit line {number} is not a transistor: {text.strip()}")
        named = [word for word in words[1:] if "=" not in word]
        for net in named[:-1]:
            if net.lower() not in outside and f"xcell.{net.lower()}" not in inside:
                inside.append(f"xcell.{net.lower()}")
    return [pin.lower() for pin in cell.outputs] + inside


def tail_deck(session_text):
    """The session's circuit that starts from the voltages the stretch wrote."""
    if "\n.control\n" not in session_text:
        raise SearchError("the session deck has no control block to put the initial voltages before")
    return session_text.replace("\n.control\n", f"\n.include {STRETCH_IC}\n.control\n", 1)


def slot_counts(cell, corner):
    """Edge slots per pin over every case of the cell, so one circuit serves all its rounds."""
    slew = corner.kit_slews_ps[0]
    lines = [stimulus.timeline(cell, arc, case, slew, corner) for arc in cell.arcs for case in arc.cases]
    lines += [stimulus.skew_timeline(cell, arc, case, slew, slew, corner) for arc in cell.skews for case in arc.cases]
    return stimulus.slot_count(lines)


def _parameters(values):
    return " ".join(f"{k}={v:.6f}" if isinstance(v, float) else f"{k}={v}" for k, v in values.items())


def session_deck(cell, corner, kit, netlist, ports, load_ff):
    """The circuit of one cell at one corner, loaded once for every round of its session."""
    counts = slot_counts(cell, corner)
    arc = cell.arcs[0]
    first = stimulus.timeline(cell, arc, arc.cases[0], corner.kit_slews_ps[0], corner)
    return deck.fill(
        deck.template("session.sp"),
        title=f"pulse-width searches of {cell.name} at {corner.name}",
        header=deck.header(kit, corner, netlist),
        nominal_width=deck.seconds(NOMINAL_WIDTH_PS),
        parameters=".param " + _parameters(stimulus.slot_values(first, counts)),
        sources="\n".join(stimulus.source_lines(counts)),
        ports=" ".join(ports),
        cell=cell.name,
        loads="\n".join(f"cload_{_name(pin)} {pin} 0 {load_ff:g}f" for pin in cell.outputs),
    )


def nominal_case(cell, corner):
    """Timeline and output of the wide pulse whose delay sets every round's settle window:
    the first case with a switching output, at the kit's smallest slew."""
    for arc in cell.arcs:
        for case in arc.cases:
            switching = _switching(case)
            if switching:
                return stimulus.timeline(cell, arc, case, corner.kit_slews_ps[0], corner), switching[0]
    raise SearchError(f"{cell.name} has no pulse case with a switching output to time")


def nominal_window(cell, corner):
    """The launch and the end of the window in which the wide pulse's delay is measured, in ps."""
    first, _ = nominal_case(cell, corner)
    return first.launch_ps(NOMINAL_WIDTH_PS), first.close_end_ps(NOMINAL_WIDTH_PS) + NOMINAL_WINDOW_PS


def session_load_ff(corner):
    """The load on every output of a session's circuit: the smallest load of the kit's delay template."""
    return round(capacitance.smallest_load_f(corner) / 1e-15, 6)


def loaded_outputs(cell):
    """Outputs whose load a pulse-width arc of the cell is searched over."""
    return sorted({arc.output for arc in cell.arcs if arc.output})


def _loads(cell, corner, found, outputs):
    """The load on each loaded output during one search: its own load on its arc's output, and the
    session's load on the others, so that no search inherits the load of the one before it."""
    output = getattr(found.arc, "output", None)
    if found.load_ff is not None and output is None:
        raise SearchError(f"{cell.name} {found.label}: a load of {found.load_ff:g} fF on an arc without "
                          "a loaded output")
    if found.load_ff is not None and found.load_ff <= 0:
        raise SearchError(f"{cell.name} {found.label}: load {found.load_ff:g} fF is not positive")
    base = session_load_ff(corner)
    return tuple((pin, (found.load_ff if found.load_ff is not None and pin == output else base) * 1e-15)
                 for pin in outputs)


def _load_nominals(cell, corner, loads, first, output, measures, window_end):
    """The nominal delay again at each other load on the loaded outputs, kept as dnomload1, dnomload2 and
    so on, since the settle window and the reference width of a loaded search scale with its load."""
    counts = slot_counts(cell, corner)
    base = session_load_ff(corner) * 1e-15
    lines = ["let dnombase = dnom"]
    for number, load in enumerate(loads, start=1):
        name = f"dnomload{number}"
        setting = tuple((pin, (load if pin == output else session_load_ff(corner)) * 1e-15)
                        for pin in loaded_outputs(cell))
        lines += [
            f"* nominal delay at {load:g} fF",
            f"let w = {deck.seconds(NOMINAL_WIDTH_PS)}",
            _vectors(first, counts, corner.vdd, indent="", loads=setting),
            f"tran {deck.seconds(PRINT_STEP_PS)} {deck.seconds(window_end + 10)} 0 {deck.seconds(deck.MAX_STEP_PS)}",
            measures,
            'set dnomv = "$&dnom_here"',
            "destroy all",
            f"let {name} = $dnomv",
            f"echo nominal load={load * 1e-15:.6e} delay=$&{name}",
            f"if {name} le 0",
            f"  echo abort nominal delay not measured at {load:g} fF",
            "  quit",
            "end",
        ]
    lines.append("\n".join(f"alter cload_{_name(pin)} = {base:.6g}" for pin in loaded_outputs(cell)))
    return "\n".join(lines) + "\n"


def round_commands(cell, corner, searches, widths=None, nodes=None):
    """Control commands of one round: the nominal delay, then every search, or fixed widths.

    With the cell's nodes (ic_nodes), each search runs the stretch before its tested edges once and
    resumes its trials from every node voltage at the stretch's end; without them every trial is full.
    A cell whose arc is searched over an output's load measures the nominal delay at every other load
    of the round too, and each search sets its load and takes the nominal delay of its load.
    """
    if not searches:
        raise SearchError(f"{cell.name} {corner.name}: no search to run")
    counts = slot_counts(cell, corner)
    first, output = nominal_case(cell, corner)
    vmid = corner.delay_fraction * corner.vdd
    launch, window_end = nominal_window(cell, corner)
    nominal_measures = "\n".join([
        f"meas tran dn when v({output})={vmid:.6g} cross=LAST from={deck.seconds(launch)} to={deck.seconds(window_end)}",
        f"let dnom_here = dn - {deck.seconds(launch)}",
    ])
    keys = stretch_keys(searches, counts)
    outputs = loaded_outputs(cell)
    loads = {s.number: _loads(cell, corner, s, outputs) for s in searches} if outputs else {}
    others = sorted({s.load_ff for s in searches if s.load_ff is not None} - {session_load_ff(corner)})
    if others and output not in outputs:
        raise SearchError(f"{cell.name}: the nominal delay is timed on {output}, not on a loaded output")
    prefix = ""
    if outputs:
        prefix = _load_nominals(cell, corner, others, first, output, nominal_measures, window_end)
    blocks = []
    for s in searches:
        if outputs:
            load = s.load_ff if s.load_ff is not None else session_load_ff(corner)
            name = f"dnomload{others.index(load) + 1}" if load in others else "dnombase"
            blocks.append(f"let dnom = {name}\n")
        blocks.append(fixed_block(s, corner, counts, widths[s.number], loads.get(s.number, ())) if widths
                      else search_block(s, corner, counts, nodes, keys[s.number], loads.get(s.number, ())))
    base = tuple((pin, session_load_ff(corner) * 1e-15) for pin in outputs)
    return deck.fill(
        deck.template("round.sp"),
        title=f"{len(searches)} searches of {cell.name} at {corner.name}",
        alter_nominal=f"let w = {deck.seconds(NOMINAL_WIDTH_PS)}\n" + _vectors(first, counts, corner.vdd, indent="",
                                                                                loads=base),
        print_step=deck.seconds(PRINT_STEP_PS),
        nominal_stop=deck.seconds(window_end + 10),
        max_step=deck.seconds(deck.MAX_STEP_PS),
        nominal_measures=nominal_measures,
        searches=prefix + "".join(blocks),
    )


def run(session, cell, corner, searches, widths=None, nodes=None, on_line=None):
    """The output of one round in the session, and the searches it ran.

    A round whose transient stopped with a time step too small runs once more with every step at
    ngspice.RETRY_SHARE of its own, as the delay rounds do. A reference trial of CLK high of
    sg13g2_slgcp_1 at slow, 18.6 ps and 39 fF stopped so at its last point, 2,575 ps, at a 1 ps
    step, and ran through at 0.875 ps and at 5 ps, and with 38.9 fF at 1 ps.
    """
    try:
        return session.run(round_commands(cell, corner, searches, widths, nodes), on_line=on_line), searches
    except ngspice.NgspiceError as error:
        if ngspice.STALLED not in str(error).lower():
            raise
    again = [replace(found, max_step_ps=found.max_step_ps * ngspice.RETRY_SHARE) for found in searches]
    return session.run(round_commands(cell, corner, again, widths, nodes), on_line=on_line), again


def load_nominals(output):
    """{load in fF: nominal delay in ps} that a round measured at the loads other than the session's."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "nominal" or not words[1].startswith("load="):
            continue
        fields = _line_fields(line)
        if len(words) != 3 or set(fields) != {"load", "delay"}:
            raise SearchError(f"cannot read the nominal delay line: {line.strip()}")
        load = round(_number(fields["load"], "nominal load") * 1e15, 6)
        delay = _number(fields["delay"], "nominal delay") * 1e12
        if delay <= 0:
            raise SearchError(f"nominal delay at {load:g} fF is {delay:g} ps")
        if load in found and found[load] != delay:
            raise SearchError(f"two nominal delays at {load:g} fF, {found[load]:g} and {delay:g} ps")
        found[load] = delay
    return found


def _number(text, what):
    try:
        return float(text)
    except ValueError:
        raise SearchError(f"cannot read {what} {text!r}") from None


def _line_fields(line):
    return dict(FIELD.findall(line))


def judge(case, figures, reference, corner, phase, slack=0.0):
    """Our own verdict on one trial from the figures the deck printed.

    Returns (passed, criterion); the criterion names the first that failed, in the order
    no_switch, peak, pushout, glitch, checked over the judged outputs. A positive slack moves
    every limit by that share towards passing, a negative one towards failing.
    """
    vdd = corner.vdd
    vmid = corner.delay_fraction * vdd
    looser, stricter = 1 + slack, 1 - slack
    failed = set()
    for pin, (role, glitch) in roles(case).items():
        name = _name(pin)
        end = figures[f"{name}_ve"]
        level = case.before[pin] if role == "pulse" else case.after[pin]
        if (end <= vmid * stricter) if level == 1 else (end >= vmid * looser):
            failed.add("no_switch")
        if role != "quiet":
            peak, delay = figures[f"{name}_pk"], figures[f"{name}_dq"]
            rising = case.after[pin] == 1 if role == "switch" else case.before[pin] == 0
            if (peak < PEAK_SHARE * vdd * stricter) if rising else (peak > (1 - PEAK_SHARE) * vdd * looser):
                failed.add("peak")
            if phase != 0 and delay > PUSHOUT_FACTOR * reference[name] * looser:
                failed.add("pushout")
        if glitch and figures[f"{name}_gl"] > SETTLED_SHARE * vdd * looser:
            failed.add("glitch")
    for criterion in CRITERIA:
        if criterion in failed:
            return False, criterion
    return True, ""


def _tied(case, figures, reference, corner, phase):
    """Whether a figure sits on its limit within what the printed digits can tell, where ngspice's
    reading of those digits and ours may differ in the last bit."""
    return (judge(case, figures, reference, corner, phase, TIE)[0]
            != judge(case, figures, reference, corner, phase, -TIE)[0])


def read_session(output, searches, corner):
    """Reads the session's printout: the nominal delay, and per search its trials and result fields.

    Every trial is judged again here; a line we cannot read, a broken search or a verdict
    that differs from the deck's is an error.
    """
    by_number = {s.number: s for s in searches}
    trials = {s.number: [] for s in searches}
    results = {}
    references = {}
    nominal = None
    for line in output.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "abort":
            raise SearchError(line.strip())
        if words[0] == "nominal" and len(words) == 2 and words[1].startswith("delay="):
            nominal = _number(words[1].split("=", 1)[1], "nominal delay")
            continue
        if words[0] not in ("trial", "result", "broken"):
            continue
        fields = _line_fields(line)
        try:
            number = int(fields["search"])
            search = by_number[number]
        except (KeyError, ValueError):
            raise SearchError(f"line for no known search: {line.strip()}") from None
        if words[0] == "broken":
            raise SearchError(f"{search.label}: {line.strip()}")
        if words[0] == "result":
            if number in results:
                raise SearchError(f"{search.label}: two result lines")
            results[number] = fields
            continue
        figures = {k: _number(v, k) for k, v in fields.items() if k != "search"}
        phase = int(figures.get("phase", -1))
        names = figure_names(search.case)
        measured = "skew" if search.kind == "skew" else "width"
        expected = {"n", "phase", "w", "ok", "full", "begin", measured, "tlast", "tstop"} | {
            f"{o}_{k}" for o, keys in names.items() for k in keys}
        if set(figures) != expected:
            raise SearchError(f"{search.label}: trial line with fields {sorted(set(figures) ^ expected)} off")
        delays = [o for o, keys in names.items() if "dq" in keys]
        if phase == 0:
            references[number] = {o: figures[f"{o}_dq"] for o in delays}
        elif number not in references and delays:
            raise SearchError(f"{search.label}: a trial before the reference trial")
        passed, criterion = judge(search.case, figures, references.get(number), corner, phase)
        if passed != (figures["ok"] == 1) and _tied(search.case, figures, references.get(number), corner, phase):
            passed = figures["ok"] == 1
            criterion = "" if passed else judge(search.case, figures, references.get(number), corner, phase, -TIE)[1]
        if passed != (figures["ok"] == 1):
            raise SearchError(f"{search.label}: the deck says ok={figures['ok']:g} but our judge "
                              f"says {'pass' if passed else criterion} at {figures['w'] * 1e12:.4f} ps")
        if figures["full"] not in (0, 1) or (figures["full"] == 1) != (figures["begin"] == 0):
            raise SearchError(f"{search.label}: trial {figures['n']:g} says full={figures['full']:g} "
                              f"but begins at {figures['begin'] * 1e12:.3f} ps")
        trials[number].append(Trial(int(figures["n"]), phase, figures["w"] * 1e12, passed, criterion, figures))
    if nominal is None or nominal <= 0:
        raise SearchError("the session printed no nominal delay")
    if any(s.kind == "skew" for s in searches) and nominal * 1e12 > stimulus.NOMINAL_CAP_PS:
        raise SearchError(f"nominal delay {nominal * 1e12:.3f} ps is beyond the {stimulus.NOMINAL_CAP_PS:g} ps "
                          "that the skew timelines leave room for")
    for search in searches:
        fields = results.get(search.number)
        if fields is None:
            raise SearchError(f"{search.label}: no result line")
        if fields.get("status") != "1":
            raise SearchError(f"{search.label}: search ended with status {fields.get('status')}")
        if int(_number(fields["trials"], "trials")) != len(trials[search.number]):
            raise SearchError(f"{search.label}: {fields['trials']} trials announced, "
                              f"{len(trials[search.number])} printed")
    return nominal * 1e12, trials, results


def parse(output, searches, corner):
    """One outcome per search of a bisection session."""
    nominal, trials, results = read_session(output, searches, corner)
    return nominal, [_outcome(s, results[s.number], trials[s.number], corner) for s in searches]


def _end(search, trials, at, passed, near, what):
    """The full trials at one end of the final bracket, which must all give that end's outcome; a
    settled search resumes every trial, so its ends are resumed ones."""
    wanted = 0 if search.settled else 1
    full = [t for t in trials if near(t.width_ps, at) and t.figures["full"] == wanted]
    if not any(t.passed == passed for t in full):
        raise SearchError(f"{search.label}: no {'resumed' if wanted == 0 else 'full'} "
                          f"{'passing' if passed else 'failing'} trial at {what} {at:.4f} ps")
    if any(t.passed != passed for t in full):
        raise SearchError(f"{search.label}: full trials at {what} {at:.4f} ps disagree")
    return [t for t in full if t.passed == passed]


def _skew_outcome(search, fields, trials):
    """The passing end of the final bracket; the skew bracket has no floor, so both ends were run."""
    value = _number(fields["value"], "value") * 1e12
    low = _number(fields["lo"], "lo") * 1e12
    span = _number(fields["span"], "span") * 1e12
    near = lambda a, b: abs(a - b) <= 1e-5 * max(abs(a), abs(b), 1.0)
    _end(search, trials, value, True, near, "the written")
    failing = _end(search, trials, low, False, near, "the bracket's end")
    if not -span <= low < value <= span:
        raise SearchError(f"{search.label}: final bracket {low:.4f} to {value:.4f} ps is not inside "
                          f"the span of {span:.4f} ps")
    if value - low > search.resolution_ps * 1.00001:
        raise SearchError(f"{search.label}: final bracket {low:.4f} to {value:.4f} ps is wider than its step")
    return Outcome(search, value, low, failing[-1].criterion, trials, span)


def _outcome(search, fields, trials, corner):
    if search.kind == "skew":
        return _skew_outcome(search, fields, trials)
    width = _number(fields["value"], "value") * 1e12
    low = _number(fields["lo"], "lo") * 1e12
    floor = stimulus.floor_ps(search.slew_ps, corner)
    near = lambda a, b: abs(a - b) <= 1e-5 * max(a, b, 1.0)
    _end(search, trials, width, True, near, "the written")
    if abs(width - floor) <= 1e-5 * floor:
        return Outcome(search, width, None, "input_swing", trials)
    failing = _end(search, trials, low, False, near, "the bracket's end")
    resolution = _number(fields["res"], "res") * 1e12
    if resolution < RESOLUTION_ABSOLUTE_PS * 0.99999 or width - low > resolution * 1.00001:
        raise SearchError(f"{search.label}: final bracket {low:.4f} to {width:.4f} ps is wider than its step")
    return Outcome(search, width, low, failing[-1].criterion, trials)

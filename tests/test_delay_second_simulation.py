"""Second figures for sg13g2_inv_2 at typ: its delay and transition from a plain ngspice deck
that shares no stimulus or measure code with the characteriser, and the pin capacitance of A
against the textbook formula of gate area and overlap."""

import re
import shutil
import subprocess

import pytest

from degrade_correlator import capacitance, cells, delay, ngspice
from degrade_correlator.kit import Kit

CELL = "sg13g2_inv_2"

# off the kit's slew and load grid
SLEW_PS = 60.0
LOAD_FF = 10.0

# a straight ramp whose 20 % to 80 % time is the slew lasts slew / 0.6
RAMP_PS = SLEW_PS / 0.6
RISE_AT_PS = 200.0
FALL_AT_PS = 1200.0
STOP_PS = 2200.0
MAX_STEP_PS = 0.5

# The plain figures give rise and fall delays 3.0 ps apart and transitions 6.1 ps apart, a
# 10 % to 90 % transition 12 ps above the 20 % to 80 % one, and a factor of 2 moves every figure
# by 12 ps or more. A tolerance of 0.5 ps stays below half the smallest of these, which the test checks.
TOLERANCE_PS = 0.5

PLAIN_DECK = """\
* plain delay and transition of sg13g2_inv_2, one rising and one falling ramp on A
.lib {corner_lib} {section}
.include {netlist}
.temp {temperature:g}
vdd VDD 0 {vdd:g}
vss VSS 0 0
va A 0 pwl(0 0 {rise_at}p 0 {rise_end}p {vdd:g} {fall_at}p {vdd:g} {fall_end}p 0)
xinv Y A VDD VSS sg13g2_inv_2
cy Y 0 {load:g}f
.control
set num_threads=1
tran 0.1p {stop}p 0 {max_step}p
meas tran a_rise when v(A)={v50:g} rise=1
meas tran a_fall when v(A)={v50:g} fall=1
meas tran y_fall_50 when v(Y)={v50:g} fall=1
meas tran y_fall_80 when v(Y)={v80:g} fall=1
meas tran y_fall_20 when v(Y)={v20:g} fall=1
meas tran y_fall_90 when v(Y)={v90:g} fall=1
meas tran y_fall_10 when v(Y)={v10:g} fall=1
meas tran y_rise_50 when v(Y)={v50:g} rise=1
meas tran y_rise_20 when v(Y)={v20:g} rise=1
meas tran y_rise_80 when v(Y)={v80:g} rise=1
meas tran y_rise_10 when v(Y)={v10:g} rise=1
meas tran y_rise_90 when v(Y)={v90:g} rise=1
meas tran y_start find v(Y) at={rise_at}p
meas tran y_low find v(Y) at={fall_at}p
meas tran y_end find v(Y) at={stop}p
.endc
.end
"""
PLAIN_NAMES = ("a_rise", "a_fall", "y_fall_50", "y_fall_80", "y_fall_20", "y_fall_90", "y_fall_10",
               "y_rise_50", "y_rise_20", "y_rise_80", "y_rise_10", "y_rise_90", "y_start", "y_low", "y_end")


@pytest.fixture(scope="module")
def kit():
    ngspice.version()
    return Kit()


def _plain_run(kit, corner, folder):
    ports, _ = kit.subcircuit(CELL)
    assert ports == ["Y", "A", "VDD", "VSS"], ports
    vdd = corner.vdd
    text = PLAIN_DECK.format(
        corner_lib=kit.corner_lib, section=corner.section, netlist=kit.netlist, temperature=corner.temperature,
        vdd=vdd, rise_at=RISE_AT_PS, rise_end=RISE_AT_PS + RAMP_PS, fall_at=FALL_AT_PS,
        fall_end=FALL_AT_PS + RAMP_PS, load=LOAD_FF, stop=STOP_PS, max_step=MAX_STEP_PS,
        v10=0.1 * vdd, v20=0.2 * vdd, v50=0.5 * vdd, v80=0.8 * vdd, v90=0.9 * vdd)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.spiceinit, folder / ".spiceinit")
    (folder / "plain.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=folder, capture_output=True, text=True,
                            env=kit.environment())
    output = result.stdout + result.stderr
    (folder / "plain.log").write_text(output)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}; see {folder / 'plain.log'}"
    assert not re.search(r"\berror\b|\bfailed\b", output, re.I), f"see {folder / 'plain.log'}"

    found = {}
    for line in output.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1) in PLAIN_NAMES:
            assert match.group(1) not in found, f"{match.group(1)} is printed twice"
            found[match.group(1)] = float(match.group(2))
    assert set(found) == set(PLAIN_NAMES), f"missing {set(PLAIN_NAMES) - set(found)}"

    # Y starts high, is low before A falls and high at the end
    assert found["y_start"] == pytest.approx(vdd, abs=0.01 * vdd)
    assert found["y_low"] == pytest.approx(0.0, abs=0.01 * vdd)
    assert found["y_end"] == pytest.approx(vdd, abs=0.01 * vdd)

    ps = 1e-12
    return {
        "fall": {"delay": (found["y_fall_50"] - found["a_rise"]) / ps,
                 "transition": (found["y_fall_20"] - found["y_fall_80"]) / ps,
                 "wide_transition": (found["y_fall_10"] - found["y_fall_90"]) / ps},
        "rise": {"delay": (found["y_rise_50"] - found["a_fall"]) / ps,
                 "transition": (found["y_rise_80"] - found["y_rise_20"]) / ps,
                 "wide_transition": (found["y_rise_90"] - found["y_rise_10"]) / ps},
    }


def _characteriser_run(kit, corner, folder):
    cell = cells.cell(CELL)
    arc = cell.delay("A_Y")
    loads = delay.load_index_ff(corner, CELL, "Y")
    with delay.open_session(cell, corner, kit, folder, cache=None, netlist=kit.netlist) as session:
        sizing = delay.Sizing(arc, loads, delay.pilot(session, cell, corner, arc, loads))
        found = delay.measure(session, cell, corner, arc, [(SLEW_PS, LOAD_FF)], sizing)
    figures = found[(SLEW_PS, LOAD_FF)]
    directions = {}
    for case in arc.cases:
        direction = "rise" if case.outputs["Y"] else "fall"
        assert direction not in directions, f"two {direction} cases"
        directions[direction] = dict(zip(("delay", "transition"), figures[case.name]))
    return directions


@pytest.fixture(scope="module")
def both_runs(kit, tmp_path_factory):
    corner = kit.corner("typ")
    assert SLEW_PS not in delay.slew_index_ps(corner)
    assert LOAD_FF not in delay.load_index_ff(corner, CELL, "Y")
    plain = _plain_run(kit, corner, tmp_path_factory.mktemp("plain"))
    measured = _characteriser_run(kit, corner, tmp_path_factory.mktemp("delay"))
    for direction in ("rise", "fall"):
        print(f"{CELL} typ {SLEW_PS:g} ps {LOAD_FF:g} fF output {direction}: "
              f"plain delay {plain[direction]['delay']:.3f} ps transition {plain[direction]['transition']:.3f} ps "
              f"(10 % to 90 % {plain[direction]['wide_transition']:.3f} ps), "
              f"delay.measure delay {measured[direction]['delay']:.3f} ps "
              f"transition {measured[direction]['transition']:.3f} ps")
    return plain, measured


def test_tolerance_lies_below_every_fault_it_must_catch(both_runs):
    plain, _ = both_runs
    faults = []
    for figure in ("delay", "transition"):
        faults.append(abs(plain["rise"][figure] - plain["fall"][figure]))
        for direction in ("rise", "fall"):
            faults.append(plain[direction][figure] / 2)
    for direction in ("rise", "fall"):
        faults.append(plain[direction]["wide_transition"] - plain[direction]["transition"])
    assert TOLERANCE_PS < min(faults) / 2, faults


@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("figure", ["delay", "transition"])
def test_characteriser_agrees_with_the_plain_deck(both_runs, direction, figure):
    plain, measured = both_runs
    assert measured[direction][figure] == pytest.approx(plain[direction][figure], abs=TOLERANCE_PS)


# Gate capacitance from the textbook formula of Rabaey, Chandrakasan and Nikolic, "Digital Integrated Circuits:
# A Design Perspective", 2nd ed., section 3.3.2: the channel between the overlaps, L - 2 Lov,
# under Cox = eps_ox / tox, and the overlaps on both sides, Cov = eps_ox / toxov times Lov per
# width. The oxide thicknesses and overlap length are the kit's own PSP parameters.
EPSILON_0 = 8.8541878128e-12
PARAMETERS = "sg13g2_moslv_parm.lib"
MODELS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}

# The written capacitance is matched to a driver's delay, so the charge that reaches the gate after
# the pin's 50 % crossing does not count. The channel counts between a quarter and three quarters of
# its textbook figure, since it holds no charge below threshold and forms partly after that
# crossing. The drain overlap counts between once and twice, since the drain swings against the
# gate. A window that narrow catches a factor of 2 from anywhere inside it.
CHANNEL_SHARE = (0.25, 0.75)
DRAIN_OVERLAP_SHARE = (1.0, 2.0)


def _model_parameters(kit, model):
    """Oxide thicknesses, permittivity and overlap length of one PSP model at mos_tt."""
    text = (kit.models / PARAMETERS).read_text()
    match = re.search(rf"^\.model\s+{model}\s+\S+(.*?)(?=^\.model|\Z)", text, re.M | re.S | re.I)
    assert match, f"{PARAMETERS} has no model {model}"
    fields = dict(re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", match.group(1)))
    corners = (kit.models / "cornerMOSlv.lib").read_text()
    section = re.search(r"^\.LIB mos_tt\s*$(.*?)^\.ENDL mos_tt\s*$", corners, re.M | re.S | re.I)
    assert section, "cornerMOSlv.lib has no mos_tt section"

    def number(key):
        value = fields[key].strip("'")
        leading = re.match(r"\s*([-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?)(.*)$", value, re.I)
        assert leading, f"{model} {key} = {value}"
        rest = leading.group(2).strip()
        factor = 1.0
        # toxo = 'T*name' scales by the corner's multiplier; lov = 'L -((1-pre_layout)*d)' is L at pre_layout=1
        scaled = re.fullmatch(r"\*\s*(\w+)", rest)
        if scaled:
            multiplier = re.search(rf"^\s*\.param\s+{scaled.group(1)}\s*=\s*(\S+)", section.group(1), re.M | re.I)
            assert multiplier, f"mos_tt has no {scaled.group(1)}"
            factor = float(multiplier.group(1))
        else:
            layout = re.fullmatch(r"-\s*\(\(1-pre_layout\)\*[\d.e+-]+\s*\)", rest)
            assert rest == "" or layout, f"{model} {key} = {value}"
        return float(leading.group(1)) * factor

    return {key: number(key) for key in ("toxo", "toxovo", "epsroxo", "lov")}


def _transistors(kit):
    """W, L, ng and m of every transistor of the inverter, from the kit netlist."""
    _, text = kit.subcircuit(CELL)
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        values = dict(word.split("=", 1) for word in words[6:])
        found.append({"name": words[0], "drain": words[1], "gate": words[2], "model": words[5],
                      "w": _si(values["w"]), "l": _si(values["l"]), "ng": int(values["ng"]),
                      "m": int(values["m"])})
    return found


def _si(text):
    scale = {"u": 1e-6, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def _hand_capacitance_ff(kit):
    """Lower and upper hand figures of the pin capacitance of A, with the textbook figure."""
    figures = {"textbook": 0.0, "lower": 0.0, "upper": 0.0}
    transistors = _transistors(kit)
    assert sorted(t["model"] for t in transistors) == ["sg13_lv_nmos", "sg13_lv_pmos"], transistors
    for transistor in transistors:
        assert transistor["gate"] == "A" and transistor["drain"] == "Y", transistor
        model = _model_parameters(kit, MODELS[transistor["model"]])
        epsilon = model["epsroxo"] * EPSILON_0
        cox = epsilon / model["toxo"]
        cov = epsilon / model["toxovo"] * model["lov"]

        # w is the width of all fingers together; the kit's model divides it by ng
        width = transistor["w"] * transistor["m"]
        channel = cox * width * (transistor["l"] - 2 * model["lov"])
        overlap = cov * width
        figures["textbook"] += channel + 2 * overlap
        figures["lower"] += CHANNEL_SHARE[0] * channel + (1 + DRAIN_OVERLAP_SHARE[0]) * overlap
        figures["upper"] += CHANNEL_SHARE[1] * channel + (1 + DRAIN_OVERLAP_SHARE[1]) * overlap
        print(f"{transistor['name']} {transistor['model']} W {transistor['w'] / 1e-6:g} um "
              f"L {transistor['l'] / 1e-9:g} nm ng {transistor['ng']} m {transistor['m']}: "
              f"tox {model['toxo'] / 1e-9:.4f} nm Cox {cox / 1e-3:.3f} fF/um2 Lov {model['lov'] / 1e-9:.3f} nm "
              f"Cov {cov / 1e-9:.4f} fF/um, channel {channel / 1e-15:.3f} fF overlap {overlap / 1e-15:.3f} fF a side")
    return {name: value / 1e-15 for name, value in figures.items()}


def test_pin_capacitance_of_a_agrees_with_gate_area(kit, tmp_path):
    corner = kit.corner("typ")
    hand = _hand_capacitance_ff(kit)
    measured = capacitance.measure(CELL, kit, corner, tmp_path, netlist=kit.netlist)["A"]
    print(f"{CELL} A at typ: textbook {hand['textbook']:.3f} fF, window {hand['lower']:.3f} to "
          f"{hand['upper']:.3f} fF, measured rise {measured['rise']:.4f} fF fall {measured['fall']:.4f} fF")
    assert hand["upper"] / hand["lower"] < 2.0
    for direction in ("rise", "fall"):
        assert hand["lower"] < measured[direction] < hand["upper"], direction

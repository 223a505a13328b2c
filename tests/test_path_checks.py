import dataclasses
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from degrade_correlator import library_check
from degrade_correlator.paths import checks, correlate, sta, trees

ROOT = Path(__file__).resolve().parent.parent
RECORDED = ROOT / "tests" / "cases" / "paths" / "mixed"
LIBERTY = ROOT / "liberty"
LATENCY_PS = 50.0
PERIOD_PS = 1000.0


@pytest.fixture(scope="module")
def levels():
    return library_check.pulse_levels(LIBERTY / "sg13g2_dc_typ.lib")


@pytest.fixture(scope="module")
def recorded():
    module, instances = trees.read(RECORDED / "mixed.v")
    kept, disabled, wanted = checks.expected_sets(instances, checks.planned_levels())
    texts = {run.name: (RECORDED / f"{run.name}.txt").read_text() for run in sta.RUNS}
    return kept, disabled, texts, wanted


@pytest.fixture(scope="module")
def arrivals(recorded):
    kept, disabled, *_ = recorded
    return {run.name: checks.read_arrivals(sta.arrivals_path(RECORDED, run),
                                           {pin for pin, _ in (disabled if run.disabled else kept)})
            for run in sta.RUNS}


def _reports(recorded, texts=None):
    kept, disabled, recorded_texts, _ = recorded
    reports = {}
    for name, text in (texts or recorded_texts).items():
        found = checks.read(text, name, name)
        checks.compare(found, disabled if name.endswith("_disabled") else kept, name)
        reports[name] = {check.key: check for check in found}
    return reports


def _wanted(recorded):
    return dict(recorded[3])


def _choose(recorded, arrivals, reports=None, wanted=None, latency=LATENCY_PS, missing=None):
    return checks.choose("mixed", _reports(recorded) if reports is None else reports,
                         _wanted(recorded) if wanted is None else wanted, latency, arrivals, PERIOD_PS, missing)


def _blocks(text):
    return ["Pin: " + block for block in text.split("Pin: ")[1:]]


def test_recorded_reports_give_one_row_per_check(recorded, arrivals):
    rows = {(row.pin, row.level): row for row in _choose(recorded, arrivals)}

    assert len(rows) == 12
    assert rows[("gate1/CLK", "high")].run == "fall_disabled"
    assert rows[("gate1/CLK", "low")].run == "rise_disabled"
    assert (rows[("latch2/GATE_N", "low")].source_edge, rows[("latch2/GATE_N", "low")].pin_edge) == ("rise", "fall")
    assert rows[("flop3/CLK", "high")].run == "fall"
    assert rows[("flop1/CLK", "high")].run == "rise"
    assert rows[("flop1/CLK", "high")].open_ps == 151.7
    assert rows[("flop1/CLK", "high")].reconvergence_ps == 8.6
    assert all(row.latency_ps == LATENCY_PS for row in rows.values())


def test_recorded_check_reads_every_figure(recorded):
    found = checks.read(recorded[2]["rise"], "rise", "rise")[0]

    assert found == checks.Check(run="rise", pin="flop1/CLK", level="high", source_edge="rise", open_ps=151.7,
                                 close_ps=591.1, reconvergence_ps=8.6, width_ps=146.0, actual_ps=439.4, slack_ps=293.4)


@pytest.mark.parametrize("old, new, said", [
    ("             0.1517   open edge arrival time", "             0.1517   open edge arival time", "open arrival"),
    ("   0.0086    0.5911   clock reconvergence pessimism", "   0.0086    0.59l1   clock reconvergence pessimism",
     "reconvergence"),
    ("             0.2934   slack (MET)", "             0.2834   slack (MET)", "slack reads"),
    ("             0.2934   slack (MET)", "             0.2934   slack (VIOLATED)", "marked VIOLATED"),
    ("   0.1517    0.1517   clock network delay (propagated)", "   0.1517    0.1517   clock network delay (ideal)",
     "ideal clock"),
    ("   0.0000    0.1517   flop1/CLK", "   0.0000    0.1517   flop2/CLK", "arrival lines name"),
])
def test_one_garbled_line_fails(recorded, old, new, said):
    text = recorded[2]["rise"]
    assert old in text

    with pytest.raises(checks.CheckError, match=said):
        checks.read(text.replace(old, new, 1), "rise", "rise")


def test_check_without_credit_fails(recorded):
    text = recorded[2]["rise"]
    for old, new in [("0.0086    0.5911   clock reconvergence", "0.0000    0.5825   clock reconvergence"),
                     ("0.5911   close edge arrival time", "0.5825   close edge arrival time"),
                     ("0.4394   actual pulse width", "0.4308   actual pulse width"),
                     ("0.2934   slack (MET)", "0.2848   slack (MET)")]:
        assert old in text
        text = text.replace(old, new, 1)

    with pytest.raises(checks.CheckError, match="flop1/CLK high has no reconvergence credit"):
        checks.read(text, "rise", "rise")


@pytest.mark.parametrize("line", ["clock reconvergence pessimism", "required pulse width", "close edge arrival time"])
def test_missing_section_fails(recorded, line):
    lines = recorded[2]["plain"].splitlines()
    first = next(i for i, text in enumerate(lines) if line in text)
    text = "\n".join(lines[:first] + lines[first + 1:])

    with pytest.raises(checks.CheckError, match="expected"):
        checks.read(text, "plain", "plain")


def test_report_ending_inside_a_check_fails(recorded):
    text = "\n".join(recorded[2]["plain"].splitlines()[:-3])

    with pytest.raises(checks.CheckError, match="ends inside"):
        checks.read(text, "plain", "plain")


def test_report_without_checks_fails():
    with pytest.raises(checks.CheckError, match="no pulse-width check"):
        checks.read("\n\n", "plain", "plain")


def test_sink_left_out_fails(recorded):
    text = "".join(b for b in _blocks(recorded[2]["plain"]) if not b.startswith("Pin: latch2/GATE_N"))

    with pytest.raises(checks.CheckError, match=r"missing latch2/GATE_N low$"):
        _reports(recorded, {"plain": text})


def test_report_with_one_check_removed_fails(recorded):
    # R11: without -max_count OpenSTA prints one check, and the set comparison must notice a lost one
    blocks = _blocks(recorded[2]["rise"])
    text = "".join(blocks[1:])
    assert blocks[0].startswith("Pin: flop1/CLK") and "(high)" in blocks[0]

    with pytest.raises(checks.CheckError, match=r"missing flop1/CLK high$"):
        _reports(recorded, {"rise": text})


def test_repeated_check_fails(recorded):
    blocks = _blocks(recorded[2]["rise"])

    with pytest.raises(checks.CheckError, match="reported twice"):
        checks.read("".join(blocks + blocks[:1]), "rise", "rise")


def test_gate_reported_with_clk_to_gclk_kept_fails(recorded):
    with pytest.raises(checks.CheckError, match=r"not expected gate1/CLK high, gate1/CLK low"):
        _reports(recorded, {"rise": recorded[2]["rise_disabled"]})


def test_tree_without_disabled_runs_fails(recorded, arrivals):
    # R4: the gate's own CLK is checked only with CLK to GCLK disabled
    reports = {name: found for name, found in _reports(recorded).items() if not name.endswith("_disabled")}

    with pytest.raises(checks.CheckError, match="no fall_disabled run for gate1/CLK high"):
        _choose(recorded, arrivals, reports)


@pytest.mark.parametrize("swapped", [("rise", "fall"), ("rise_disabled", "fall_disabled")])
def test_latency_on_the_closing_edge_fails(recorded, arrivals, swapped):
    # R12: a check taken from the run whose latency sits on its closing edge
    reports, swapped_arrivals = _reports(recorded), dict(arrivals)
    first, second = swapped
    reports[first], reports[second] = reports[second], reports[first]
    swapped_arrivals[first], swapped_arrivals[second] = arrivals[second], arrivals[first]

    with pytest.raises(checks.CheckError, match="belongs on the opening edge alone"):
        _choose(recorded, swapped_arrivals, reports)


@pytest.mark.parametrize("latency, passes", [(50.1, True), (49.9, True), (50.2, False), (49.8, False)])
def test_latency_within_the_printed_rounding(recorded, arrivals, latency, passes):
    if passes:
        assert len(_choose(recorded, arrivals, latency=latency)) == 12
    else:
        with pytest.raises(checks.CheckError, match="belongs on the opening edge alone"):
            _choose(recorded, arrivals, latency=latency)


@pytest.mark.parametrize("slack, passes", [("0.2935", True), ("0.2933", True), ("0.2936", False), ("0.2932", False)])
def test_report_sums_within_the_printed_rounding(recorded, slack, passes):
    text = recorded[2]["rise"].replace("             0.2934   slack (MET)", f"             {slack}   slack (MET)", 1)
    if passes:
        assert checks.read(text, "rise", "rise")[0].slack_ps == float(slack) * 1000
    else:
        with pytest.raises(checks.CheckError, match="slack reads"):
            checks.read(text, "rise", "rise")


def test_wrong_latency_figure_fails(recorded, arrivals):
    with pytest.raises(checks.CheckError, match="moves the opening arrival by 50 ps"):
        _choose(recorded, arrivals, latency=70.0)


def test_opening_edge_must_agree_with_the_netlist(recorded, arrivals):
    wanted = _wanted(recorded)
    key = ("latch2/GATE_N", "low")
    sink = wanted[key]
    wanted[key] = trees.Sink(sink.instance, sink.cell, sink.pin, sink.inversions + 1, sink.gated)

    with pytest.raises(checks.CheckError, match="opens on the source's rise edge in the report"):
        _choose(recorded, arrivals, wanted=wanted)


def test_opening_source_edge_follows_the_inversions():
    even = trees.Sink("flop1", "sg13g2_dfrbp_2", "CLK", 2, False)
    odd = trees.Sink("flop2", "sg13g2_dfrbp_2", "CLK", 1, False)

    assert [checks.opening_source_edge(even, level) for level in ("high", "low")] == ["rise", "fall"]
    assert [checks.opening_source_edge(odd, level) for level in ("high", "low")] == ["fall", "rise"]


def test_odd_inversion_takes_the_falling_edge_run(tmp_path):
    liberty = LIBERTY / "sg13g2_dc_typ.lib"
    rows = correlate.time_tree(trees.fixed("gated"), "typ", liberty, library_check.pulse_levels(liberty), tmp_path)
    found = {(row.pin, row.level): row for row in rows}

    # flop1 sits behind one sg13g2_inv_2
    flop = found[("flop1/CLK", "high")]
    assert (flop.source_edge, flop.pin_edge, flop.run) == ("fall", "rise", "fall")
    assert found[("flop1/CLK", "low")].run == "rise"
    assert {found[("gate1/CLK", level)].run for level in ("high", "low")} == {"fall_disabled", "rise_disabled"}

    # rise and fall take unequal times through the tree
    high, low = found[("flop2/CLK", "high")], found[("flop2/CLK", "low")]
    period = 1000.0
    assert abs((high.open_ps - period / 2 - LATENCY_PS) - (low.open_ps - LATENCY_PS)) > 1.0
    assert all(row.reconvergence_ps > 1.0 for row in rows)


def test_library_without_pulse_widths_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text('library (empty) {\n  time_unit : "1ns";\n  cell (x) {\n  }\n}\n')

    with pytest.raises(library_check.LibraryCheckError, match="no min_pulse_width"):
        library_check.pulse_levels(path)


def test_pulse_width_related_to_another_pin_fails(tmp_path):
    path = tmp_path / "other.lib"
    text = (LIBERTY / "sg13g2_dc_typ.lib").read_text()
    old = 'related_pin : "CLK";\n        timing_type : min_pulse_width;'
    assert old in text
    path.write_text(text.replace(old, old.replace('"CLK"', '"D"'), 1))

    with pytest.raises(library_check.LibraryCheckError, match="pin CLK: a min_pulse_width group relates to another"):
        library_check.pulse_levels(path)


def test_library_in_ps_fails(tmp_path):
    path = tmp_path / "ps.lib"
    path.write_text((LIBERTY / "sg13g2_dc_typ.lib").read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"'))

    with pytest.raises(library_check.LibraryCheckError, match="time_unit"):
        library_check.pulse_levels(path)


def test_missing_and_garbled_library_fail(tmp_path):
    with pytest.raises(library_check.LibraryCheckError, match="is missing"):
        library_check.pulse_levels(tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (g) {\n cell (x) {\n")
    with pytest.raises(library_check.LibraryCheckError, match="cannot parse"):
        library_check.pulse_levels(garbled)


def test_opensta_error_stops_the_run(tmp_path):
    with pytest.raises(sta.StaError, match="exit"):
        sta.run(sta.RUNS[2], tmp_path, "read_liberty {/nonexistent/none.lib}\n")


def test_opensta_warning_stops_the_run(tmp_path):
    with pytest.raises(sta.StaError, match="Warning 1: planted"):
        sta.run(sta.RUNS[2], tmp_path, 'puts "Warning 1: planted"\n')


def test_missing_opensta_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")

    with pytest.raises(sta.StaError, match="not on PATH"):
        sta.tool()


def _command(*arguments, cwd=ROOT):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "degrade_correlator", "correlate", *arguments], cwd=cwd,
                          env=environment, capture_output=True, text=True)


def test_correlate_writes_one_table_per_corner(tmp_path):
    done = _command("--trees", "gated", "--corners", "typ", "fast", "--out", str(tmp_path / "paths"),
                    "--build", str(tmp_path / "build"))

    assert done.returncode == 0, done.stderr
    for corner in ("typ", "fast"):
        lines = (tmp_path / "paths" / f"{corner}.csv").read_text().splitlines()
        assert lines[0].startswith("# made by: python -m degrade_correlator correlate --trees gated")
        assert lines[1] == ",".join(correlate.COLUMNS)
        assert len(lines) == 2 + 7
    assert not (tmp_path / "paths" / "slow.csv").exists()


def test_correlate_without_a_library_writes_nothing(tmp_path):
    done = _command("--liberty", str(tmp_path / "none"), "--out", str(tmp_path / "paths"),
                    "--build", str(tmp_path / "build"))

    assert done.returncode == 1
    assert len(done.stderr.strip().splitlines()) == 1 and "sg13g2_dc_typ.lib is missing" in done.stderr
    assert not (tmp_path / "paths").exists()
    assert not (tmp_path / "build" / "runs").exists()


def test_correlate_refuses_an_unknown_tree(tmp_path):
    done = _command("--trees", "nokit", "--out", str(tmp_path / "paths"), "--build", str(tmp_path / "build"))

    assert done.returncode == 1
    assert "no tree 'nokit'" in done.stderr and len(done.stderr.strip().splitlines()) == 1


def test_failed_run_leaves_the_tables_as_they_were(tmp_path):
    liberty = tmp_path / "liberty"
    liberty.mkdir()
    for corner in ("typ", "fast"):
        shutil.copy(LIBERTY / f"sg13g2_dc_{corner}.lib", liberty)
    fast = liberty / "sg13g2_dc_fast.lib"
    fast.write_text(fast.read_text().replace("cell (sg13g2_inv_2)", "cell (sg13g2_inv_9)"))
    out = tmp_path / "paths"
    out.mkdir()
    (out / "typ.csv").write_text("as it was\n")

    done = _command("--trees", "gated", "--corners", "typ", "fast", "--liberty", str(liberty), "--out", str(out),
                    "--build", str(tmp_path / "build"))

    assert done.returncode == 1
    assert len(done.stderr.strip().splitlines()) == 1 and "module sg13g2_inv_2 not found" in done.stderr
    assert sorted(p.name for p in out.iterdir()) == ["typ.csv"]
    assert (out / "typ.csv").read_text() == "as it was\n"


@pytest.mark.parametrize("width, slack, passes", [("0.0000", "0.4394", True), ("-0.0001", "0.4395", False)])
def test_negative_required_width_fails(recorded, width, slack, passes):
    text = recorded[2]["rise"]
    for old, new in [("0.1460   required pulse width (high)", f"{width:>6}   required pulse width (high)"),
                     ("0.2934   slack (MET)", f"{slack}   slack (MET)")]:
        assert old in text
        text = text.replace(old, new, 1)

    if passes:
        assert checks.read(text, "rise", "rise")[0].width_ps == 0
    else:
        with pytest.raises(checks.CheckError, match="flop1/CLK high requires a negative width, -0.1 ps"):
            checks.read(text, "rise", "rise")


def _without_low_width(tmp_path):
    """The typical library with the fall_constraint of CLK of sg13g2_dfrbp_2 taken out."""
    text = (LIBERTY / "sg13g2_dc_typ.lib").read_text()
    cell = text.index("cell (sg13g2_dfrbp_2)")
    start = text.index("fall_constraint (pulse_width_template)", cell)
    end = text.index("}", start) + 1
    folder = tmp_path / "liberty"
    folder.mkdir()
    path = folder / "sg13g2_dc_typ.lib"
    path.write_text(text[:start] + text[end:])
    return path


def test_arc_the_library_lacks_fails_by_name(tmp_path):
    # R24: the expected checks come from the cells' own arcs, not from the library under test
    liberty = _without_low_width(tmp_path)

    with pytest.raises(checks.CheckError, match=r"tree gated at typ: the library lacks the pulse-width arc of "
                                                r"flop1/CLK low \(arcs:sg13g2_dfrbp_2/typ/CLK_low\)"):
        correlate.time_tree(trees.fixed("gated"), "typ", liberty, library_check.pulse_levels(liberty),
                            tmp_path / "build")


@pytest.mark.parametrize("key", ["arcs:sg13g2_dfrbp_2/typ/*", "arcs:sg13g2_dfrbp_2/*/CLK_low",
                                 "arcs:sg13g2_dfrbp_2/slow/CLK_low", "arcs:sg13g2_dfrbp_2/typ/CLK_high"])
def test_only_an_exact_pending_row_excuses_a_missing_arc(tmp_path, key):
    liberty = _without_low_width(tmp_path)

    with pytest.raises(checks.CheckError, match="which signoff/pending does not name"):
        correlate.time_tree(trees.fixed("gated"), "typ", liberty, library_check.pulse_levels(liberty),
                            tmp_path / "build", [(key, "left out")])


def test_missing_arc_under_an_exact_pending_row_is_timed_from_its_arrivals(tmp_path):
    liberty = _without_low_width(tmp_path)
    listed = [("arcs:sg13g2_dfrbp_2/typ/CLK_low", "missed the proof at slew 90 ps")]
    rows = correlate.time_tree(trees.fixed("gated"), "typ", liberty, library_check.pulse_levels(liberty),
                               tmp_path / "lacking", listed)
    full = correlate.time_tree(trees.fixed("gated"), "typ", LIBERTY / "sg13g2_dc_typ.lib",
                               library_check.pulse_levels(LIBERTY / "sg13g2_dc_typ.lib"), tmp_path / "full")
    found = {(row.pin, row.level): row for row in rows}
    whole = {(row.pin, row.level): row for row in full}

    assert sorted(found) == sorted(whole)
    low = found[("flop1/CLK", "low")]
    assert (low.width_ps, low.actual_ps, low.slack_ps, low.reconvergence_ps) == (None, None, None, None)
    assert low.note == ("no library width, arrivals without credit; arcs:sg13g2_dfrbp_2/typ/CLK_low in "
                        "signoff/pending: missed the proof at slew 90 ps")
    assert low.run == whole[("flop1/CLK", "low")].run == "rise"

    # the same arrivals as the reported check, before its credit
    reported = whole[("flop1/CLK", "low")]
    assert low.open_ps == pytest.approx(reported.open_ps, abs=0.1)
    assert low.close_ps == pytest.approx(reported.close_ps - reported.reconvergence_ps, abs=0.1)
    assert all(row.note == "" for key, row in found.items() if key != ("flop1/CLK", "low"))


@pytest.mark.parametrize("shift, passes", [(0.09, True), (-0.09, True), (0.11, False), (-0.11, False)])
def test_arrivals_within_the_printed_rounding_of_the_report(recorded, arrivals, shift, passes):
    moved = dict(arrivals)
    plain = dict(arrivals["plain"])
    pin = plain["flop1/CLK"]
    opening = round(101.7 + shift, 4)
    plain["flop1/CLK"] = checks.Arrivals(pin.pin, opening, *dataclasses.astuple(pin)[2:])
    moved["plain"] = plain

    if passes:
        assert len(_choose(recorded, moved)) == 12
    else:
        with pytest.raises(checks.CheckError, match=f"flop1/CLK high opens at 101.7 ps .* arrivals give {opening:g}"):
            _choose(recorded, moved)


def test_pin_arrivals_take_the_latest_opening_and_the_earliest_closing():
    arrivals = checks.Arrivals("flop1/CLK", 110.0, 100.0, 620.0, 600.0, 40.0, 35.0)

    assert checks.pin_arrivals(arrivals, "high", PERIOD_PS, "here") == (110.0, 600.0)
    assert checks.pin_arrivals(arrivals, "low", PERIOD_PS, "here") == (620.0, 1100.0)
    with pytest.raises(checks.CheckError, match="beyond the period"):
        checks.pin_arrivals(checks.Arrivals("flop1/CLK", 110.0, 100.0, 620.0, 1200.0, 40.0, 35.0), "high",
                            PERIOD_PS, "here")


@pytest.mark.parametrize("change, said", [
    (lambda lines: lines[:-1], "no arrivals of"),
    (lambda lines: lines + ["flop9/CLK 0.1 0.1 0.5 0.5 0.04 0.03"], "arrivals of flop9/CLK not asked"),
    (lambda lines: lines + lines[:1], "appears twice"),
    (lambda lines: [lines[0].replace(" 0.", " O.", 1)] + lines[1:], "not a number"),
    (lambda lines: [" ".join(lines[0].split()[:-1])] + lines[1:], "a pin and six figures"),
    (lambda lines: [lines[0].rsplit(" ", 1)[0] + " nan"] + lines[1:], "not a number"),
])
def test_garbled_arrivals_fail(tmp_path, recorded, change, said):
    kept = recorded[0]
    lines = sta.arrivals_path(RECORDED, sta.RUNS[2]).read_text().splitlines()
    path = tmp_path / "plain.arrivals"
    path.write_text("\n".join(change(lines)) + "\n")

    with pytest.raises(checks.CheckError, match=said):
        checks.read_arrivals(path, {pin for pin, _ in kept})


def test_missing_arrivals_fail(tmp_path):
    with pytest.raises(checks.CheckError, match="cannot read arrivals"):
        checks.read_arrivals(tmp_path / "none.arrivals", {"flop1/CLK"})


@pytest.mark.parametrize("arguments", [["--trees", "gated", "gated"], ["--trees", "gated", "--corners", "typ", "typ"]])
def test_repeated_tree_or_corner_is_refused(tmp_path, arguments):
    done = _command(*arguments, "--out", str(tmp_path / "paths"), "--build", str(tmp_path / "build"))

    assert done.returncode == 2
    assert len(done.stderr.strip().splitlines()) == 1 and "more than once" in done.stderr
    assert not (tmp_path / "paths").exists() and not (tmp_path / "build").exists()


def test_correlate_refuses_a_repeated_corner(tmp_path):
    with pytest.raises(checks.CheckError, match="corner typ is asked more than once"):
        correlate.correlate([trees.fixed("gated")], ["typ", "typ"], LIBERTY, tmp_path / "paths", tmp_path / "build",
                            1, "test")


def test_hung_opensta_fails_with_its_run_folder(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "sta").write_text("#!/bin/sh\nsleep 60\n")
    (folder / "sta").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(sta, "LIMIT_S", 1)
    (tmp_path / "run").mkdir()

    with pytest.raises(sta.StaError, match=rf"had not ended after 1 s, in run folder {tmp_path / 'run'}"):
        sta.run(sta.RUNS[2], tmp_path / "run", "report_checks\n")

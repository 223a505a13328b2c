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


@pytest.fixture(scope="module")
def levels():
    return library_check.pulse_levels(LIBERTY / "sg13g2_dc_typ.lib")


@pytest.fixture(scope="module")
def recorded(levels):
    module, instances = trees.read(RECORDED / "mixed.v")
    kept, disabled, wanted = checks.expected_sets(instances, levels)
    texts = {run.name: (RECORDED / f"{run.name}.txt").read_text() for run in sta.RUNS}
    return kept, disabled, texts, wanted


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


def _blocks(text):
    return ["Pin: " + block for block in text.split("Pin: ")[1:]]


def test_recorded_reports_give_one_row_per_check(recorded):
    rows = {(row.pin, row.level): row for row in checks.choose("mixed", _reports(recorded), _wanted(recorded),
                                                               LATENCY_PS)}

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
                                 close_ps=591.1, reconvergence_ps=8.6, width_ps=146.1, actual_ps=439.4, slack_ps=293.3)


@pytest.mark.parametrize("old, new, said", [
    ("             0.1517   open edge arrival time", "             0.1517   open edge arival time", "open arrival"),
    ("   0.0086    0.5911   clock reconvergence pessimism", "   0.0086    0.59l1   clock reconvergence pessimism",
     "reconvergence"),
    ("             0.2933   slack (MET)", "             0.2833   slack (MET)", "slack reads"),
    ("             0.2933   slack (MET)", "             0.2933   slack (VIOLATED)", "marked VIOLATED"),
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
                     ("0.2933   slack (MET)", "0.2847   slack (MET)")]:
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


def test_tree_without_disabled_runs_fails(recorded):
    # R4: the gate's own CLK is checked only with CLK to GCLK disabled
    reports = {name: found for name, found in _reports(recorded).items() if not name.endswith("_disabled")}

    with pytest.raises(checks.CheckError, match="no fall_disabled run for gate1/CLK high"):
        checks.choose("mixed", reports, _wanted(recorded), LATENCY_PS)


@pytest.mark.parametrize("swapped", [("rise", "fall"), ("rise_disabled", "fall_disabled")])
def test_latency_on_the_closing_edge_fails(recorded, swapped):
    # R12: a check taken from the run whose latency sits on its closing edge
    reports = _reports(recorded)
    first, second = swapped
    reports[first], reports[second] = reports[second], reports[first]

    with pytest.raises(checks.CheckError, match="belongs on the opening edge alone"):
        checks.choose("mixed", reports, _wanted(recorded), LATENCY_PS)


@pytest.mark.parametrize("latency, passes", [(50.1, True), (49.9, True), (50.2, False), (49.8, False)])
def test_latency_within_the_printed_rounding(recorded, latency, passes):
    if passes:
        assert len(checks.choose("mixed", _reports(recorded), _wanted(recorded), latency)) == 12
    else:
        with pytest.raises(checks.CheckError, match="belongs on the opening edge alone"):
            checks.choose("mixed", _reports(recorded), _wanted(recorded), latency)


@pytest.mark.parametrize("slack, passes", [("0.2934", True), ("0.2932", True), ("0.2935", False), ("0.2931", False)])
def test_report_sums_within_the_printed_rounding(recorded, slack, passes):
    text = recorded[2]["rise"].replace("             0.2933   slack (MET)", f"             {slack}   slack (MET)", 1)
    if passes:
        assert checks.read(text, "rise", "rise")[0].slack_ps == float(slack) * 1000
    else:
        with pytest.raises(checks.CheckError, match="slack reads"):
            checks.read(text, "rise", "rise")


def test_wrong_latency_figure_fails(recorded):
    with pytest.raises(checks.CheckError, match="moves the opening arrival by 50 ps"):
        checks.choose("mixed", _reports(recorded), _wanted(recorded), 70.0)


def test_opening_edge_must_agree_with_the_netlist(recorded):
    wanted = _wanted(recorded)
    key = ("latch2/GATE_N", "low")
    sink = wanted[key]
    wanted[key] = trees.Sink(sink.instance, sink.cell, sink.pin, sink.inversions + 1, sink.gated)

    with pytest.raises(checks.CheckError, match="opens on the source's rise edge in the report"):
        checks.choose("mixed", _reports(recorded), wanted, LATENCY_PS)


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
    fast.write_text(fast.read_text().replace("cell (sg13g2_dfrbpq_1)", "cell (sg13g2_dfrbpq_9)"))
    out = tmp_path / "paths"
    out.mkdir()
    (out / "typ.csv").write_text("as it was\n")

    done = _command("--trees", "gated", "--corners", "typ", "fast", "--liberty", str(liberty), "--out", str(out),
                    "--build", str(tmp_path / "build"))

    assert done.returncode == 1
    assert len(done.stderr.strip().splitlines()) == 1 and "module sg13g2_dfrbpq_1 not found" in done.stderr
    assert sorted(p.name for p in out.iterdir()) == ["typ.csv"]
    assert (out / "typ.csv").read_text() == "as it was\n"

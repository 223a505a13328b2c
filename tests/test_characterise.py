from pathlib import Path

import pytest

from degrade_correlator import cells, characterise
from degrade_correlator.characterise import Table
from degrade_correlator.kit import Kit
from degrade_correlator.search import Outcome

BOUND = (5.0, 2.0)


@pytest.fixture(scope="module")
def corner():
    return Kit().corner("typ")


def _outcome(width, criterion="pushout"):
    return Outcome(None, width, None, criterion, [object()] * 3)


def _point(rise, fall, floor):
    """Outcomes of the two latch cases; a width at the floor is the full-swing width."""
    def one(width):
        return _outcome(max(width, floor), "input_swing" if width <= floor else "pushout")
    return {"Q_rise": one(rise), "Q_fall": one(fall)}


def _cell_width(slew):
    return 80.0 + 0.25 * slew, 60.0 + 0.1 * slew


def _table(corner, slews):
    table = Table(cells.cell("sg13g2_dlhq_1").arc("GATE_high"), corner, BOUND)
    for slew in slews:
        table.points[slew] = _point(*_cell_width(slew), slew / 0.6)
    return table


@pytest.mark.parametrize("order", [("Q_rise", "Q_fall"), ("Q_fall", "Q_rise")])
def test_widest_case_wins_in_either_order(order):
    outcomes = {"Q_rise": _outcome(76.3), "Q_fall": _outcome(55.9, "no_switch")}
    arc = cells.cell("sg13g2_dlhq_1").arc("GATE_high")
    ordered = tuple(next(c for c in arc.cases if c.name == name) for name in order)
    assert characterise.widest(outcomes, ordered) == (76.3, "pushout", "Q_rise")
    swapped = {"Q_rise": _outcome(55.9, "no_switch"), "Q_fall": _outcome(76.3)}
    assert characterise.widest(swapped, ordered) == (76.3, "pushout", "Q_fall")


def test_first_knee_probe_continues_the_cell_width_to_the_full_swing_line(corner):
    table = _table(corner, corner.kit_slews_ps)
    assert table.knee_interval() == (18.6, 516.36)
    (slew, kind), *rest = table.probes()
    assert kind == "knee"
    assert slew == pytest.approx(0.6 * (80.0 + 0.25 * 18.6), rel=1e-6)
    assert [k for _, k in rest] == ["midpoint", "midpoint"]


def test_second_knee_probe_uses_the_slope_of_the_cell_width(corner):
    table = _table(corner, [18.6, 50.0, 516.36, 1263.0, 2507.4])
    knee = [s for s, k in table.probes() if k == "knee"]
    # 80 + 0.25 s = s / 0.6 at s = 56.47
    assert knee == [pytest.approx(80.0 / (1 / 0.6 - 0.25), rel=1e-6)]


def test_knee_probes_stop_within_half_the_bound(corner):
    table = _table(corner, [18.6, 56.0, 516.36, 1263.0, 2507.4])
    assert all(kind == "midpoint" for _, kind in table.probes())


def test_midpoint_inside_half_the_bound_holds_the_interval(corner):
    table = _table(corner, [18.6, 56.4705, 516.36, 1263.0, 2507.4])
    table.settle(37.5, "midpoint", _point(*_cell_width(37.5), 37.5 / 0.6))
    assert 37.5 not in table.points
    assert (18.6, 56.4705) in table.settled


def test_midpoint_just_past_half_the_bound_is_added(corner):
    table = _table(corner, [18.6, 56.4705, 516.36, 1263.0, 2507.4])
    interpolated = (table.written(18.6)[0] + table.written(56.4705)[0]) / 2
    slew = (18.6 + 56.4705) / 2
    allowed = 0.5 * max(0.05 * interpolated, 2.0)
    table.settle(slew, "midpoint", {"Q_rise": _outcome(interpolated - allowed * 1.01),
                                    "Q_fall": _outcome(40.0)})
    assert slew in table.points
    assert table.checks[-1]["added"]


def test_prediction_inside_an_interval_interpolates_the_case(corner):
    table = _table(corner, [18.6, 56.4705, 516.36])
    assert table.prediction("Q_fall", 30.0) == pytest.approx(max(30 / 0.6, 60.0 + 0.1 * 30.0), rel=0.05)


def test_load_is_the_kits_smallest_delay_load(corner):
    assert characterise.load_ff(corner) == pytest.approx(1.0)


def test_result_keeps_every_case_and_the_binding_one(corner):
    table = _table(corner, corner.kit_slews_ps)
    result = table.result()
    assert result["binding_case"][0] == "Q_rise"
    assert result["criteria"][1:] == ["input_swing"] * 3
    assert set(result["cases"]) == {"Q_rise", "Q_fall"}


def test_flat_cell_width_needs_no_second_knee_probe(corner):
    """A clock-low width that stays at 152.2 ps meets the full-swing width at 91.33 ps."""
    table = Table(cells.cell("sg13g2_dlhq_1").arc("GATE_high"), corner, BOUND)
    for slew in [18.6, 91.33, 516.36]:
        table.points[slew] = _point(152.2, 100.0, slew / 0.6)
    assert table.knee_interval() == (18.6, 91.33)
    assert [kind for _, kind in table.probes()] == ["midpoint", "midpoint"]


def _fake_characterise(cell_name, corner_name, results_dir, build_dir, part="constraints", arcs=None):
    if cell_name == "bad":
        raise characterise.search.SearchError(f"{cell_name} at {corner_name}: no result line")
    out = characterise.Path(results_dir) / corner_name / characterise.result_name(cell_name, part)
    out.parent.mkdir(parents=True, exist_ok=True)
    named = "" if arcs is None else ', "arcs": [%s]' % ", ".join(f'"{a}"' for a in arcs)
    out.write_text('{"cell": "%s"%s}\n' % (cell_name, named))


def _fake_delays(cell_name, corner_name, results_dir, build_dir):
    out = characterise.Path(results_dir) / corner_name / f"{cell_name}.delay.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text('{"cell": "%s"}\n' % cell_name)


def test_results_move_in_when_every_job_succeeds(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "characterise", _fake_characterise)
    done = characterise.characterise_all(["good", "other"], ["typ", "fast"], tmp_path / "results", tmp_path / "build", 2,
                                         parts=("constraints",))
    assert sorted((c, k, p) for c, k, p, _ in done) == [
        ("good", "fast", "constraints"), ("good", "typ", "constraints"),
        ("other", "fast", "constraints"), ("other", "typ", "constraints")]
    assert sorted(str(p.relative_to(tmp_path)) for p in tmp_path.rglob("*.json")) == [
        "results/fast/good.json", "results/fast/other.json", "results/typ/good.json", "results/typ/other.json"]


def test_both_parts_write_both_files(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "characterise", _fake_characterise)
    monkeypatch.setattr(characterise.delay, "characterise", _fake_delays)
    done = characterise.characterise_all(["sg13g2_inv_2"], ["typ"], tmp_path / "results", tmp_path / "build", 2)
    assert sorted(p for _, _, p, _ in done) == ["constraints", "delay"]
    assert sorted(str(p.relative_to(tmp_path)) for p in tmp_path.rglob("*.json")) == [
        "results/typ/sg13g2_inv_2.delay.json", "results/typ/sg13g2_inv_2.json"]


def test_search_sessions_start_before_delays_and_the_longest_first():
    work = characterise._work(["sg13g2_inv_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_slgcp_1"], ["typ"],
                              characterise.PARTS)
    assert work[:6] == [("sg13g2_dlhq_1", "typ", "checks"), ("sg13g2_slgcp_1", "typ", "checks"),
                        ("sg13g2_sdfbbp_1", "typ", "constraints"), ("sg13g2_slgcp_1", "typ", "constraints"),
                        ("sg13g2_dlhq_1", "typ", "constraints"), ("sg13g2_inv_2", "typ", "constraints")]
    assert work[6] == ("sg13g2_sdfbbp_1", "typ", "delay")


def test_checks_part_writes_its_own_file(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "characterise", _fake_characterise)
    done = characterise.characterise_all(["sg13g2_dlhq_1", "sg13g2_inv_2"], ["typ"], tmp_path / "results",
                                         tmp_path / "build", 2, parts=("checks",))
    assert [(c, p) for c, _, p, _ in done] == [("sg13g2_dlhq_1", "checks")]
    assert [p.name for p in (tmp_path / "results" / "typ").iterdir()] == ["sg13g2_dlhq_1.checks.json"]


def test_named_arcs_narrow_the_checks_part(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "characterise", _fake_characterise)
    characterise.characterise_all(["sg13g2_dlhq_1"], ["typ"], tmp_path / "results", tmp_path / "build", 1,
                                  parts=("checks",), arcs=["D_setup_rise"])
    written = (tmp_path / "results" / "typ" / "sg13g2_dlhq_1.checks.json").read_text()
    assert written == '{"cell": "sg13g2_dlhq_1", "arcs": ["D_setup_rise"]}\n'
    assert [a.name for a in characterise.checked_arcs(cells.cell("sg13g2_dlhq_1"), ["D_hold_fall"])] == ["D_hold_fall"]


@pytest.mark.parametrize("arcs, parts, message", [
    (["D_setup_ris"], ("checks",), "sg13g2_dlhq_1 has no setup or hold arc D_setup_ris"),
    (["GATE_high"], ("checks",), "sg13g2_dlhq_1 has no setup or hold arc GATE_high"),
    (["D_setup_rise"], ("constraints", "delay"), "named arcs narrow the checks part, which is not asked for"),
])
def test_named_arcs_outside_the_checks_part_are_refused(tmp_path, arcs, parts, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.characterise_all(["sg13g2_dlhq_1"], ["typ"], tmp_path / "results", tmp_path / "build", 1,
                                      parts=parts, arcs=arcs)
    assert not (tmp_path / "results" / "typ" / "sg13g2_dlhq_1.checks.json").exists()


@pytest.mark.parametrize("names", [("good", "bad"), ("bad", "good")])
def test_one_failed_job_moves_no_results_in(tmp_path, monkeypatch, names):
    monkeypatch.setattr(characterise, "characterise", _fake_characterise)
    (tmp_path / "results" / "typ").mkdir(parents=True)
    (tmp_path / "results" / "typ" / "good.json").write_text("old\n")
    with pytest.raises(characterise.search.SearchError, match="bad at typ"):
        characterise.characterise_all(list(names), ["typ"], tmp_path / "results", tmp_path / "build", 2,
                                      parts=("constraints",))
    assert [p.name for p in tmp_path.iterdir()] == ["results"]
    assert (tmp_path / "results" / "typ" / "good.json").read_text() == "old\n"
    assert [p.name for p in (tmp_path / "results" / "typ").iterdir()] == ["good.json"]


@pytest.mark.parametrize("blocked", ["sg13g2_inv_2.delay.json", "sg13g2_inv_2.json"])
def test_blocked_target_moves_no_results_in(tmp_path, monkeypatch, blocked):
    """Either file of a cell blocked by a folder leaves the other file as it was."""
    monkeypatch.setattr(characterise, "characterise", _fake_characterise)
    monkeypatch.setattr(characterise.delay, "characterise", _fake_delays)
    folder = tmp_path / "results" / "typ"
    folder.mkdir(parents=True)
    for name in ("sg13g2_inv_2.json", "sg13g2_inv_2.delay.json"):
        if name == blocked:
            (folder / name).mkdir()
        else:
            (folder / name).write_text("old\n")
    with pytest.raises(IsADirectoryError, match=f"a folder stands where a file is to be moved in: '{folder / blocked}'"):
        characterise.characterise_all(["sg13g2_inv_2"], ["typ"], tmp_path / "results", tmp_path / "build", 2)
    assert sorted(p.name for p in tmp_path.iterdir()) == ["results"]
    assert [(p.name, p.read_text()) for p in folder.iterdir() if p.is_file()] == [
        (name, "old\n") for name in ("sg13g2_inv_2.json", "sg13g2_inv_2.delay.json") if name != blocked]


def test_failed_second_move_puts_the_first_file_back(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "characterise", _fake_characterise)
    monkeypatch.setattr(characterise.delay, "characterise", _fake_delays)
    folder = tmp_path / "results" / "typ"
    folder.mkdir(parents=True)
    for name in ("sg13g2_inv_2.json", "sg13g2_inv_2.delay.json"):
        (folder / name).write_text("old\n")
    real = characterise.os.replace
    moved = []

    def replace(source, target):
        if Path(target) == folder / "sg13g2_inv_2.delay.json" and Path(source).name == Path(target).name:
            raise OSError(28, "No space left on device")
        moved.append(target)
        real(source, target)

    monkeypatch.setattr(characterise.files.os, "replace", replace)
    with pytest.raises(OSError, match="No space left on device"):
        characterise.characterise_all(["sg13g2_inv_2"], ["typ"], tmp_path / "results", tmp_path / "build", 2)
    assert moved
    assert {p.name: p.read_text() for p in folder.iterdir()} == {"sg13g2_inv_2.json": "old\n",
                                                                 "sg13g2_inv_2.delay.json": "old\n"}
    assert sorted(p.name for p in tmp_path.iterdir()) == ["results"]


@pytest.mark.parametrize("names", [["sg13g2_inv_2", "sg13g2_dlhq_1"], ["sg13g2_dlhq_1", "sg13g2_inv_2"]])
def test_longest_first_counts_the_tables_of_the_part(names):
    assert characterise.longest_first(names, "checks") == ["sg13g2_dlhq_1", "sg13g2_inv_2"]
    assert characterise.longest_first(["sg13g2_dlhq_1", "sg13g2_dllrq_1"], "constraints")[0] == "sg13g2_dllrq_1"


def test_cell_without_a_plan_keeps_every_part_so_its_job_fails_by_name():
    assert all(characterise.has_part("sg13g2_unplanned_1", part) for part in characterise.PARTS)
    assert not characterise.has_part("sg13g2_sdfbbp_1", "checks")

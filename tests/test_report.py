import shutil
import sys
from pathlib import Path

import pytest

from degrade_correlator import report
from degrade_correlator.__main__ import main
from degrade_correlator.report import ReportError

CASE = Path(__file__).parent / "cases" / "report" / "proof.csv"
SIGNOFF = Path(__file__).parent / "fixtures" / "report" / "signoff"
MODELS = SIGNOFF / "models"
REFERENCE = MODELS / "reference.typ.csv"
COMMAND = "python -m degrade_correlator report --proof proof.csv --reference models --out reports"
PNG = b"\x89PNG\r\n\x1a\n"
SIZE_LIMIT = 50_000


def _models(tmp_path, text=None, **files):
    """A copy of the fixture's sign-off folder, with its typ file replaced by text if given."""
    folder = tmp_path / "signoff"
    shutil.copytree(SIGNOFF, folder)
    if text is not None:
        (folder / "models" / "reference.typ.csv").write_text(text)
    for name, content in files.items():
        (folder / "models" / f"reference.{name}.csv").write_text(content)
    return folder / "models"


def test_reference_reads_back():
    rows = report.read_reference(REFERENCE)
    assert len(rows) == len(REFERENCE.read_text().splitlines()) - 1
    first = rows[0]
    assert first["cell"] == "sg13g2_dfrbp_2"
    assert first["error_pct"] == pytest.approx(100 * (152.21 - 131.073) / 131.073)


def test_missing_reference_is_an_error(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        report.read_reference(tmp_path / "reference.typ.csv")


def _field(line, column, value):
    fields = line.split(",")
    fields[report.REFERENCE_COLUMNS.index(column)] = value
    return ",".join(fields)


@pytest.mark.parametrize("damage, where", [
    ("no_header", ":1:"), ("column", ":1:"), ("number", ":2:"), ("infinite", ":3:"), ("zero", ":2:"),
    ("short", ":3:"), ("long", ":2:"),
])
def test_garbled_reference_is_an_error(tmp_path, damage, where):
    lines = REFERENCE.read_text().splitlines()
    if damage == "no_header":
        lines = lines[1:]
    elif damage == "column":
        lines[0] = lines[0].replace("kit_ps", "kit")
    elif damage == "number":
        lines[1] = _field(lines[1], "own_ps", "l52.21")
    elif damage == "infinite":
        lines[2] = _field(lines[2], "kit_ps", "inf")
    elif damage == "zero":
        lines[1] = _field(lines[1], "kit_ps", "0.0")
    elif damage == "short":
        lines[2] = lines[2].rsplit(",", 1)[0]
    else:
        lines[1] += ",1.0"
    path = tmp_path / "reference.typ.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ReportError, match=f"^{path}{where}"):
        report.read_reference(path)


@pytest.mark.parametrize("values", [(1.5, -2.5), (-2.5, 1.5)])
def test_worst_is_the_largest_error_in_either_order(values):
    assert report.worst(list(values)) == -2.5


@pytest.mark.parametrize("values", [(2.0, -2.0), (-2.0, 2.0)])
def test_worst_of_two_as_large_is_the_positive_in_either_order(values):
    assert report.worst(list(values)) == 2.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_cell_at_a_corner_in_either_order(order):
    ours = {"pct": [0.5, -1.25][::order], "ps": [-3.0, 2.0][::order]}
    row = report.summary("sg13g2_dlhq_1", "typ", ours, [4.0, -7.5, 6.0][::order], "figure.png")
    assert (row["worst_pct"], row["worst_ps"], row["kit_worst_pct"]) == ("-1.250", "-3.000", "-7.500")


def test_every_kind_of_proof_row_counts():
    rows = [{"cell": "c", "corner": "typ", "arc": "CLK_high", "error_ps": "0.5", "error_pct": "0.4"},
            {"cell": "c", "corner": "typ", "arc": "CLK_Q", "error_ps": "0.2", "error_pct": "1.1"},
            {"cell": "c", "corner": "typ", "arc": "RESET_B_recovery", "error_ps": "-1.5", "error_pct": ""}]
    assert report.proof_errors(rows) == {("c", "typ"): {"pct": [0.4, 1.1], "ps": [-1.5]}}


@pytest.mark.parametrize("values, beyond", [([100.0, -100.0, 3.0], 0), ([100.001, -2.0], 1), ([-100.001, 2.0], 1)])
def test_errors_just_past_the_fold_go_into_the_end_bins(values, beyond):
    clipped, edges, found = report._folded(values, report.FOLD_PCT)
    assert found == beyond
    assert -report.FOLD_PCT <= edges[0] and edges[-1] <= report.FOLD_PCT


def test_figures_and_table_are_written(tmp_path):
    table, notes = report.report(CASE, MODELS, tmp_path / "reports", COMMAND)
    assert notes == []
    assert [(row["cell"], row["corner"]) for row in table] == [
        ("sg13g2_dfrbp_2", "typ"), ("sg13g2_dlhq_1", "typ"), ("sg13g2_slgcp_1", "typ")]
    for row in table:
        path = tmp_path / "reports" / row["figure"]
        data = path.read_bytes()
        assert data.startswith(PNG)
        assert len(data) < SIZE_LIMIT
    lines = (tmp_path / "reports" / "histograms.csv").read_text().splitlines()
    assert lines[0].startswith(f"# made by: {COMMAND} (proof report made by: python -m degrade_correlator prove ")
    assert lines[0].endswith("; signoff 1.6c)")
    assert len(lines) == 2 + len(table)
    assert sorted(p.name for p in (tmp_path / "reports").iterdir()) == ["histograms", "histograms.csv"]


def test_same_inputs_give_the_same_bytes(tmp_path):
    report.report(CASE, MODELS, tmp_path / "first", COMMAND)
    report.report(CASE, MODELS, tmp_path / "second", COMMAND)
    first = {p.relative_to(tmp_path / "first"): p.read_bytes() for p in (tmp_path / "first").rglob("*") if p.is_file()}
    second = {p.relative_to(tmp_path / "second"): p.read_bytes() for p in (tmp_path / "second").rglob("*")
              if p.is_file()}
    assert len(first) == 4
    assert first == second


def test_a_second_run_replaces_every_figure(tmp_path):
    out = tmp_path / "reports"
    (out / "histograms").mkdir(parents=True)
    (out / "histograms" / "sg13g2_old_1-typ.png").write_bytes(PNG)
    report.report(CASE, MODELS, out, COMMAND)
    assert not (out / "histograms" / "sg13g2_old_1-typ.png").exists()
    assert sorted(p.name for p in out.iterdir()) == ["histograms", "histograms.csv"]


def test_a_cell_missing_from_one_input_entirely_is_said(tmp_path):
    lines = CASE.read_text().splitlines()
    proof = tmp_path / "proof.csv"
    proof.write_text("\n".join(line for line in lines if not line.startswith("sg13g2_slgcp_1,")) + "\n")
    table, notes = report.report(proof, MODELS, tmp_path / "reports", COMMAND)
    assert notes == ["sg13g2_slgcp_1 is not in proof.csv at all; its figures show the kit comparison only"]
    row = [row for row in table if row["cell"] == "sg13g2_slgcp_1"][0]
    assert (row["points_pct"], row["points_ps"], row["entries"]) == (0, 0, 13)
    assert (tmp_path / "reports" / row["figure"]).read_bytes().startswith(PNG)


def test_a_cell_missing_at_one_corner_is_an_error_and_writes_nothing(tmp_path):
    lines = REFERENCE.read_text().splitlines()
    slow = "\n".join([lines[0]] + [line for line in lines if line.startswith("sg13g2_dlhq_1,")]) + "\n"
    models = _models(tmp_path, slow=slow)
    out = tmp_path / "reports"
    (out / "histograms").mkdir(parents=True)
    (out / "histograms" / "sg13g2_old_1-typ.png").write_bytes(PNG)
    with pytest.raises(ReportError, match="sg13g2_dlhq_1 at slow is in reference in .* but not in proof.csv"):
        report.report(CASE, models, out, COMMAND)
    assert sorted(p.name for p in out.rglob("*")) == ["histograms", "sg13g2_old_1-typ.png"]


def test_garbled_input_leaves_the_old_report_whole(tmp_path):
    out = tmp_path / "reports"
    report.report(CASE, MODELS, out, COMMAND)
    before = {p: p.read_bytes() for p in out.rglob("*") if p.is_file()}
    lines = REFERENCE.read_text().splitlines()
    lines[-1] = lines[-1].rsplit(",", 1)[0]
    models = _models(tmp_path, "\n".join(lines) + "\n")
    with pytest.raises(ReportError, match=f"reference.typ.csv:{len(lines)}: 6 fields"):
        report.report(CASE, models, out, "another command")
    assert {p: p.read_bytes() for p in out.rglob("*") if p.is_file()} == before
    assert sorted(p.name for p in out.iterdir()) == ["histograms", "histograms.csv"]


@pytest.mark.parametrize("damage", ["missing", "no_version", "no_reference"])
def test_signoff_report_that_cannot_name_the_run_is_an_error(tmp_path, damage):
    models = _models(tmp_path)
    path = models.parent / "report.json"
    if damage == "missing":
        path.unlink()
    elif damage == "no_version":
        path.write_text(path.read_text().replace('"version": "1.6c",', ""))
    else:
        path.write_text(path.read_text().replace('"reference": {', '"lock": {'))
    with pytest.raises(ReportError, match=str(path)):
        report.report(CASE, models, tmp_path / "reports", COMMAND)
    assert not (tmp_path / "reports" / "histograms.csv").exists()


def test_reference_folder_with_an_unknown_corner_is_an_error(tmp_path):
    models = _models(tmp_path, nominal=REFERENCE.read_text())
    with pytest.raises(ReportError, match="reference.nominal.csv: corner nominal"):
        report.read_references(models)


def test_command_refuses_in_one_line(tmp_path, capsys, monkeypatch):
    arguments = ["report", "--proof", str(CASE), "--reference", str(tmp_path / "models"), "--out", str(tmp_path)]
    monkeypatch.setattr(sys, "argv", ["degrade_correlator", *arguments])
    with pytest.raises(SystemExit) as exit:
        main(arguments)
    assert exit.value.code == 1
    lines = capsys.readouterr().err.splitlines()
    assert lines == [f"python -m degrade_correlator report: reference folder {tmp_path / 'models'} is missing"]


def test_command_writes_the_report(tmp_path, capsys, monkeypatch):
    arguments = ["report", "--proof", str(CASE), "--reference", str(MODELS), "--out", str(tmp_path / "reports")]
    monkeypatch.setattr(sys, "argv", ["degrade_correlator", *arguments])
    main(arguments)
    assert capsys.readouterr().out.splitlines()[-1] == (
        f"wrote 3 figures in {tmp_path / 'reports' / 'histograms'} and their table "
        f"{tmp_path / 'reports' / 'histograms.csv'}")
    first = (tmp_path / "reports" / "histograms.csv").read_text().splitlines()[0]
    assert first.startswith(f"# made by: python -m degrade_correlator report --proof {CASE} ")


# a reference cut short or repeated (E11)

@pytest.mark.parametrize("cut", [1, 3])
def test_reference_cut_mid_number_is_an_error(tmp_path, cut):
    text = REFERENCE.read_text()
    path = tmp_path / "reference.typ.csv"
    path.write_text(text.rstrip("\r\n")[:-cut])
    with pytest.raises(ReportError, match=f"^{path}: the last line has no end"):
        report.read_reference(path)


def test_reference_ending_its_last_line_reads(tmp_path):
    path = tmp_path / "reference.typ.csv"
    path.write_text(REFERENCE.read_text().rstrip("\r\n") + "\n")
    assert len(report.read_reference(path)) == len(report.read_reference(REFERENCE))


@pytest.mark.parametrize("repeat", ["every", "one changed"])
def test_reference_with_an_entry_twice_is_an_error(tmp_path, repeat):
    lines = REFERENCE.read_text().splitlines()
    if repeat == "every":
        lines += lines[1:]
        where = len(REFERENCE.read_text().splitlines()) + 1
    else:
        lines.append(_field(lines[3], "own_ps", "999.0"))
        where = len(lines)
    path = tmp_path / "reference.typ.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ReportError, match=f"^{path}:{where}: the entry .* stands already on line "):
        report.read_reference(path)


def test_proof_with_a_row_twice_draws_nothing(tmp_path):
    lines = CASE.read_text().splitlines()
    proof = tmp_path / "proof.csv"
    proof.write_text("\n".join(lines + lines[2:3]) + "\n")
    with pytest.raises(report.prove.ProofError, match="stands already on line 3"):
        report.report(proof, MODELS, tmp_path / "reports", COMMAND)
    assert not (tmp_path / "reports").exists()


# pulse-width rows over slew and load

def _loaded_row(**changes):
    row = {"cell": "sg13g2_slgcp_1", "corner": "typ", "arc": "CLK_high", "slew_ps": 30.0, "load_ff": 64.8,
           "table_ps": 309.0, "direct_ps": 300.0, "error_ps": 9.0, "error_pct": 3.0, "allowed_ps": 15.0,
           "criterion": "pushout", "binding_case": "GCLK_pulse", "passed": True}
    row.update(changes)
    return row


def _with_loaded(tmp_path, row):
    """The case's rows and one more, written as a proof run writes them."""
    path = tmp_path / "proof.csv"
    report.prove.write_report(report.prove.read_report(CASE) + [row], path, COMMAND)
    return path


def test_loaded_row_counts_as_a_percent_error():
    rows = [{"cell": "c", "corner": "typ", "arc": "CLK_high", "error_ps": "9.0", "error_pct": "3.0", "load_ff": "64.8"}]
    assert report.proof_errors(rows) == {("c", "typ"): {"pct": [3.0], "ps": []}}


def test_loaded_row_takes_its_place_among_the_pulse_width_errors(tmp_path):
    before = {row["cell"]: row for row in report.report(CASE, MODELS, tmp_path / "before", COMMAND)[0]}
    table, notes = report.report(_with_loaded(tmp_path, _loaded_row()), MODELS, tmp_path / "reports", COMMAND)
    row = next(row for row in table if row["cell"] == "sg13g2_slgcp_1")
    assert notes == []
    assert (row["points_pct"], row["points_ps"]) == (before["sg13g2_slgcp_1"]["points_pct"] + 1,
                                                     before["sg13g2_slgcp_1"]["points_ps"])
    assert row["worst_pct"] == "3.000"


@pytest.mark.parametrize("row, what", [
    (_loaded_row(load_ff=None), "load_ff is missing on pulse-width arc CLK_high"),
    (_loaded_row(arc="CLK_low", binding_case="GCLK_enabled"), "load_ff 64.8 on CLK_low, which has no load axis"),
])
def test_report_with_a_refused_loaded_row_draws_nothing(tmp_path, row, what):
    with pytest.raises(report.prove.ProofError, match=what):
        report.report(_with_loaded(tmp_path, row), MODELS, tmp_path / "reports", COMMAND)
    assert not (tmp_path / "reports").exists()

import pytest

from degrade_correlator import __main__ as tool
from degrade_correlator import limits, prove
from degrade_correlator.prove import ProofError

COMMAND = "python -m degrade_correlator prove --cells sg13g2_dfrbp_2"


def _row(slew, arc="CLK_high", error=1.0, direct=100.0):
    allowed = limits.allowed_ps(direct, limits.arc_bound())
    return {"cell": "sg13g2_dfrbp_2", "corner": "typ", "arc": arc, "slew_ps": slew,
            "table_ps": round(direct + error, 4), "direct_ps": direct, "error_ps": error,
            "error_pct": round(100 * error / direct, 3), "allowed_ps": allowed,
            "criterion": "pushout", "binding_case": "Q_rise", "passed": abs(error) <= allowed}


def _report(path, *slews):
    prove.write_report([_row(slew) for slew in slews], path, COMMAND)
    return path


def test_two_reports_give_their_rows_together(tmp_path):
    rows = prove.read_reports([_report(tmp_path / "full.csv", 30.0), _report(tmp_path / "added.csv", 40.0)])
    assert sorted(float(row["slew_ps"]) for row in rows) == [30.0, 40.0]


@pytest.mark.parametrize("order", [("full", "added"), ("added", "full")])
def test_a_point_in_two_reports_fails_in_either_order(tmp_path, order):
    paths = {"full": _report(tmp_path / "full.csv", 30.0, 35.0), "added": _report(tmp_path / "added.csv", 35.0)}
    first, second = (paths[name] for name in order)
    with pytest.raises(ProofError, match=f"{second}: sg13g2_dfrbp_2 typ CLK_high at 35.0 ps stands already in {first}"):
        prove.read_reports([first, second])


def test_a_missing_or_garbled_second_report_fails(tmp_path):
    full = _report(tmp_path / "full.csv", 30.0)
    with pytest.raises(ProofError, match="is missing"):
        prove.read_reports([full, tmp_path / "absent.csv"])
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(full.read_text().replace("CLK_high", "CLK_high,extra", 1))
    with pytest.raises(ProofError, match="garbled"):
        prove.read_reports([full, garbled])


def _loaded_report(path, *loads):
    rows = [dict(_row(30.0), cell="sg13g2_slgcp_1", arc="CLK_high", load_ff=load, binding_case="GCLK_pulse")
            for load in loads]
    prove.write_report(rows, path, COMMAND)
    return path


def test_a_loaded_point_in_two_reports_fails_and_another_load_reads(tmp_path):
    full = _loaded_report(tmp_path / "full.csv", 23.4)
    rows = prove.read_reports([full, _loaded_report(tmp_path / "added.csv", 64.8)])
    assert sorted(float(row["load_ff"]) for row in rows) == [23.4, 64.8]
    again = _loaded_report(tmp_path / "again.csv", 23.4)
    with pytest.raises(ProofError, match=f"{again}: sg13g2_slgcp_1 typ CLK_high at 30.0 ps stands already in {full}"):
        prove.read_reports([full, again])


def _jobs(skip=()):
    return [("results/typ/sg13g2_dlhq_1.json", "results/typ/sg13g2_dlhq_1.delay.json",
             "results/typ/sg13g2_dlhq_1.checks.json", "typ", set(skip), 1, 1, "build")]


def test_every_part_of_a_latch_is_its_own_piece_of_work():
    assert sorted(part for _, _, part in tool._proof_work(_jobs())) == ["checks", "constraints", "delay"]
    assert [part for _, _, part in tool._proof_work(_jobs(), ("checks",))] == ["checks"]


def test_a_part_whose_every_arc_is_skipped_is_left_out():
    skip = {"GATE_high", "GATE_Q", "D_Q"}
    assert [part for _, _, part in tool._proof_work(_jobs(skip))] == ["checks"]


def test_proof_of_an_arc_no_cell_has_is_refused(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        tool.main(["prove", "--cells", "sg13g2_dlhq_1", "--corners", "typ", "--arcs", "D_setup_ris",
                   "--report", str(tmp_path / "proof.csv"), "--build", str(tmp_path / "build")])
    assert stop.value.code != 0
    lines = capsys.readouterr().err.splitlines()
    assert lines == ["python -m degrade_correlator prove: no cell asked has an arc D_setup_ris"]
    assert not (tmp_path / "proof.csv").exists()

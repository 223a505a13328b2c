import pytest

from degrade_correlator import pending
from degrade_correlator.pending import PendingError


def _write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_are_read_with_their_reasons(tmp_path):
    rows = pending.read(_write(tmp_path, "degrade:liberty:sg13g2_slgcp_1/*/present   not written yet\n\nmisses:x  a case\n"))
    assert rows == [("degrade:liberty:sg13g2_slgcp_1/*/present", "not written yet"), ("misses:x", "a case")]


@pytest.mark.parametrize("text", ["degrade:liberty:*/present\n", "norow reason\n"])
def test_garbled_row_is_an_error(tmp_path, text):
    with pytest.raises(PendingError):
        pending.read(_write(tmp_path, text))


def test_missing_list_is_an_error(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        pending.read(tmp_path / "pending")


@pytest.mark.parametrize("key", ["degrade:goals:kit_median_error_typ_constraints_pct", "degrade:reference:typ/plain",
                                 "proof:sg13g2_dlhq_1", "release2:timed-paths"])
def test_accuracy_rows_are_found(key):
    assert pending.accuracy_rows([(key, "a reason")]) == [(key, "a reason")]


@pytest.mark.parametrize("key", ["arcs:sg13g2_dfrbp_2/typ/CLK_low", "misses:r1-bench", "degrade:liberty:*/present",
                                 "faults:ns-as-ps", "release2:path-spice"])
def test_other_rows_are_not_accuracy_rows(key):
    assert pending.accuracy_rows([(key, "a reason")]) == []


def test_missed_arc_must_be_listed():
    rows = [("arcs:sg13g2_dfrbp_2/typ/*", "left out")]
    missed = {("typ", "sg13g2_dfrbp_2", "CLK_low"): {}, ("slow", "sg13g2_dfrbp_2", "CLK_low"): {}}
    assert pending.unlisted_misses(rows, missed) == ["arcs:sg13g2_dfrbp_2/slow/CLK_low"]

import fnmatch
import itertools
from pathlib import Path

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


@pytest.mark.parametrize("key", ["degrade:arcs:sg13g2_dfrbp_2/typ/capacitance/CLK",
                                 "degrade:arcs:sg13g2_dfrbp_2/*/capacitance/CLK"])
def test_tool_row_on_one_pin_capacitance_is_not_an_accuracy_row(key):
    assert pending.accuracy_rows([(key, "tool: charge over the whole swing")]) == []


@pytest.mark.parametrize("key, reason", [
    ("degrade:arcs:sg13g2_dfrbp_2/typ/capacitance/CLK", "charge over the whole swing"),
    ("degrade:arcs:sg13g2_dfrbp_2/typ/capacitance/CLK", " tool: charge over the whole swing"),
    ("degrade:arcs:sg13g2_dfrbp_2/typ/capacitance/*", "tool: charge over the whole swing"),
    ("degrade:arcs:*/typ/capacitance/CLK", "tool: charge over the whole swing"),
    ("degrade:arcs:sg13g2_dfrbp_2/typ/delay/CLK", "tool: charge over the whole swing"),
    ("degrade:arcs:sg13g2_dfrbp_2/typ/capacitance/CLK/x", "tool: charge over the whole swing"),
    ("degrade:arcs:sg13g2_dfrbp_2/*/*/CLK", "tool: charge over the whole swing"),
])
def test_other_arcs_rows_stay_accuracy_rows(key, reason):
    assert pending.accuracy_rows([(key, reason)]) == [(key, reason)]


def test_missed_arc_must_be_listed():
    rows = [("arcs:sg13g2_dfrbp_2/typ/CLK_low", "left out")]
    missed = {("typ", "sg13g2_dfrbp_2", "CLK_low"): {}, ("slow", "sg13g2_dfrbp_2", "CLK_low"): {}}
    assert pending.unlisted_misses(rows, missed) == ["arcs:sg13g2_dfrbp_2/slow/CLK_low"]


@pytest.mark.parametrize("key", ["arcs:*", "arcs:sg13g2_dfrbp_2/typ/*", "arcs:*/typ/CLK_low",
                                 "arcs:sg13g2_dfrbp_2/typ/CLK_lo"])
def test_wildcard_or_other_row_excuses_no_missed_arc(key):
    missed = {("typ", "sg13g2_dfrbp_2", "CLK_low"): {}}
    assert pending.unlisted_misses([(key, "left out")], missed) == ["arcs:sg13g2_dfrbp_2/typ/CLK_low"]


@pytest.mark.parametrize("key, absent", [("degrade:liberty:sg13g2_dlhq_1/fast/present", True),
                                         ("degrade:liberty:*/present", False),
                                         ("degrade:liberty:sg13g2_dlhq_1/*/present", False),
                                         ("degrade:liberty:sg13g2_dlhq_1/slow/present", False)])
def test_only_a_row_naming_the_cell_and_corner_leaves_a_cell_out(key, absent):
    assert pending.absent([(key, "not built")], "sg13g2_dlhq_1", "fast") is absent


def test_list_with_an_accuracy_row_is_refused(tmp_path):
    listing = tmp_path / "pending"
    listing.write_text("release2:clock-trees    not built\nkit_median:typ    waived\n")
    with pytest.raises(pending.PendingError, match="accuracy gates may not stand on the pending list: kit_median:typ"):
        pending.read_without_accuracy(listing)


COMMITTED = Path(__file__).parent.parent / "signoff" / "pending"


@pytest.mark.parametrize("first, second, meet", [
    ("abc", "abc", True),
    ("abc", "abd", False),
    ("a*c", "ab*", True),
    ("a*c", "*b", False),
    ("*a", "b*", True),
    ("a*b", "b*a", False),
    ("*:*", "degrade:goals:kit_median", True),
    ("degrade:*", "*:goals:*", True),
    ("arcs:*", "proof*", False),
    ("degrade:liberty:*/present", "degrade:goals:*", False),
    ("*", "", True),
    ("a", "", False),
])
def test_overlap_is_the_same_in_either_order(first, second, meet):
    assert pending.overlap(first, second) is meet
    assert pending.overlap(second, first) is meet


def _names(length):
    names = [""]
    for size in range(1, length + 1):
        names += ["".join(letters) for letters in itertools.product("ab", repeat=size)]
    return names


def test_overlap_agrees_with_a_search_over_names():
    patterns = _names(3) + ["".join(p) for size in range(1, 4) for p in itertools.product("ab*", repeat=size)
                            if "*" in p]
    names = _names(6)
    for first in patterns:
        for second in patterns:
            common = any(fnmatch.fnmatchcase(n, first) and fnmatch.fnmatchcase(n, second) for n in names)
            assert pending.overlap(first, second) is common, (first, second)


@pytest.mark.parametrize("key", ["*:*", "*", "degrade:*", "*:goals:*", "degrade:go*", "pro*:sg13g2_dlhq_1",
                                 "*/present", "DEGRADE:Goals:*", "degrade:arcs:sg13g2_dlhq_1/typ/GATE_high"])
def test_wildcard_key_that_could_cover_an_accuracy_gate_is_an_accuracy_row(key):
    assert pending.accuracy_rows([(key, "a reason")]) == [(key, "a reason")]


@pytest.mark.parametrize("key", ["arcs:*", "misses:*", "degrade:liberty:sg13g2_slgcp_1/*/present",
                                 "degrade:liberty:*"])
def test_wildcard_key_clear_of_the_accuracy_gates_is_not_an_accuracy_row(key):
    assert pending.accuracy_rows([(key, "a reason")]) == []


@pytest.mark.parametrize("key", ["arcs:sg13g2_dfrbp_2/typ/CLK_?ow", "arcs:sg13g2_dfrbp_2/[st]*/CLK_low",
                                 "misses:r1]"])
def test_key_with_another_wildcard_is_an_error(tmp_path, key):
    with pytest.raises(PendingError, match=r"pending:2: key .* holds the wildcard"):
        pending.read(_write(tmp_path, f"misses:x  a case\n{key}  a reason\n"))


def test_key_that_appears_twice_is_an_error(tmp_path):
    text = "arcs:sg13g2_dlhq_1/typ/GATE_high  left out\nmisses:x  a case\n\narcs:sg13g2_dlhq_1/typ/GATE_high  again\n"
    with pytest.raises(PendingError, match="pending:4: key arcs:sg13g2_dlhq_1/typ/GATE_high appears twice, "
                                           "on lines 1 and 4"):
        pending.read(_write(tmp_path, text))


def test_committed_list_reads_and_holds_no_accuracy_row():
    rows = pending.read(COMMITTED)
    assert rows
    assert pending.accuracy_rows(rows) == []

import pytest

from degrade_correlator import limits
from degrade_correlator.limits import LimitsError


def test_bound_is_read_from_the_locked_limits():
    assert limits.arc_bound() == (5.0, 2.0)


@pytest.mark.parametrize("value, allowed", [(39.9, 2.0), (40.1, 2.005), (-100.0, 5.0)])
def test_allowance_changes_over_at_forty_ps(value, allowed):
    assert limits.allowed_ps(value, (5.0, 2.0)) == pytest.approx(allowed)


@pytest.mark.parametrize("text", ["[limits]\narc_error_pct = 5\n", "[limits\narc_error_pct = 5\narc_error_ps = 2\n",
                                  "[limits]\narc_error_pct = 'five'\narc_error_ps = 2\n"])
def test_garbled_limits_are_an_error(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(LimitsError):
        limits.arc_bound(path)


def test_missing_limits_are_an_error(tmp_path):
    with pytest.raises(LimitsError):
        limits.arc_bound(tmp_path / "limits.toml")

"""Each committed library's delay and slew thresholds against the kit's shipped header of its corner."""

from pathlib import Path

import pytest

from degrade_correlator import kit as kit_module
from degrade_correlator import pending
from degrade_correlator.kit import THRESHOLD_KEYS, Kit, read_header

ROOT = Path(__file__).resolve().parent.parent
MISSES = "misses:slew-window-header"


@pytest.fixture(scope="module")
def kit():
    return Kit()


def thresholds(path):
    header = read_header(path)
    found = {}
    for key in THRESHOLD_KEYS:
        value = header.get(key)
        if value is None:
            raise kit_module.KitError(f"{path}: {key} is missing")
        found[key] = float(value)
    return found


@pytest.mark.parametrize("corner_name", ["typ", "slow", "fast"])
def test_written_thresholds_are_the_kits(kit, request, corner_name):
    # a listed miss fails without failing CI, and a pass while listed fails
    if pending.named(pending.read(), MISSES):
        request.node.add_marker(pytest.mark.xfail(strict=True, reason=MISSES))

    written = thresholds(ROOT / "liberty" / f"sg13g2_dc_{corner_name}.lib")
    shipped = thresholds(kit.corner(corner_name).liberty)

    differ = [f"{key} {written[key]:g} against {shipped[key]:g}" for key in THRESHOLD_KEYS
              if written[key] != shipped[key]]
    assert not differ, f"{corner_name}: " + ", ".join(differ)


def test_missing_threshold_fails(tmp_path):
    library = tmp_path / "cut.lib"
    text = (ROOT / "liberty" / "sg13g2_dc_typ.lib").read_text()
    library.write_text("\n".join(line for line in text.splitlines() if "slew_upper_threshold_pct_fall" not in line))

    with pytest.raises(kit_module.KitError, match="slew_upper_threshold_pct_fall is missing"):
        thresholds(library)


def test_garbled_library_fails(tmp_path):
    library = tmp_path / "garbled.lib"
    library.write_text("library (sg13g2_dc_typ) {\n  slew_derate_from_library : 1;\n")

    with pytest.raises(kit_module.KitError):
        thresholds(library)

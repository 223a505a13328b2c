import shutil
from pathlib import Path

import pytest

from degrade_correlator.kit import Kit, KitError

CASES = Path(__file__).parent / "cases"
HEADER = "sg13g2_stdcell_typ_1p20V_25C.lib"


@pytest.fixture
def kit_root(tmp_path):
    """The cache tests' small kit tree with the header case as its typical Liberty."""
    shutil.copytree(CASES / "cache_kit", tmp_path, dirs_exist_ok=True)
    lib = tmp_path / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    lib.mkdir(parents=True)
    shutil.copy(CASES / "kit_header" / HEADER, lib / HEADER)
    return tmp_path


def _header(kit_root):
    return kit_root / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / HEADER


def test_corner_is_read_from_the_header(kit_root):
    corner = Kit(pdk_root=kit_root).corner("typ")
    assert (corner.vdd, corner.temperature) == (1.17, 31.0)
    assert corner.time_unit_s == 1e-9 and corner.capacitance_unit_f == 1e-12
    assert corner.slew_fraction == pytest.approx(0.6)
    assert corner.kit_slews_ps == [20.0, 500.0, 1250.0, 2500.0]


def test_real_kit_typical_corner():
    corner = Kit().corner("typ")
    assert corner.section == "mos_tt"
    assert corner.kit_slews_ps[0] == pytest.approx(18.6)


def test_unknown_kit_is_an_error():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_missing_kit_root_is_an_error(tmp_path):
    with pytest.raises(KitError, match="not installed"):
        Kit(pdk_root=tmp_path)


def test_unset_pdk_root_is_an_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit()


def test_relative_pdk_root_is_an_error(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "opt/pdk")
    with pytest.raises(KitError, match="PDK_ROOT is not an absolute path: opt/pdk"):
        Kit()


def test_missing_kit_file_is_an_error(kit_root):
    (kit_root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").unlink()
    with pytest.raises(KitError, match="spiceinit"):
        Kit(pdk_root=kit_root)


def test_missing_section_is_an_error(kit_root):
    with pytest.raises(KitError, match="mos_ff"):
        Kit(pdk_root=kit_root).corner("fast")


def test_missing_shipped_liberty_is_an_error(kit_root):
    _header(kit_root).unlink()
    with pytest.raises(KitError, match="missing"):
        Kit(pdk_root=kit_root).corner("typ")


@pytest.mark.parametrize("old, new, message", [
    ("    voltage : 1.17;\n", "", "no voltage"),
    ("  time_unit : \"1ns\";", "  time_unit : \"1 fortnight\";", "time_unit"),
    ("  slew_lower_threshold_pct_rise : 20;\n", "", "slew_lower_threshold_pct_rise"),
    ("  nom_voltage : 1.17;", "  nom_voltage : 1.2;", "nominal"),
    ("    temperature : 31;", "    temperature : warm;", "temperature"),
    ("  }\n  lu_table_template", "  \n  lu_table_template", "parse"),
])
def test_garbled_header_is_an_error(kit_root, old, new, message):
    text = _header(kit_root).read_text()
    assert old in text
    _header(kit_root).write_text(text.replace(old, new, 1))
    with pytest.raises(KitError, match=message):
        Kit(pdk_root=kit_root).corner("typ")


def test_cell_without_subcircuit_is_an_error():
    with pytest.raises(KitError, match="no subcircuit"):
        Kit().subcircuit("sg13g2_nocell_1")


LIBRARY = """library (demo) {
  time_unit : "1ns";
  cell (keep_1) {
    area : 1;
  }
  cell ("drop_1") {
    pin (A) { direction : input; }
  }
  cell (keep_2) { area : 2; }
}
"""


def test_library_without_cuts_the_named_cells_and_keeps_every_other_line():
    from degrade_correlator.kit import library_without
    text = library_without(LIBRARY, {"drop_1"}, "demo.lib")
    assert "drop_1" not in text and "direction" not in text
    assert text == LIBRARY.replace('  cell ("drop_1") {\n    pin (A) { direction : input; }\n  }\n', "")


def test_library_without_refuses_a_cell_it_lacks_or_an_open_group():
    from degrade_correlator.kit import KitError, library_without
    with pytest.raises(KitError, match="demo.lib defines no cell drop_2"):
        library_without(LIBRARY, {"drop_1", "drop_2"}, "demo.lib")
    with pytest.raises(KitError, match="cell drop_1 has no closing brace"):
        library_without(LIBRARY[:LIBRARY.index("  }\n  cell (keep_2)")], {"drop_1"}, "demo.lib")

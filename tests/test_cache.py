import hashlib
import os
import shutil
from pathlib import Path

import pytest

from degrade_correlator import ngspice
from degrade_correlator.cache import Cache, CacheError, key, opened_files
from degrade_correlator.kit import Kit

KIT_TREE = Path(__file__).parent / "cases" / "cache_kit"


@pytest.fixture
def kit_tree(tmp_path):
    shutil.copytree(KIT_TREE, tmp_path / "pdk")
    return Kit(pdk_root=tmp_path / "pdk")


@pytest.fixture
def kit(kit_tree, monkeypatch):
    monkeypatch.setattr(ngspice, "version", lambda: "ngspice-test")
    return kit_tree


def models(kit, name):
    return kit.models / name


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def deck_text(kit, netlist, section="mos_tt", cell="sg13g2_inv_1"):
    return "\n".join([
        "* cache test deck",
        f".lib {kit.corner_lib} {section}",
        f".include {netlist}",
        "vvdd VDD 0 1.2",
        "vvss VSS 0 0",
        f"x1 A Y VDD VSS {cell}",
        ".control",
        "set num_threads=1",
        "tran 1p 100p",
        ".endc",
        ".end",
        "",
    ])


def characteriser_key(kit, folder, cell, section="mos_tt"):
    """Key of a characteriser deck that includes a prepared copy of one cell."""
    folder = ngspice.prepare(folder, kit)
    text = kit.subcircuit(cell)[1]
    (folder / f"{cell}.spice").write_text(text)
    return key(deck_text(kit, f"{cell}.spice", section, cell), folder, kit, cell_text=text)


def proof_key(kit, folder, section="mos_tt"):
    """Key of a direct run that includes the kit netlist itself."""
    folder = ngspice.prepare(folder, kit)
    return key(deck_text(kit, kit.netlist, section), folder, kit)


def test_opened_files_are_those_of_the_used_section(kit, tmp_path):
    folder = ngspice.prepare(tmp_path / "run", kit)
    files = opened_files(deck_text(kit, kit.netlist), folder, kit)

    expected = [
        folder / ".spiceinit",
        models(kit, "cornerMOSlv.lib"),
        models(kit, "sg13g2_moslv_mod.lib"),
        models(kit, "sg13g2_moslv_parm.lib"),
        kit.root / "libs.tech/ngspice/osdi/psp103.osdi",
        kit.root / "libs.tech/ngspice/osdi/r3_cmc.osdi",
        kit.netlist,
    ]
    assert files == sorted(path.resolve() for path in expected)


def test_characteriser_reads_its_prepared_copy_only(kit, tmp_path):
    folder = ngspice.prepare(tmp_path / "run", kit)
    (folder / "sg13g2_inv_1.spice").write_text(kit.subcircuit("sg13g2_inv_1")[1])
    files = opened_files(deck_text(kit, "sg13g2_inv_1.spice"), folder, kit)

    assert (folder / "sg13g2_inv_1.spice").resolve() in files
    assert kit.netlist.resolve() not in files


def test_key_is_unchanged_when_nothing_changes(kit, tmp_path):
    first = proof_key(kit, tmp_path / "run")
    assert proof_key(kit, tmp_path / "run") == first
    assert characteriser_key(kit, tmp_path / "cell", "sg13g2_inv_1") == \
        characteriser_key(kit, tmp_path / "cell", "sg13g2_inv_1")


def test_nested_model_file_change_gives_new_key(kit, tmp_path):
    before = proof_key(kit, tmp_path / "run")
    edit(models(kit, "sg13g2_moslv_parm.lib"), "toxo=2.24e-9", "toxo=2.25e-9")
    assert proof_key(kit, tmp_path / "run") != before


def test_osdi_change_gives_new_key(kit, tmp_path):
    before = proof_key(kit, tmp_path / "run")
    osdi = kit.root / "libs.tech/ngspice/osdi/r3_cmc.osdi"
    osdi.write_bytes(osdi.read_bytes() + b"\x00")
    assert proof_key(kit, tmp_path / "run") != before


def test_cell_edit_reruns_that_cell_only(kit, tmp_path):
    inverter = characteriser_key(kit, tmp_path / "inv", "sg13g2_inv_1")
    buffer = characteriser_key(kit, tmp_path / "buf", "sg13g2_buf_1")
    proof = proof_key(kit, tmp_path / "proof")

    edit(kit.netlist, "XN0 Y A VSS VSS sg13_lv_nmos w=0.74u", "XN0 Y A VSS VSS sg13_lv_nmos w=0.84u")

    assert characteriser_key(kit, tmp_path / "inv", "sg13g2_inv_1") != inverter
    assert characteriser_key(kit, tmp_path / "buf", "sg13g2_buf_1") == buffer
    assert proof_key(kit, tmp_path / "proof") != proof


def test_file_of_unused_section_changes_no_key(kit, tmp_path):
    typical = proof_key(kit, tmp_path / "tt")
    slow = proof_key(kit, tmp_path / "ss", section="mos_ss")

    edit(models(kit, "sg13g2_moslv_stat.lib"), "stat = 0.0", "stat = 0.1")

    assert proof_key(kit, tmp_path / "tt") == typical
    assert proof_key(kit, tmp_path / "ss", section="mos_ss") != slow


def test_missing_include_in_deck_is_an_error(kit, tmp_path):
    folder = ngspice.prepare(tmp_path / "run", kit)
    with pytest.raises(CacheError, match=r"the deck in .*, line 3: cannot find sg13g2_dfrbp_1\.spice"):
        opened_files(deck_text(kit, "sg13g2_dfrbp_1.spice"), folder, kit)


def test_missing_nested_include_names_file_and_line(kit, tmp_path):
    folder = ngspice.prepare(tmp_path / "run", kit)
    models(kit, "sg13g2_moslv_parm.lib").unlink()
    with pytest.raises(CacheError, match=r"sg13g2_moslv_mod\.lib, line 4: cannot find sg13g2_moslv_parm\.lib"):
        opened_files(deck_text(kit, kit.netlist), folder, kit)


def test_missing_file_of_unused_section_is_an_error(kit, tmp_path):
    # ngspice reads every include of a library file before it picks the section, so it stops too
    folder = ngspice.prepare(tmp_path / "run", kit)
    models(kit, "sg13g2_moslv_stat.lib").unlink()
    with pytest.raises(CacheError, match=r"cornerMOSlv\.lib, line 12: cannot find sg13g2_moslv_stat\.lib"):
        opened_files(deck_text(kit, kit.netlist), folder, kit)


def test_missing_section_is_an_error(kit, tmp_path):
    folder = ngspice.prepare(tmp_path / "run", kit)
    with pytest.raises(CacheError, match=r"line 2: .*cornerMOSlv\.lib has no section mos_fs"):
        opened_files(deck_text(kit, kit.netlist, section="mos_fs"), folder, kit)


def test_library_line_without_section_is_an_error(kit, tmp_path):
    folder = ngspice.prepare(tmp_path / "run", kit)
    with pytest.raises(CacheError, match=r"line 2: a \.lib line needs a file and a section"):
        opened_files(deck_text(kit, kit.netlist, section=""), folder, kit)


def test_section_without_end_is_an_error(kit, tmp_path):
    folder = ngspice.prepare(tmp_path / "run", kit)
    edit(kit.corner_lib, ".ENDL mos_ss", "")
    with pytest.raises(CacheError, match=r"cornerMOSlv\.lib, line 9: section mos_ss has no \.endl"):
        opened_files(deck_text(kit, kit.netlist, section="mos_ss"), folder, kit)


def test_include_cycle_is_an_error(kit, tmp_path):
    folder = ngspice.prepare(tmp_path / "run", kit)
    (folder / "first.spice").write_text("* first\n.include second.spice\n")
    (folder / "second.spice").write_text("* second\n.INCLUDE 'first.spice'\n")
    with pytest.raises(CacheError, match=r"second\.spice, line 2: including .*first\.spice closes a cycle"):
        opened_files(deck_text(kit, "first.spice"), folder, kit)


def test_lines_are_read_case_and_quote_blind(kit, tmp_path):
    folder = ngspice.prepare(tmp_path / "run", kit)
    text = deck_text(kit, kit.netlist).replace(
        f".lib {kit.corner_lib} mos_tt", f".LIB '{kit.corner_lib}' MOS_TT").replace(
        f".include {kit.netlist}", f'.INC "{kit.netlist}"')
    assert opened_files(text, folder, kit) == opened_files(deck_text(kit, kit.netlist), folder, kit)


def test_include_path_takes_environment_variables(kit, tmp_path):
    folder = ngspice.prepare(tmp_path / "run", kit)
    netlist = "$PDK_ROOT/$PDK/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    assert kit.netlist.resolve() in opened_files(deck_text(kit, netlist), folder, kit)


def test_run_folder_comes_before_the_including_file(kit, tmp_path):
    # ngspice tries the working folder first for a relative include in any file
    folder = ngspice.prepare(tmp_path / "run", kit)
    shutil.copyfile(models(kit, "sg13g2_moslv_parm.lib"), folder / "sg13g2_moslv_parm.lib")
    files = opened_files(deck_text(kit, kit.netlist), folder, kit)

    assert (folder / "sg13g2_moslv_parm.lib").resolve() in files
    assert models(kit, "sg13g2_moslv_parm.lib").resolve() not in files


def test_get_and_put(tmp_path):
    store = Cache(tmp_path / "cache")
    digest = "0" * 64
    assert store.get(digest) is None

    store.put(digest, "v = 1\r\nw = 2\n")
    assert store.get(digest) == "v = 1\r\nw = 2\n"
    assert [path.name for path in (tmp_path / "cache").iterdir()] == [f"{digest}.out"]

    with pytest.raises(CacheError, match="not a SHA-256 key"):
        store.get("../escape")


def test_cached_run_calls_ngspice_once(kit, tmp_path, monkeypatch):
    calls = []

    def run(deck_text, folder, kit, name="deck"):
        calls.append(name)
        (folder / f"{name}.sp").write_text(deck_text)
        return f"run {len(calls)}\n"

    monkeypatch.setattr(ngspice, "run", run)
    store = Cache(tmp_path / "cache")
    folder = tmp_path / "run"
    text = deck_text(kit, kit.netlist)

    assert store.run(text, folder, kit, "pulse") == "run 1\n"
    assert calls == ["pulse"]

    (folder / "pulse.sp").unlink()
    assert store.run(text, folder, kit, "pulse") == "run 1\n"
    assert calls == ["pulse"]
    assert (folder / "pulse.sp").read_text() == text

    edit(models(kit, "sg13g2_moslv_parm.lib"), "toxo=2.24e-9", "toxo=2.25e-9")
    assert store.run(text, folder, kit, "pulse") == "run 2\n"
    assert calls == ["pulse", "pulse"]


def test_key_takes_the_real_ngspice_version(kit_tree, tmp_path, monkeypatch):
    version = ngspice.version()
    assert version.startswith("ngspice-")

    real = proof_key(kit_tree, tmp_path / "run")
    monkeypatch.setattr(ngspice, "version", lambda: version + "-other")
    assert proof_key(kit_tree, tmp_path / "run") != real


@pytest.fixture
def simulations(monkeypatch):
    calls = []

    def run(deck_text, folder, kit, name="deck"):
        calls.append(name)
        return f"cap_d = {len(calls)}.5e-15\n"

    monkeypatch.setattr(ngspice, "run", run)
    return calls


def entry_of(store):
    entries = list(store.directory.iterdir())
    assert len(entries) == 1
    return entries[0]


def check_run_again(kit, tmp_path, simulations, capsys, spoil, problem):
    store = Cache(tmp_path / "cache")
    text = deck_text(kit, kit.netlist)
    assert store.run(text, tmp_path / "run", kit, "pulse") == "cap_d = 1.5e-15\n"
    entry = entry_of(store)
    spoil(entry)
    capsys.readouterr()

    assert store.run(text, tmp_path / "run", kit, "pulse") == "cap_d = 2.5e-15\n"
    assert capsys.readouterr().err == f"discarded cache entry {entry}: {problem}\n"
    assert simulations == ["pulse", "pulse"]

    # the new output is stored whole
    assert store.run(text, tmp_path / "run", kit, "pulse") == "cap_d = 2.5e-15\n"
    assert simulations == ["pulse", "pulse"]
    assert capsys.readouterr().err == ""


def test_entry_cut_short_is_simulated_again(kit, tmp_path, simulations, capsys):
    def spoil(entry):
        entry.write_bytes(entry.read_bytes()[:-4])
    check_run_again(kit, tmp_path, simulations, capsys, spoil, "cut short, 12 of 16 characters")


def test_entry_edited_in_place_is_simulated_again(kit, tmp_path, simulations, capsys):
    def spoil(entry):
        edit(entry, "1.5e-15", "1.5e-14")
    check_run_again(kit, tmp_path, simulations, capsys, spoil, "digest differs")


def test_entry_without_digest_line_is_simulated_again(kit, tmp_path, simulations, capsys):
    def spoil(entry):
        entry.write_text("cap_d = 1.5e-15\n")
    check_run_again(kit, tmp_path, simulations, capsys, spoil, "no digest line")


def test_entry_of_another_key_is_simulated_again(kit, tmp_path, simulations, capsys):
    other = Cache(tmp_path / "other")
    other.put("1" * 64, "cap_d = 9.5e-15\n")

    def spoil(entry):
        entry.write_bytes((tmp_path / "other" / f"{'1' * 64}.out").read_bytes())
    check_run_again(kit, tmp_path, simulations, capsys, spoil, f"made for key {'1' * 64}, filed under another")


def test_good_entry_is_a_hit(kit, tmp_path, simulations, capsys):
    store = Cache(tmp_path / "cache")
    text = deck_text(kit, kit.netlist)
    store.run(text, tmp_path / "run", kit, "pulse")
    digest = hashlib.sha256(b"cap_d = 1.5e-15\n").hexdigest()
    entry = entry_of(store)
    assert entry.read_text() == f"sha256 {digest} 16 key {entry.stem}\ncap_d = 1.5e-15\n"

    assert store.run(text, tmp_path / "run", kit, "pulse") == "cap_d = 1.5e-15\n"
    assert simulations == ["pulse"]
    assert capsys.readouterr().err == ""


ZEROS = "0" * 64
OTHER = "1" * 64
GOOD = ("sha256 " + hashlib.sha256("v = 1\r\nw = ²\n".encode()).hexdigest() + f" 13 key {ZEROS}\n"
        + "v = 1\r\nw = ²\n")


@pytest.mark.parametrize("content, problem", [
    (GOOD.encode()[:-1], "cut short, 12 of 13 characters"),
    (GOOD.encode() + b"\n", "14 characters where its digest line says 13"),
    (GOOD.replace("v = 1", "v = 7").encode(), "digest differs"),
    (GOOD.replace(f"{ZEROS}\n", f"{ZEROS} \n").encode(), "no digest line"),
    (GOOD.replace("sha256 ", "sha512 ").encode(), "no digest line"),
    (GOOD.replace(f" key {ZEROS}", "").encode(), "no digest line"),
    (GOOD.replace(ZEROS, OTHER).encode(), f"made for key {OTHER}, filed under another"),
    (GOOD.split("\n")[0].encode(), "no digest line"),
    (b"", "empty"),
    (GOOD.encode()[:-2], "cannot be decoded as UTF-8 at byte 155"),
], ids=["short", "long", "digit", "blank", "algorithm", "no key", "other key", "header only", "empty",
        "undecodable"])
def test_bad_entry_is_named_and_deleted(tmp_path, capsys, content, problem):
    store = Cache(tmp_path / "cache")
    digest = ZEROS
    store.put(digest, "v = 1\r\nw = ²\n")
    entry = entry_of(store)
    assert entry.read_bytes() == GOOD.encode()

    entry.write_bytes(content)
    assert store.get(digest) is None
    assert capsys.readouterr().err == f"discarded cache entry {entry}: {problem}\n"
    assert not entry.exists()


def test_entry_replaced_meanwhile_is_kept(tmp_path):
    store = Cache(tmp_path / "cache")
    digest = "0" * 64
    store.put(digest, "v = 1\n")
    entry = entry_of(store)
    read = os.stat(entry)

    store.put(digest, "v = 2\n")
    store._discard(entry, read)
    assert store.get(digest) == "v = 2\n"


def test_commands_change_the_key(kit, tmp_path):
    folder = ngspice.prepare(tmp_path / "run", kit)
    text = deck_text(kit, kit.netlist)
    today = key(text, folder, kit)

    assert key(text, folder, kit, commands=None) == today
    commands = key(text, folder, kit, commands="tran 1p 100p\n")
    assert commands != today
    assert key(text, folder, kit, commands="tran 1p 200p\n") != commands
    assert key(text, folder, kit, commands="") != today
    assert key(text, folder, kit, cell_text="tran 1p 100p\n") != commands


def test_key_without_commands_is_todays(kit, tmp_path):
    folder = ngspice.prepare(tmp_path / "run", kit)
    text = deck_text(kit, kit.netlist)
    digest = hashlib.sha256()
    for label, data in [("deck", text.encode()), ("cell", b"cell\n")]:
        digest.update(f"{label} {len(data)}\n".encode() + data)
    for path in opened_files(text, folder, kit):
        digest.update(f"path {len(str(path).encode())}\n".encode() + str(path).encode())
        digest.update(f"file {len(path.read_bytes())}\n".encode() + path.read_bytes())
    digest.update(b"ngspice 12\nngspice-test")

    assert key(text, folder, kit, cell_text="cell\n", commands=None) == digest.hexdigest()

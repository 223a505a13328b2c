import pytest

from degrade_correlator import ngspice
from degrade_correlator.kit import Kit
from degrade_correlator.ngspice import NgspiceError


def test_values_reads_each_name_once():
    assert ngspice.values("a = 1.5e-12\nnoise\nb = -2\n", ["a", "b"]) == {"a": 1.5e-12, "b": -2.0}


def test_missing_value_is_an_error():
    with pytest.raises(NgspiceError, match="no value for b"):
        ngspice.values("a = 1\n", ["a", "b"])


def test_value_printed_twice_is_an_error():
    with pytest.raises(NgspiceError, match="twice"):
        ngspice.values("a = 1\na = 2\n", ["a"])


def test_garbled_value_is_not_read():
    with pytest.raises(NgspiceError, match="garbled"):
        ngspice.values("a = 1.2.3\n", ["a"])


def test_deck_without_one_thread_is_refused(tmp_path):
    with pytest.raises(NgspiceError, match="num_threads"):
        ngspice.run("title\n.control\necho hello\n.endc\n.end\n", tmp_path, Kit())


def test_failed_measure_fails_the_run(tmp_path):
    deck = "\n".join(["failing measure", "v1 a 0 pwl(0 0 1n 1)", "r1 a 0 1k", ".control", "set num_threads=1",
                      "tran 10p 1n", "meas tran t1 when v(a)=5", ".endc", ".end"])
    with pytest.raises(NgspiceError, match="measure"):
        ngspice.run(deck, tmp_path, Kit())


def test_run_folder_gets_the_kit_spiceinit_and_a_log(tmp_path):
    deck = "\n".join(["plain", "r1 a 0 1k", ".control", "set num_threads=1", "op", "echo done = 1", ".endc", ".end"])
    output = ngspice.run(deck, tmp_path, Kit(), "plain")
    assert ngspice.values(output, ["done"]) == {"done": 1.0}
    assert (tmp_path / ".spiceinit").read_text() == Kit().spiceinit.read_text()
    assert (tmp_path / "plain.log").is_file()


@pytest.mark.parametrize("garbled", ["nan", "inf", "", "--", "2.5e-15x"])
def test_value_that_is_no_finite_number_is_garbled(garbled):
    with pytest.raises(NgspiceError, match="garbled"):
        ngspice.values(f"a = {garbled}\n", ["a"])


def test_measure_echo_is_not_read_as_the_value():
    output = "delay = 2.0e-08 targ= 2.01e-08 trig= 1.0e-10\ndelay = 2.0e-08\n"
    assert ngspice.values(output, ["delay"]) == {"delay": 2.0e-08}

import pytest

from slotdriver import cputime

CASE = "tests/cases/rusage_log.txt"


def test_four_timings_are_summed():
    text = open(CASE).read()
    assert cputime.cpu_seconds(text) == pytest.approx(0.233635 + 0.467755 + 0.238783 + 0.35186)


def test_last_report_counts():
    text = open(CASE).read()
    later = text.replace("Total analysis time (seconds) = 0.35186", "Total analysis time (seconds) = 10.35186")
    assert cputime.cpu_seconds(text + later) == pytest.approx(0.233635 + 0.467755 + 0.238783 + 10.35186)


def test_missing_timing_fails():
    text = open(CASE).read().replace("Netlist parsing time", "Netlist parse")
    with pytest.raises(cputime.CpuTimeError):
        cputime.cpu_seconds(text)


def test_garbled_timing_fails():
    text = open(CASE).read().replace("= 0.35186", "= 0.3x")
    with pytest.raises(cputime.CpuTimeError):
        cputime.cpu_seconds(text)


def test_command_prints_figure(capsys):
    assert cputime.main([CASE]) == 0
    assert capsys.readouterr().out == "cpu_s = 1.3\n"


def test_command_without_log_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cputime.main([]) == 1
    assert cputime.main([str(tmp_path / "absent.log")]) == 1

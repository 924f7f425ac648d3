import pytest

from slotdriver import crossed

LOG = """No. of Data Rows : 7601
tail_current        =  -1.285556e-02 from=  2.500000e-07 to=  3.000000e-07
nbias_final = 6.1512050000e-01
settle_1pct = 2.1216030000e-08
vs1 = 5.0e-01
vs1 = 4.0e-01
max_db = 6.71787e+00
Total elapsed time (seconds) = 1.064
db_code3 = 1.167
cpu_s = 5.1
"""


def test_printed_figures_are_read():
    found = crossed.figures(LOG)
    assert found["nbias_final"] == pytest.approx(0.6151205)
    assert found["settle_1pct"] == pytest.approx(21.21603e-9)
    assert found["db_code3"] == pytest.approx(1.167)
    assert found["cpu_s"] == pytest.approx(5.1)


def test_later_value_of_a_name_wins():
    assert crossed.figures(LOG)["vs1"] == pytest.approx(0.4)


def test_measure_ranges_and_prose_are_not_figures():
    found = crossed.figures(LOG)
    assert "tail_current" not in found
    assert not any(" " in name for name in found)
    assert crossed.figures("max_db = 6.7x\n") == {}


def test_commands_carry_the_crossing():
    line = crossed.command("latch_tb", "ss-bcs-low", "out")
    assert line[1:5] == ["-m", "slotdriver.run", "benches/latch_tb.spice", "--corner"]
    assert line[5:10] == ["cold", "--res", "bcs", "--cap", "bcs"]
    assert crossed.command("handoff", "tt-cold-high", "out")[2] == "slotdriver.handoff"


def test_extracted_clkmux_reaches_the_benches_that_hold_it():
    line = crossed.command("retime", "ff-hot-low", "out", "build/extracted/clkmux_folded.spice")
    assert line[1:3] == ["-m", "slotdriver.retime"]
    assert line[-2:] == ["--extracted", "build/extracted/clkmux_folded.spice"]
    assert "--extracted" not in crossed.command("threshold", "ff-hot-low", "out", "build/extracted/clkmux_folded.spice")
    assert "--extracted" not in crossed.command("latch_tb", "ff-hot-low", "out")

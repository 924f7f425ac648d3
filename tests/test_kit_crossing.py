import argparse

import pytest

from slotdriver import kit


def options(*arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner")
    kit.add_crossing_options(parser)
    return parser.parse_args(list(arguments))


def test_crossing_keeps_the_other_values():
    values = kit.crossed("slow", process="ff")
    assert (values["process"], values["vdd"], values["temp"], values["res"], values["cap"]) == ("ff", 1.14, 105, "wcs", "wcs")
    assert values["name"] == "ff-1.14v-105c-wcs-wcs"


def test_header_carries_every_crossed_value():
    text = kit.header(kit.crossed("typ", process="ss", vdd=1.14, res="bcs", cap="wcs", temp=-40))
    assert "cornerMOSlv.lib mos_ss" in text
    assert "cornerRES.lib res_bcs" in text
    assert "cornerCAP.lib cap_wcs" in text
    assert ".temp -40" in text
    assert ".param vdd=1.14" in text


def test_plain_corner_stays_a_name():
    assert kit.chosen_corner(options("--corner", "cold")) == "cold"


def test_options_build_a_crossed_corner():
    chosen = kit.chosen_corner(options("--corner", "fast", "--vdd", "1.14", "--temp", "105"))
    assert (chosen["process"], chosen["vdd"], chosen["temp"], chosen["res"]) == ("ff", 1.14, 105, "bcs")


def test_bad_values_fail():
    with pytest.raises(kit.SimulationError):
        kit.crossed("typ", process="nokit")
    with pytest.raises(kit.SimulationError):
        kit.crossed("typ", res="high")
    with pytest.raises(kit.SimulationError):
        kit.crossed("nocorner", vdd=1.2)
    with pytest.raises(kit.SimulationError):
        kit.chosen_corner(options("--vdd", "1.26"))

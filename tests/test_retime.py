import numpy as np
import pytest

from slotdriver import kit, retime

PERIOD = 800e-12
START = 4e-9


def waves(input_delay, held_delay, count=40, step=1e-12):
    """A 50 % clock rising at every multiple of 800 ps and the input of a latch that is transparent while
    the clock is low and closes on its rise: the latch before opens on that rise, so the input toggles
    `input_delay` after it. The output follows the input `held_delay` later; a latch that holds opens
    400 ps after the rise and takes the new bit then."""
    time = np.arange(0, count * PERIOD, step)
    clock = np.where(np.mod(time, PERIOD) < PERIOD / 2, 0.3, -0.3)
    flips = np.floor((time - input_delay) / PERIOD)
    data = np.where(np.mod(flips, 2) == 0, 0.5, -0.5)
    output = np.interp(time - held_delay, time, data)
    return time, clock, data, output


def test_a_latch_that_holds_its_bit():
    time, clock, data, output = waves(120e-12, 400e-12)
    wrong, judged, after, level = retime.hand_over(time, clock, data, output, +1, START)
    assert (wrong, judged) == (0, retime.EDGES)
    assert after == pytest.approx(120e-12, abs=2e-12)
    assert level == pytest.approx(0.5)


def test_a_latch_that_takes_the_next_bit_holds_wrong():
    time, clock, data, output = waves(20e-12, 40e-12)
    wrong, judged, after, _ = retime.hand_over(time, clock, data, output, +1, START)
    assert wrong == judged == retime.EDGES
    assert after == pytest.approx(20e-12, abs=2e-12)


def test_an_input_that_moves_before_the_edge_is_timed_negative():
    time, clock, data, output = waves(-30e-12, 40e-12)
    wrong, _, after, _ = retime.hand_over(time, clock, data, output, +1, START)
    assert wrong == retime.EDGES
    assert after == pytest.approx(-30e-12, abs=2e-12)


def test_a_held_level_that_sags_is_the_least_level():
    time, clock, data, output = waves(120e-12, 400e-12)
    sag = (time > 10e-9) & (time < 20e-9)
    output[sag] *= 0.3
    _, _, _, level = retime.hand_over(time, clock, data, output, +1, START)
    assert level == pytest.approx(0.15)


def test_a_still_input_fails():
    time, clock, _, _ = waves(120e-12, 400e-12)
    still = np.full_like(time, 0.5)
    with pytest.raises(retime.RetimeError):
        retime.hand_over(time, clock, still, still, +1, START)


def test_too_short_a_window_fails():
    time, clock, data, output = waves(120e-12, 400e-12, count=20)
    with pytest.raises(retime.RetimeError):
        retime.hand_over(time, clock, data, output, +1, START)


def test_deck_window_holds_the_edges():
    stop = kit.stop_ns(retime.DECK.read_text(), "retime")
    assert stop >= retime.SETTLED + (retime.EDGES + 1) * PERIOD - 1e-12


def test_hand_run_sets_duty_and_code():
    text = retime.deck("* corner header", "* cells", duty=0.42, code=57)
    assert ".param duty=0.42 period=800p edge=50p code=57" in text
    assert "* corner header\n* cells" in text
    plain = retime.deck("* corner header", "* cells")
    assert ".param duty=0.5 period=800p edge=50p code=128" in plain

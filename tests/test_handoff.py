import numpy as np
import pytest

from slotdriver import handoff

PERIOD = 800e-12


def waves(data_delay, count=40, step=1e-12):
    """A 42 % clock rising every 800 ps and a data stream that toggles `data_delay` after each rising edge."""
    time = np.arange(0, count * PERIOD, step)
    phase = np.mod(time, PERIOD)
    clock = np.where(phase < 0.42 * PERIOD, 0.3, -0.3)
    flips = np.floor((time - data_delay) / PERIOD)
    data = np.where(np.mod(flips, 2) == 0, 0.6, -0.6)
    return time, clock, data


def test_known_setup_and_hold():
    time, clock, data = waves(300e-12)
    setup, hold, delay = handoff.margins(time, clock, data, 5e-9)
    assert setup == pytest.approx(500e-12, abs=2e-12)
    assert hold == pytest.approx(300e-12, abs=2e-12)
    assert delay == pytest.approx(300e-12, abs=2e-12)


def test_setup_and_hold_are_not_swapped():
    time, clock, data = waves(500e-12)
    setup, hold, _ = handoff.margins(time, clock, data, 5e-9)
    assert setup == pytest.approx(300e-12, abs=2e-12)
    assert hold == pytest.approx(500e-12, abs=2e-12)


def test_least_margin_is_taken_over_edges():
    time, clock, data = waves(300e-12)
    late = (time > 20e-9) & (time < 20.5e-9)
    data[late] = data[np.searchsorted(time, 19.9e-9)]
    setup, _, _ = handoff.margins(time, clock, data, 5e-9)
    assert setup < 500e-12


def test_dead_data_stream_fails():
    time, clock, _ = waves(300e-12)
    with pytest.raises(handoff.HandoffError):
        handoff.margins(time, clock, np.full_like(time, 0.6), 5e-9)


def test_deck_is_the_bench_file_with_corner_and_cells():
    text = handoff.deck("* corner header", "* cell netlists")
    bench = handoff.DECK.read_text()
    title, _, body = bench.partition("\n")
    assert text.startswith(title + "\n* corner header\n* cell netlists\n")
    assert text.endswith(body)
    assert "xpre " in bench.lower() and "xdrv " in bench.lower()


def test_window_is_the_settling_and_its_periods():
    text = handoff.DECK.read_text()
    assert handoff.stop_time(text) == pytest.approx(handoff.SETTLED + handoff.PERIODS * PERIOD)
    longer = handoff.lengthened(text, 2 * handoff.PERIODS)
    assert handoff.stop_time(longer) == pytest.approx(handoff.SETTLED + 2 * handoff.PERIODS * PERIOD)
    with pytest.raises(ValueError):
        handoff.lengthened(text, handoff.PERIODS - 1)
    with pytest.raises(ValueError):
        handoff.stop_time("* no analysis\n.end\n")


def test_long_window_is_for_hand_runs():
    with pytest.raises(SystemExit):
        handoff.main(["--periods", "20"])

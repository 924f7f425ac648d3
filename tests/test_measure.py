import numpy as np
import pytest

from slotdriver import measure, plot
from slotdriver.prbs import prbs7

UI = 400e-12
PERIOD = 800e-12


def clock(duty, periods=12, edge=40e-12, step=1e-12, delay=100e-12, swing=0.3):
    """Trapezoid clock whose 0 V crossings sit at the middle of its edges."""
    corner_times = []
    corner_values = []
    for k in range(periods):
        rise = delay + k * PERIOD
        fall = rise + duty * PERIOD
        corner_times += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corner_values += [-swing, swing, swing, -swing]
    time = np.arange(0.0, delay + periods * PERIOD, step)
    return time, np.interp(time, corner_times, corner_values)


def nrz(bits, main, post, amplitude=0.1, shift=0.0):
    """Bit-centre values amplitude * (main * a[k] + post * a[k-1]), joined by straight lines."""
    symbols = 2.0 * np.asarray(bits) - 1.0
    centres = main * symbols
    centres[1:] += post * symbols[:-1]
    time = (np.arange(len(bits)) + 0.5) * UI + shift
    return time, amplitude * centres


# Crossings

def test_crossings_of_a_sine_keep_their_edge():
    time = np.linspace(0.0, 4e-9, 4001)
    value = np.sin(2 * np.pi * 1e9 * time + 0.3)
    rising = measure.crossings(time, value, direction=+1)
    falling = measure.crossings(time, value, direction=-1)
    both = measure.crossings(time, value)
    first_rise = (2 * np.pi - 0.3) / (2 * np.pi) * 1e-9
    assert np.allclose(rising, first_rise + 1e-9 * np.arange(len(rising)), atol=0.2e-12)
    assert np.allclose(falling, first_rise - 0.5e-9 + 1e-9 * np.arange(len(falling)), atol=0.2e-12)
    assert len(both) == len(rising) + len(falling) == 8


def test_crossings_at_a_level():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(measure.crossings(time, value, level=0.25, direction=+1), [0.25, 2.25])
    assert np.allclose(measure.crossings(time, value, level=0.25, direction=-1), [1.75])


@pytest.mark.parametrize("value, expected, rising", [
    ([-1.0, 0.0, 1.0], [1.0], True),
    ([1.0, 0.0, -1.0], [1.0], False),
    ([-1.0, 0.0, 0.0, 1.0], [1.5], True),
    ([-1.0, 0.0, 0.0, 0.0, 1.0, 0.0, -1.0], [2.0, 5.0], None),
    ([-1.0, 0.0, -1.0], [], None),
    ([1.0, 0.0, 0.0, 1.0], [], None),
    ([0.0, 0.0, 1.0, 0.0], [], None),
])
def test_samples_on_the_level_count_once(value, expected, rising):
    time = np.arange(len(value), dtype=float)
    assert np.allclose(measure.crossings(time, value), expected)
    if rising is not None:
        assert len(measure.crossings(time, value, direction=+1 if rising else -1)) == 1
        assert len(measure.crossings(time, value, direction=-1 if rising else +1)) == 0


def test_crossings_window():
    time, value = clock(0.5)
    found = measure.crossings(time, value, direction=+1, start=1e-9, stop=3e-9)
    assert np.allclose(found, [1.7e-9, 2.5e-9], atol=0.1e-12)


# Duty, even/odd and frequency

@pytest.mark.parametrize("duty, evenodd", [(0.42, -128.0), (0.58, 128.0), (0.5, 0.0)])
def test_clock_duty_and_evenodd(duty, evenodd):
    time, value = clock(duty)
    assert measure.duty(time, value) == pytest.approx(duty, abs=0.002)
    assert measure.evenodd_ps(time, value) == pytest.approx(evenodd, abs=1.0)
    assert measure.frequency(time, value) == pytest.approx(1.25e9, rel=1e-3)


def test_duty_uses_whole_periods_only():
    # Starting high and ending high would bias a naive time-above count upwards
    time, value = clock(0.42)
    window = dict(start=0.3e-9, stop=8.4e-9)
    assert measure.duty(time, value, **window) == pytest.approx(0.42, abs=0.002)
    assert measure.evenodd_ps(time, value, **window) == pytest.approx(-128.0, abs=1.0)


def test_duty_at_a_level_and_with_offset():
    time, value = clock(0.5)
    assert measure.duty(time, value + 0.6, level=0.6) == pytest.approx(0.5, abs=0.002)

    # Slicing a 40 ps edge at +0.15 V of 0.3 V shortens the high time by 20 ps a period
    assert measure.duty(time, value, level=0.15) == pytest.approx(0.5 - 20e-12 / PERIOD, abs=0.002)


def test_evenodd_of_a_1010_pattern():
    # Ones start 10 ps early and zeros 10 ps late, so ones last 420 ps and zeros 380 ps
    bits = np.tile([1, 0], 20)
    starts = np.arange(len(bits)) * UI + np.where(bits == 1, -10e-12, 10e-12) + UI
    levels = 0.2 * (2.0 * bits - 1.0)
    corner_times = np.ravel(np.column_stack([starts - 15e-12, starts + 15e-12]))
    corner_values = np.ravel(np.column_stack([-levels, levels]))
    time = np.arange(0.0, starts[-1] + UI, 1e-12)
    value = np.interp(time, corner_times, corner_values)
    assert measure.evenodd_ps(time, value) == pytest.approx(40.0, abs=1.0)
    assert measure.evenodd_ps(time, -value) == pytest.approx(-40.0, abs=1.0)
    assert measure.frequency(time, value) == pytest.approx(1.25e9, rel=1e-3)


def test_frequency_of_few_edges_is_zero():
    time, value = clock(0.5, periods=1)
    assert measure.frequency(time, value) == 0.0


def test_too_few_periods_fail():
    time, value = clock(0.42, periods=2)
    with pytest.raises(ValueError):
        measure.duty(time, value)
    with pytest.raises(ValueError):
        measure.evenodd_ps(time, value)
    time, value = clock(0.42, periods=3)
    assert measure.duty(time, value) == pytest.approx(0.42, abs=0.002)


@pytest.mark.parametrize("time, value", [
    (np.arange(5.0), np.arange(4.0)),
    (np.arange(5.0), np.array([0.0, 1.0, np.nan, 1.0, 0.0])),
    (np.array([0.0, 2.0, 1.0, 3.0]), np.array([-1.0, 1.0, -1.0, 1.0])),
    (np.array([0.0]), np.array([1.0])),
    (np.arange(4.0), np.array([1, -1, 1, -1], dtype=complex)),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(ValueError):
        measure.crossings(time, value)
    with pytest.raises(ValueError):
        measure.frequency(time, value)
    with pytest.raises(ValueError):
        measure.duty(time, value)


# Eye and sampling

def test_eye_with_known_isi():
    bits = prbs7(2 * 127 + 2)
    time, value = nrz(bits, main=1.0, post=0.25)
    found = measure.eye(time, value, UI, start=UI, stop=time[-1] - UI)
    assert found.height == pytest.approx(0.15, abs=1e-6)
    assert found.width_ui == pytest.approx(0.875, abs=1e-6)
    assert found.phase == pytest.approx(0.5 * UI, abs=1e-15)


def test_eye_without_isi_is_fully_open():
    bits = prbs7(130)
    time, value = nrz(bits, main=1.0, post=0.0)
    found = measure.eye(time, value, UI, start=UI, stop=time[-1] - UI)
    assert found.height == pytest.approx(0.2, abs=1e-6)
    assert found.width_ui == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("shift", [-100e-12, 100e-12])
def test_eye_best_phase_follows_the_data(shift):
    bits = prbs7(140)
    time, value = nrz(bits, main=1.0, post=0.25, shift=shift)
    found = measure.eye(time, value, UI, start=2 * UI, stop=130 * UI)
    assert found.phase == pytest.approx(0.5 * UI + shift, abs=1e-15)
    assert found.height == pytest.approx(0.15, abs=1e-6)


@pytest.mark.parametrize("weak_first", [True, False])
def test_eye_takes_the_worst_block_in_either_order(weak_first):
    bits = prbs7(254)
    _, clean = nrz(bits, main=1.0, post=0.0)
    time, weak = nrz(bits, main=1.0, post=0.25)
    value = np.concatenate([weak[:127], clean[127:]] if weak_first else [clean[:127], weak[127:]])
    found = measure.eye(time, value, UI, start=UI, stop=253 * UI)
    assert found.height == pytest.approx(0.15, abs=1e-6)

    # The one edge at the seam between the blocks lands early, so the width is not checked here
    assert found.width_ui < 0.875 + 1e-6


def test_eye_at_a_given_phase():
    bits = prbs7(140)
    time, value = nrz(bits, main=1.0, post=0.25)
    centre = measure.eye(time, value, UI, start=UI, stop=130 * UI, phase=0.5 * UI)
    assert centre.height == pytest.approx(0.15, abs=1e-6)
    assert centre.phase == pytest.approx(0.5 * UI)

    # A quarter UI before the centre the eye is less than half open
    off = measure.eye(time, value, UI, start=UI, stop=130 * UI, phase=0.25 * UI)
    assert 0.0 <= off.height < 0.075


def test_eye_refuses_bad_windows():
    bits = prbs7(140)
    time, value = nrz(bits, main=1.0, post=0.25)
    with pytest.raises(ValueError):
        measure.eye(time, value, UI, start=0.0, stop=130 * UI)
    with pytest.raises(ValueError):
        measure.eye(time, value, UI, start=UI, stop=2.5 * UI)
    with pytest.raises(ValueError):
        measure.eye(time, np.full_like(value, 0.1), UI, start=UI, stop=130 * UI)


def test_sample_recovers_the_bits():
    bits = prbs7(140)
    time, value = nrz(bits, main=1.0, post=0.25, shift=60e-12)
    received = measure.sample(time, value, UI, phase=0.5 * UI + 60e-12, start=UI, count=130)
    assert received.dtype == np.uint8
    assert np.array_equal(received, bits[1:131])

    wrong = measure.sample(time, -value, UI, phase=0.5 * UI + 60e-12, start=UI, count=130)
    assert np.array_equal(wrong, 1 - bits[1:131])

    with pytest.raises(ValueError):
        measure.sample(time, value, UI, phase=0.5 * UI, start=UI, count=200)


# Plots

def test_plots_are_written(tmp_path):
    bits = prbs7(60)
    time, value = nrz(bits, main=1.0, post=0.25)
    plot.eye_png(time, value, UI, UI, 50 * UI, tmp_path / "eye.png", "far-end eye")
    plot.lines_png([(np.arange(5), np.arange(5) ** 2, "square"), (np.arange(5), np.arange(5), "")],
                   tmp_path / "lines.png", "sweep", "code", "ps")
    for name in ("eye.png", "lines.png"):
        header = (tmp_path / name).read_bytes()[:24]
        assert header[:8] == b"\x89PNG\r\n\x1a\n"
        width = int.from_bytes(header[16:20], "big")
        height = int.from_bytes(header[20:24], "big")
        assert (width, height) == (600, 400)

    with pytest.raises(ValueError):
        plot.eye_png(time, value, UI, UI, 2 * UI, tmp_path / "short.png", "short")
    with pytest.raises(ValueError):
        plot.lines_png([], tmp_path / "empty.png", "empty", "x", "y")


# Even/odd of a half-rate mux output carrying data

def mux_output(duty, delay, bits, period=800e-12):
    """A mux output switching `delay` after each clock edge, with a clock of the given duty."""
    time = np.arange(0, len(bits) // 2 * period, 0.5e-12)
    phase = np.mod(time, period)
    clock = np.where(phase < duty * period, 1.0, -1.0)
    starts = np.repeat(np.arange(len(bits) // 2) * period, 2)
    starts[1::2] += duty * period
    opened = np.searchsorted(starts + delay, time, side="right") - 1
    data = np.where(np.asarray(bits)[np.clip(opened, 0, None)] > 0, 1.0, -1.0)
    return time, data, clock


def test_evenodd_data_known_duty():
    bits = list(prbs7(200))
    time, data, clock = mux_output(0.42, 40e-12, bits)
    assert measure.evenodd_data_ps(time, data, clock, 2e-9, 150e-9) == pytest.approx(-128.0, abs=1.0)
    time, data, clock = mux_output(0.58, 40e-12, bits)
    assert measure.evenodd_data_ps(time, data, clock, 2e-9, 150e-9) == pytest.approx(128.0, abs=1.0)


def test_evenodd_data_ignores_the_mux_delay_and_pattern():
    time, data, clock = mux_output(0.5, 90e-12, list(prbs7(200)))
    assert measure.evenodd_data_ps(time, data, clock, 2e-9, 150e-9) == pytest.approx(0.0, abs=1.0)


def test_evenodd_data_needs_both_parities():
    time, data, clock = mux_output(0.42, 40e-12, [1, 1, 0, 0] * 50)
    with pytest.raises(ValueError):
        measure.evenodd_data_ps(time, data, clock, 2e-9, 70e-9)


# Eye against the bits that were sent

def ramp_nrz(bits, unit_interval=400e-12, edge=100e-12, step=1e-12, swing=0.1, skew=0.0):
    """Differential NRZ with linear edges of `edge` (0-100 %), centred on each UI boundary, odd boundaries `skew` late."""
    time = np.arange(-unit_interval, (len(bits) + 1) * unit_interval, step)
    levels = np.where(np.asarray(bits) > 0, swing, -swing)
    index = np.clip(np.floor(time / unit_interval).astype(int), 0, len(bits) - 1)
    value = levels[index]
    for k in range(1, len(bits)):
        centre = k * unit_interval + skew * (k % 2)
        ramp = (time > centre - edge / 2) & (time < centre + edge / 2)
        share = (time[ramp] - (centre - edge / 2)) / edge
        value[ramp] = levels[k - 1] + (levels[k] - levels[k - 1]) * share
    return time, value


def test_eye_known_open_eye():
    bits = prbs7(127)
    time, value = ramp_nrz(bits)
    found = measure.eye_known(time, value, 400e-12, 0.0, bits, 200e-12)
    assert found.height == pytest.approx(0.2, abs=2e-3)
    assert found.width_ui == pytest.approx(1.0, abs=0.02)

    # Odd boundaries 40 ps late spread the crossings over 40 ps of the 400 ps UI
    time, value = ramp_nrz(bits, skew=40e-12)
    found = measure.eye_known(time, value, 400e-12, 0.0, bits, 200e-12)
    assert found.width_ui == pytest.approx(0.9, abs=0.02)


def test_eye_known_error_closes_the_eye():
    bits = prbs7(127)
    time, value = ramp_nrz(bits)
    wrong = bits.copy()
    wrong[40] ^= 1
    found = measure.eye_known(time, value, 400e-12, 0.0, wrong, 200e-12)
    # The wrong bit sits on the far side at every offset but its own edge, where it reaches 0 V
    assert found.height <= 1e-3
    assert found.width_ui == 0.0


def test_eye_known_finds_the_best_offset_either_side():
    bits = prbs7(127)
    time, value = ramp_nrz(bits)
    early = measure.eye_known(time, value, 400e-12, 0.0, bits, 120e-12)
    late = measure.eye_known(time, value, 400e-12, 0.0, bits, 280e-12)
    assert early.height == pytest.approx(late.height, abs=2e-3)
    assert 0.0 < early.phase < 400e-12 and 0.0 < late.phase < 400e-12


def test_eye_known_rejects_bad_bits():
    time, value = ramp_nrz(prbs7(20))
    with pytest.raises(ValueError):
        measure.eye_known(time, value, 400e-12, 0.0, np.ones(20, dtype=int), 200e-12)
    with pytest.raises(ValueError):
        measure.eye_known(time, value, 400e-12, 0.0, np.full(20, 2), 200e-12)
    with pytest.raises(ValueError):
        measure.eye_known(time, value, 400e-12, 0.0, prbs7(40), 200e-12)

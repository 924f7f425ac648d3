import numpy as np
import pytest

from slotdriver import taps


def test_cursor_fit_of_known_taps():
    rng = np.random.default_rng(3)
    sent = rng.integers(0, 2, 200)
    symbols = 2.0 * sent - 1.0
    levels = 0.27 * symbols - 0.07 * np.roll(symbols, 1) + 0.002
    main, post, offset, residual = taps.fit(levels, sent)
    assert main == pytest.approx(0.27)
    assert post == pytest.approx(-0.07)
    assert offset == pytest.approx(0.002)
    assert residual == pytest.approx(0.0, abs=1e-12)


def test_wrong_post_bits_leave_a_residual():
    rng = np.random.default_rng(4)
    sent = rng.integers(0, 2, 200)
    symbols = 2.0 * sent - 1.0
    post_bits = np.roll(symbols, 1)
    post_bits[::9] *= -1
    _, post, _, residual = taps.fit(0.27 * symbols - 0.07 * post_bits, sent)
    assert abs(post) < 0.07
    assert residual > 0.01


def test_bit_centre_is_half_a_ui_from_the_crossings():
    time = np.arange(0, 40e-9, 1e-12)
    bits = np.random.default_rng(5).integers(0, 2, 100)
    # crossings 30 ps after each UI boundary
    value = np.where(bits[np.clip(((time - 30e-12) // 400e-12).astype(int), 0, 99)] > 0, 0.2, -0.2)
    assert taps.centre(time, value, 0.0, 36e-9) == pytest.approx(230e-12, abs=3e-12)

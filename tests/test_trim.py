import numpy as np
import pytest

from slotdriver import trim

PERIOD = 800e-12


def wave(time, high, swing=0.6, edge=5e-12):
    """A 1010 waveform around 0 V, high for `high` s of each period, with linear edges."""
    phase = np.mod(time, PERIOD)
    inside = np.where(phase < high, np.minimum(phase, high - phase), -np.minimum(phase - high, PERIOD - phase))
    return swing / 2 * np.clip(inside / edge, -1, 1)


def square(high, periods=4, step=1e-12):
    time = np.arange(0, periods * PERIOD, step)
    return time, wave(time, high)


# Stimulus

def test_stimulus_steps_each_line_at_its_slot():
    text = trim.stimulus(0.42, [128, 129, 112])
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}
    start = trim.LEAD + trim.STEP
    # 128 to 129 sets the LSB, 129 to 112 (magnitude 16) clears it and sets the first unit
    assert f"{start:.6g} 0 {start + trim.LINE_EDGE:.6g} {{vdd}}" in lines["VDCCB0"]
    assert f"{start + trim.STEP:.6g} {{vdd}}" in lines["VDCCB0"]
    assert lines["VDCCT0"].startswith("VDCCT0 DCCT0S 0 PWL(0 0 ")
    assert lines["VSIGN"] == "VSIGN SIGNS 0 PWL(0 {vdd} " + f"{start + trim.STEP:.6g} {{vdd}} " \
        f"{start + trim.STEP + trim.LINE_EDGE:.6g} 0)"
    assert ".param duty=0.42 edge=50p" in text


def test_stimulus_refuses_bad_input():
    with pytest.raises(ValueError):
        trim.stimulus(0.42, [])
    with pytest.raises(ValueError):
        trim.stimulus(0.42, [256])
    with pytest.raises(ValueError):
        trim.stimulus(1.5, [128])


# One slot of the table

def test_window_figures_known_duty_both_signs():
    for high, expected in ((450e-12, 100.0), (350e-12, -100.0)):
        time, data = square(high)
        clock_p = data + 0.9
        clock_n = -data + 0.9
        evenodd, vdiff = trim.window_figures(time, data, clock_p, clock_n, 100e-12, 3.1e-9)
        assert evenodd == pytest.approx(expected, abs=0.1)
        # high for 450 of 800 ps: average difference 0.6 V * (2 * 450 / 800 - 1)
        assert vdiff == pytest.approx(600 * (2 * high / PERIOD - 1), abs=1.0)


def test_window_figures_fails_without_a_whole_period():
    time = np.arange(0, 2e-9, 1e-12)
    flat = np.full_like(time, -0.3)
    with pytest.raises(ValueError):
        trim.window_figures(time, flat, flat, flat, 0, 2e-9)


def test_measure_table_uses_each_slot():
    codes = [100, 101]
    stop = trim.stop_time(len(codes))
    time = np.arange(0, stop, 1e-12)
    data = np.where(time < trim.LEAD + trim.STEP, wave(time, 420e-12), wave(time, 380e-12))
    vectors = {"time": time, "v(mainp)": data / 2, "v(mainn)": -data / 2, "v(ck)": data, "v(ckb)": -data}
    rows = trim.measure_table(vectors, codes)
    assert [row[0] for row in rows] == codes
    assert rows[0][1] == pytest.approx(40.0, abs=0.5)
    assert rows[1][1] == pytest.approx(-40.0, abs=0.5)


# Null, residual and rails

def test_null_code_between_and_beyond():
    rows = [(64, 30.0, 0), (80, 10.0, 0), (96, -30.0, 0)]
    assert trim.null_code(rows) == pytest.approx(84.0)
    assert trim.null_code(list(reversed(rows))) == pytest.approx(84.0)
    # every code still positive: the null lies past the top, on the line through the codes
    assert trim.null_code([(200, 20.0, 0), (255, 9.0, 0)]) == pytest.approx(300.0)
    assert trim.null_code([(209, -4.3, 0), (210, -4.1, 0), (211, -5.0, 0), (212, -6.0, 0)]) < 209
    with pytest.raises(ValueError):
        trim.null_code([(10, 5.0, 0)])
    with pytest.raises(ValueError):
        trim.null_code([(10, 5.0, 0), (11, 6.0, 0)])


def test_residual_picks_least_magnitude_either_order():
    assert trim.residual([(80, 3.0, 0), (81, -1.5, 0), (82, -4.0, 0)]) == (1.5, 81)
    assert trim.residual([(80, 1.5, 0), (81, -3.0, 0), (82, -4.0, 0)]) == (1.5, 80)
    with pytest.raises(ValueError):
        trim.residual([(80, float("nan"), 0), (81, 1.0, 0)])


def test_rail_codes():
    assert trim.rail_codes(100.0) == pytest.approx(99.0)
    assert trim.rail_codes(200.0) == pytest.approx(55.0)
    assert trim.rail_codes(-4.0) == pytest.approx(-5.0)


def test_codes_near_stay_in_range():
    assert trim.codes_near(84.4) == [82, 83, 84, 85, 86, 87]
    assert trim.codes_near(-20.0)[0] == 0
    assert trim.codes_near(300.0)[-1] == 255


# Step and reversals from the DC sweep

def linear_currents(per_code=2e-6):
    return (np.arange(256) - 128) * per_code


def test_steps_scaled_by_each_interval_gain():
    currents = linear_currents()
    # -1 ps/uA below code 128 and -2 ps/uA above it
    rows = [(0, 256.0, 0), (128, 0.0, 0), (255, -508.0, 0)]
    steps = trim.code_steps(rows, currents)
    assert len(steps) == 254
    assert steps[0] == pytest.approx(-2.0)
    assert steps[-1] == pytest.approx(-4.0)
    assert trim.step_and_reversals(steps) == (pytest.approx(4.0), 0)


def test_planted_reversal_and_largest_step_both_orders():
    rows = [(0, 256.0, 0), (255, -254.0, 0)]
    for glitch in (40, 200):
        currents = linear_currents()
        currents[glitch] += 3e-6
        steps = trim.code_steps(rows, currents)
        # the step into the glitch grows to -5 ps and the one out of it rises by 1 ps
        largest, reversals = trim.step_and_reversals(steps)
        assert largest == pytest.approx(5.0, abs=1e-6)
        assert reversals == 1
        assert steps[glitch - 1] == pytest.approx(1.0)


def test_reversal_below_resolution_is_not_counted():
    assert trim.step_and_reversals([-2.0, 0.05, -2.0]) == (2.0, 0)
    assert trim.step_and_reversals([-2.0, 0.15, -2.0]) == (2.0, 1)


def test_step_inputs_must_be_whole():
    rows = [(0, 256.0, 0), (255, -254.0, 0)]
    with pytest.raises(ValueError):
        trim.code_steps(rows, linear_currents()[:200])
    currents = linear_currents()
    currents[7] = np.nan
    with pytest.raises(ValueError):
        trim.code_steps(rows, currents)
    with pytest.raises(ValueError):
        trim.code_steps([(0, 1.0, 0), (0, 2.0, 0)], linear_currents())
    with pytest.raises(ValueError):
        trim.step_and_reversals([])


# First-stage edge

def test_edge_20_80_rise_and_fall_unequal():
    time = np.arange(0, 4 * PERIOD, 0.5e-12)
    phase = np.mod(time, PERIOD)
    rise, fall = 100e-12, 50e-12
    value = np.interp(phase, [0, rise, 400e-12, 400e-12 + fall, PERIOD], [0, 1, 1, 0, 0])
    measured = trim.edge_20_80(time, value, 0, 4 * PERIOD)
    assert measured[0] == pytest.approx(0.6 * rise, rel=0.01)
    assert measured[1] == pytest.approx(0.6 * fall, rel=0.01)
    swapped = trim.edge_20_80(time, 1 - value, 0, 4 * PERIOD)
    assert swapped[0] == pytest.approx(0.6 * fall, rel=0.01)


def test_edge_20_80_flat_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        trim.edge_20_80(time, np.ones_like(time), 0, 1e-9)

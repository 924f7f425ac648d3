import re

import numpy as np
import pytest

from slotdriver import calibrate, comparator, measure, model, prbs, sensor

UI = 400e-12


# Bathtub

def test_q_factor_at_1e_12():
    assert model.q_factor(1e-12) == pytest.approx(7.034, abs=2e-3)


def test_bathtub_without_deterministic_jitter():
    assert model.bathtub_margin_ui(1.0, 1.2) == pytest.approx(1 - 2 * 7.034 * 1.2 / 400, abs=1e-4)


def test_bathtub_subtracts_deterministic_jitter_and_scales_with_sigma():
    assert model.bathtub_margin_ui(0.8, 1.2) == pytest.approx(0.8 - 0.0422, abs=2e-4)
    assert model.bathtub_margin_ui(0.8, 2.4) == pytest.approx(0.8 - 0.0844, abs=2e-4)
    assert model.bathtub_margin_ui(0.02, 1.2) < 0


@pytest.mark.parametrize("width, sigma", [(-0.1, 1.2), (1.1, 1.2), (0.5, -1.0)])
def test_bathtub_refuses_bad_inputs(width, sigma):
    with pytest.raises(ValueError):
        model.bathtub_margin_ui(width, sigma)


# Far-end superposition on a ramp step: 300 ps of delay, then 100 ps up to 0.2 V

DELAY = 300e-12
RAMP = 100e-12
LEVEL = 0.2


def ramp_pulse(folder):
    grid = np.arange(0.0, 3e-9, 1e-12)
    step = LEVEL * np.clip((grid - DELAY) / RAMP, 0, 1)
    pulse = step - LEVEL * np.clip((grid - UI - DELAY) / RAMP, 0, 1)
    path = folder / "pulse.txt"
    model.write_pulse(path, grid, pulse, LEVEL)
    return path


def test_farend_levels_follow_the_taps(tmp_path):
    time, far, bits, start = model.farend(tmp_path, ramp_pulse(tmp_path), evenodd_ps=0.0, post=12)
    n = model.SETTLE_BITS + np.arange(model.EYE_BITS)
    sent = 2.0 * prbs.prbs7(n[-1] + 1) - 1
    middle = n * UI + DELAY + RAMP + (UI - RAMP) / 2
    expected = LEVEL * (36 / 48 * sent[n] - 12 / 48 * sent[n - 1])
    assert np.interp(middle, time, far) == pytest.approx(expected, abs=1e-6)
    assert np.array_equal(bits, prbs.prbs7(n[-1] + 1)[n])


def test_farend_eye_height_of_known_levels(tmp_path):
    time, far, bits, start = model.farend(tmp_path, ramp_pulse(tmp_path), evenodd_ps=0.0, post=12)
    figures = model.eye_figures(time, far, bits, start)
    # least one is main - post, greatest zero is -(main - post)
    assert figures["eye_height_mv"] == pytest.approx(1e3 * LEVEL * 2 * 24 / 48, abs=0.1)


def test_closed_eye_has_a_negative_margin(tmp_path):
    time, far, bits, start = model.farend(tmp_path, ramp_pulse(tmp_path), evenodd_ps=0.0, post=12)
    wrong = bits.copy()
    wrong[5] ^= 1
    figures = model.eye_figures(time, far, wrong, start)
    assert figures["eye_height_mv"] <= 0
    assert figures["margin_ui"] == pytest.approx(-2 * 7.034 * 1.2 / 400, abs=1e-4)


def test_farend_moves_odd_bits_by_half_the_even_odd(tmp_path):
    time, far, bits, start = model.farend(tmp_path, ramp_pulse(tmp_path), evenodd_ps=20.0, post=0)
    edges = measure.crossings(time, far, 0.0, 0, start, start + len(bits) * UI)
    phase = np.round(((edges - DELAY - RAMP / 2) % (2 * UI)) * 1e12, 3) % 800
    assert set(phase) == {0.0, 410.0}


def test_farend_refuses_an_unsettled_response(tmp_path):
    grid = np.arange(0.0, 3e-9, 1e-12)
    path = tmp_path / "pulse.txt"
    model.write_pulse(path, grid, -0.01 * np.ones_like(grid), 0.2)
    with pytest.raises(model.ModelError):
        model.farend(tmp_path, path, 0.0)


# Null of a code table, either way

FALLING = [(0, 180.0, 0), (16, 120.0, 0), (32, 60.0, 0), (48, -12.0, 0), (64, -70.0, 0)]
RISING = [(0, -300.0, 0), (64, -100.0, 0), (128, -20.0, 0), (192, 60.0, 0), (255, 200.0, 0)]


@pytest.mark.parametrize("rows, null", [(FALLING, 32 + 16 * 60 / 72), (RISING, 128 + 64 * 20 / 80),
                                        ([(0, 50.0, 0), (255, 10.0, 0)], 255),
                                        ([(0, -5.0, 0), (255, -300.0, 0)], 0)])
def test_crossing_code_in_either_direction_and_order(rows, null):
    assert model.crossing_code(rows) == pytest.approx(null)
    assert model.crossing_code(list(reversed(rows))) == pytest.approx(null)


# Pulse file and pulse run

def test_pulse_file_round_trip(tmp_path):
    grid = np.arange(0.0, 1e-9, 1e-12)
    model.write_pulse(tmp_path / "pulse.txt", grid, np.sin(grid * 1e9), 0.3)
    read_grid, response, final = model.read_pulse(tmp_path / "pulse.txt")
    assert final == 0.3
    assert np.allclose(read_grid, grid) and np.allclose(response, np.sin(grid * 1e9))


@pytest.mark.parametrize("broken", [
    lambda text: text.replace("# final_v = 0.3\n", ""),
    lambda text: text.replace("# final_v = 0.3", "# final_v = 0.3x"),
    lambda text: text.replace("\n5.000000e-12 ", "\n5.000000e-12 volts "),
    lambda text: text.replace("\n5.000000e-12 ", "\n5.500000e-12 "),
    lambda text: text.split("\n", 5)[0] + "\n",
])
def test_pulse_file_missing_or_garbled_fails(tmp_path, broken):
    grid = np.arange(0.0, 1e-10, 1e-12)
    path = tmp_path / "pulse.txt"
    model.write_pulse(path, grid, np.ones_like(grid), 0.3)
    path.write_text(broken(path.read_text()))
    with pytest.raises(model.ModelError):
        model.read_pulse(path)


def test_missing_pulse_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_pulse(tmp_path / "none.txt")


def test_pulse_response_halves_the_rise_from_the_baseline():
    time = np.arange(0.0, 10e-9, 1e-12)
    far = np.where((time > 3e-9) & (time < 3.4e-9), 0.1, -0.3)
    grid, response, final = model.pulse_response(time, far)
    assert final == pytest.approx(0.3)
    assert response.max() == pytest.approx(0.2)
    assert grid[np.argmax(response)] == pytest.approx(2e-9, abs=2e-12)


def test_pulse_response_refuses_a_positive_baseline():
    time = np.arange(0.0, 10e-9, 1e-12)
    with pytest.raises(model.ModelError):
        model.pulse_response(time, 0.3 + 0 * time)


def test_sensor_file_written_by_the_model_reads_back(tmp_path):
    values = {"gain_mv_per_ps": 0.7, "zero_mv": -5.0, "tau1_ns": 20.2, "tau2_ns": 6.6, "offset_mv": -0.15}
    calibrate.write_sensor(tmp_path / "sensor.txt", values, "python3 -m slotdriver.model")
    assert calibrate.load_sensor(tmp_path / "sensor.txt") == pytest.approx(values)
    text = (tmp_path / "sensor.txt").read_text()
    (tmp_path / "missing.txt").write_text(text.replace("zero_mv = -5\n", ""))
    (tmp_path / "garbled.txt").write_text(text.replace("zero_mv = -5", "zero_mv = -5 mV"))
    for name in ("missing.txt", "garbled.txt"):
        with pytest.raises(calibrate.CalibrationError):
            calibrate.load_sensor(tmp_path / name)


# Sensor fit and printed figures

LINE_POINTS = [(60, 30.0, 0.7 * 30.0 - 5), (64, 20.0, 0.7 * 20.0 - 5), (68, 10.0, 0.7 * 10.0 - 5),
               (70, 4.0, 0.7 * 4.0 - 5), (72, -2.0, 0.7 * -2.0 - 5), (76, -12.0, 0.7 * -12.0 - 5)]
# far from the null the sensor bends, and these must not pull the fit
FAR_POINTS = [(0, 190.0, 90.0), (255, -430.0, -350.0)]


@pytest.mark.parametrize("rows", [LINE_POINTS + FAR_POINTS, list(reversed(LINE_POINTS + FAR_POINTS))])
def test_sensor_fit_on_known_points_in_both_orders(rows):
    gain, zero = sensor.fit(rows)
    assert gain == pytest.approx(0.7, abs=1e-9)
    assert zero == pytest.approx(-5.0, abs=1e-9)


def test_sensor_fit_refuses_a_negative_gain_and_a_flat_table():
    with pytest.raises(ValueError):
        sensor.fit([(0, 10.0, -5.0), (16, -10.0, 5.0)])
    with pytest.raises(ValueError):
        sensor.fit([(0, 10.0, 1.0), (16, 10.0, 2.0)])


def test_printed_figures_missing_or_garbled_fail():
    log = "offset_mv = -1.5e-01\ntau1_ns = 2.02e+01\ntau2_ns = 6.6\n"
    assert sensor.printed(log, sensor.FIGURES) == {"offset_mv": -0.15, "tau1_ns": 20.2, "tau2_ns": 6.6}
    with pytest.raises(ValueError):
        sensor.printed(log.replace("tau2_ns = 6.6\n", ""), sensor.FIGURES)
    with pytest.raises(ValueError):
        sensor.printed(log.replace("6.6", "nan"), sensor.FIGURES)
    with pytest.raises(ValueError):
        sensor.printed(log.replace("6.6", "6.6.6"), sensor.FIGURES)


def test_coarse_rows_move_onto_the_fine_run():
    coarse = [(0, 105.0, 52.0), (16, 55.0, 27.0), (32, 5.0, 2.0)]
    fine = [(30, 3.0, 1.5), (31, 1.5, 0.7), (32, 0.0, 0.0)]
    moved = model.aligned(coarse, fine)
    assert moved == [(0, 100.0, 50.0), (16, 50.0, 25.0), (32, 0.0, 0.0)]
    # Codes in either order give the same shift
    assert model.aligned(list(reversed(coarse)), list(reversed(fine)))[0] == (32, 0.0, 0.0)
    with pytest.raises(model.ModelError):
        model.aligned(coarse, [(30, 3.0, 1.5)])


# Calibration runs: offsets, shifted tables and their worst

@pytest.fixture(autouse=True)
def recorded_sigmas(monkeypatch):
    # The known answers below take a 6.1 mV offset sigma and 10.5 ps of untrimmed spread, whatever the
    # records hold now
    monkeypatch.setattr(comparator, "OFFSET_SIGMA_MV", 6.1)
    monkeypatch.setattr(model, "UNTRIMMED_SIGMA_PS", 10.5)


def test_offsets_are_the_larger_of_the_floor_and_four_sigma(monkeypatch):
    monkeypatch.setattr(comparator, "OFFSET_SIGMA_MV", 2.0)
    assert model.offsets_mv() == (0.0, 10.0, -10.0)
    monkeypatch.setattr(comparator, "OFFSET_SIGMA_MV", 3.0)
    assert model.offsets_mv() == pytest.approx((0.0, 12.0, -12.0))


def test_shifted_runs_take_every_sign_of_both():
    shifts = model.shifts()
    assert len(shifts) == 4
    assert {(round(shift, 6), round(offset, 6)) for shift, offset in shifts} == {
        (31.5, 24.4), (31.5, -24.4), (-31.5, 24.4), (-31.5, -24.4)}


def test_shifted_offset_has_no_floor(monkeypatch):
    monkeypatch.setattr(comparator, "OFFSET_SIGMA_MV", 2.0)
    monkeypatch.setattr(model, "UNTRIMMED_SIGMA_PS", 4.0)
    assert sorted(model.shifts()) == [(-12.0, -8.0), (-12.0, 8.0), (12.0, -8.0), (12.0, 8.0)]


@pytest.mark.parametrize("value, unit, label", [(0.0, "mv", "0mv"), (10.0, "mv", "plus10mv"),
                                                (-24.4, "mv", "minus24p4mv"), (31.5, "ps", "plus31p5ps"),
                                                (6.1 * 4, "mv", "plus24p4mv")])
def test_labels_are_figure_names(value, unit, label):
    assert model._label(value, unit) == label


def test_shifted_table_moves_the_null_up_for_more_even_odd():
    # even/odd falls 2 ps a code through zero at code 60, and the sensor reads 0.7 mV a ps
    table = [(code, 2.0 * (60 - code), 0.0) for code in range(0, 129, 16)]
    values = {"gain_mv_per_ps": 0.7, "zero_mv": 0.0, "tau1_ns": 20.0, "tau2_ns": 6.5, "offset_mv": 0.0}
    assert calibrate.null_code(calibrate.shifted(table, 30.0), values) == pytest.approx(75.0)
    assert calibrate.null_code(calibrate.shifted(table, -30.0), values) == pytest.approx(45.0)


def result(cycles, low=30, high=40, fail=False):
    return calibrate.Result(code=(low + high) // 2, cycles=calibrate.FAILED_CYCLES if fail else cycles,
                            done=not fail, fail=fail, evenodd_ps=1.0, low=low, high=high)


def test_worst_cycles_counts_a_failure_as_4097():
    assert model.worst_cycles([result(1500), result(1800)]) == 1800
    assert model.worst_cycles([result(1800), result(1500)]) == 1800
    assert model.worst_cycles([result(1500), result(0, -1, 40, fail=True)]) == 4097
    # neither flag set is no calibration either
    neither = calibrate.Result(code=35, cycles=2000, done=False, fail=False, evenodd_ps=0.0, low=30, high=40)
    assert model.worst_cycles([neither]) == 4097
    with pytest.raises(model.ModelError):
        model.worst_cycles([])


def test_run_figures_of_a_failed_and_a_garbled_run():
    figures = model.run_figures(result(0, 2, -1, fail=True), "0mv")
    assert figures == {"cal_cycles_0mv": 4097, "code_0mv": 0, "low_0mv": 2, "high_0mv": -1, "spread_0mv": -1}
    with pytest.raises(model.ModelError):
        model.run_figures(result(1464, -1, 40), "0mv")


TABLE = [(code, 2.0 * (60 - code), 1.5 * (60 - code)) for code in range(0, 256, 16)]
SENSOR = {"gain_mv_per_ps": 0.7, "zero_mv": 0.0, "tau1_ns": 20.0, "tau2_ns": 6.5, "offset_mv": 3.0}


def fake_model(monkeypatch, tmp_path, cycles):
    """run_model with every bench replaced; cycles maps (shift_ps, offset_mv) to a Result or an error."""
    monkeypatch.setattr(model, "block_parameters", lambda *_, **__: ({model.LANE_DUTY: TABLE}, dict(SENSOR)))
    monkeypatch.setattr(model, "driver_pulse", lambda *_: tmp_path / "pulse.txt")
    monkeypatch.setattr(model, "farend", lambda *_: (None, None, None, None))
    monkeypatch.setattr(model, "eye_figures", lambda *_: {"eye_height_mv": 150.0, "eye_width_ui": 0.86})
    asked = []

    def run(folder, table, values, offset_mv, shift_ps=0.0, **_):
        asked.append((shift_ps, offset_mv))
        assert table == [tuple(row) for row in TABLE]
        answer = cycles[(round(shift_ps, 6), round(offset_mv, 6))]
        if isinstance(answer, Exception):
            raise answer
        return answer

    monkeypatch.setattr(calibrate, "run", run)
    return model.run_model("* header", "* netlist", tmp_path, 1.2), asked


def runs_with(worst_offset, failed_shift):
    cycles = {(0.0, 3.0): result(3000, 28, 32)}
    for offset in (0.0, 24.4, -24.4):
        cycles[(0.0, offset)] = result(1900 if offset == worst_offset else 1464, 20, 40)
    for shift in (31.5, -31.5):
        for offset in (24.4, -24.4):
            failed = (shift, offset) == failed_shift
            cycles[(shift, offset)] = result(2100, 2 if failed else 10, -1 if failed else 50, fail=failed)
    return cycles


@pytest.mark.parametrize("worst_offset", [24.4, -24.4])
def test_cal_cycles_is_the_worst_offset_run_alone(monkeypatch, tmp_path, worst_offset):
    figures, asked = fake_model(monkeypatch, tmp_path, runs_with(worst_offset, (-31.5, -24.4)))
    assert figures["cal_cycles"] == 1900
    assert figures["cal_cycles_shifted"] == 4097
    assert figures["code"] == 30 and figures["evenodd_ps"] == 1.0
    label = model._label(worst_offset)
    assert figures[f"cal_cycles_{label}"] == 1900
    assert figures["cal_cycles_0mv"] == 1464
    assert (figures[f"low_{label}"], figures[f"high_{label}"], figures[f"spread_{label}"]) == (20, 40, 20)
    assert len(asked) == 8
    assert {(round(shift, 6), round(offset, 6)) for shift, offset in asked} == set(runs_with(0, None))


@pytest.mark.parametrize("failed_shift", [(31.5, 24.4), (-31.5, -24.4), None])
def test_cal_cycles_shifted_is_the_worst_of_the_four(monkeypatch, tmp_path, failed_shift):
    cycles = runs_with(24.4, failed_shift)
    if failed_shift is None:
        cycles[(-31.5, 24.4)] = result(2500, 10, 50)
    figures, _ = fake_model(monkeypatch, tmp_path, cycles)
    assert figures["cal_cycles"] == 1900
    assert figures["cal_cycles_shifted"] == (2500 if failed_shift is None else 4097)
    for shift, offset in cycles:
        if shift == 0:
            continue
        label = f"shifted_{model._label(shift, 'ps')}_{model._label(offset)}"
        failed = (shift, offset) == failed_shift
        assert figures[f"cal_cycles_{label}"] == cycles[(shift, offset)].cycles
        assert figures[f"spread_{label}"] == (-1 if failed else 40)
        assert figures[f"code_{label}"] == cycles[(shift, offset)].code
    # null of the 42 % table at code 60, moved 2 ps a code
    assert figures["null_code_shifted_plus31p5ps"] == pytest.approx(75.75)
    assert figures["null_code_shifted_minus31p5ps"] == pytest.approx(44.25)


def test_every_model_figure_name_is_one_signoff_reads(monkeypatch, tmp_path):
    figures, _ = fake_model(monkeypatch, tmp_path, runs_with(24.4, None))
    assert all(re.fullmatch(r"[A-Za-z_]\w*", name) for name in figures)
    assert {"cal_cycles_plus24p4mv", "code_minus24p4mv", "spread_shifted_minus31p5ps_plus24p4mv"} <= set(figures)


def test_a_failed_search_run_fails_the_bench(monkeypatch, tmp_path):
    cycles = runs_with(24.4, None)
    cycles[(-31.5, 24.4)] = calibrate.CalibrationError("DCC model run failed: 0 result lines of 1")
    with pytest.raises(calibrate.CalibrationError):
        fake_model(monkeypatch, tmp_path, cycles)


def test_changes_sign_finds_a_null_in_either_direction_or_none():
    assert model.changes_sign([(0, 30.0, 0), (16, -5.0, 0), (32, -40.0, 0)])
    assert model.changes_sign([(32, 40.0, 0), (0, -30.0, 0), (16, 5.0, 0)])
    assert model.changes_sign([(0, 10.0, 0), (16, 0.0, 0)])
    assert not model.changes_sign([(0, -300.0, 0), (64, -220.0, 0), (128, -142.0, 0)])

import numpy as np
import pytest

from slotdriver import budget

UI = budget.UNIT_INTERVAL


def isi_pulse(post_ratio, height=0.5, step=1e-12):
    """A pulse of one UI at height, then one UI at post_ratio of it, with 5 ps edges."""
    time = np.arange(-2e-9, 3e-9, step)
    levels = np.interp(time, [0, 5e-12, UI, UI + 5e-12, 2 * UI, 2 * UI + 5e-12],
                       [0, height, height, height * post_ratio, height * post_ratio, 0])
    return time, levels


def test_deemphasis_law():
    assert budget.deemphasis_db(0) == 0
    assert budget.deemphasis_db(12) == pytest.approx(6.02, abs=0.005)
    assert budget.deemphasis_db(13) == pytest.approx(6.78, abs=0.005)
    with pytest.raises(ValueError):
        budget.deemphasis_db(24)


def test_taps_keep_the_full_current():
    main, post = budget.taps(12)
    assert (main, post) == (36 / 48, -12 / 48)


def test_eye_of_an_ideal_channel():
    time, pulse = isi_pulse(0.0)
    height, width = budget.eye(time, pulse, 0, 0.7)
    assert height == pytest.approx(0.7, rel=0.01)
    assert width == pytest.approx(1.0, abs=0.03)
    height, _ = budget.eye(time, pulse, 12, 0.7)
    assert height == pytest.approx(0.35, rel=0.01)


def test_eye_counts_the_post_cursor_in_either_sign():
    for ratio in (0.25, -0.25):
        time, pulse = isi_pulse(ratio)
        height, _ = budget.eye(time, pulse, 0, 0.7)
        assert height == pytest.approx(2 * 0.7 * 0.5 * 0.75, rel=0.01)


def geometric_pulse(ratio, height=0.5, step=1e-12):
    """Flat UI-wide levels falling by ratio each UI, so the zero-ISI post code is 48 ratio / (1 + ratio)."""
    time = np.arange(-1e-9, 14e-9, step)
    levels = np.where(time >= 0, height * ratio ** np.floor(time / UI), 0.0)
    return time, levels


def test_best_code_follows_the_tail():
    for ratio, code in ((0.2, 8), (0.25, 9), (0.5, 13)):
        table = budget.figures(*geometric_pulse(ratio))
        assert table["eye_best_code"][0] == code


def test_swing_and_energy():
    table = budget.figures(*isi_pulse(0.2))
    assert table["driver_swing_pp_diff"][0] == pytest.approx(700.0)
    assert table["power_total"][0] == pytest.approx(36.9)
    assert table["energy_per_bit"][0] == pytest.approx(14.76)
    assert table["deemphasis_largest_step"][0] < 1.0


def test_dcc_range():
    trim = budget.dcc_range(2.0)
    assert trim["duty_codes"] == pytest.approx(70)
    assert trim["offset_codes"] == pytest.approx(10 / 1.4)
    assert trim["needed"] == pytest.approx(70 + 10 / 1.4 + 1.5)
    assert trim["spare"] == pytest.approx(127 - trim["needed"])
    assert budget.dcc_range(trim["smallest_step"])["spare"] == pytest.approx(10)
    with pytest.raises(ValueError):
        budget.dcc_range(0)


def test_handoff_window():
    figures = budget.handoff()
    assert figures["handoff_setup_typ"] == 540 and figures["handoff_hold_typ"] == 260
    assert figures["handoff_setup_fast"] == 615 and figures["handoff_hold_slow"] == 450
    assert figures["handoff_setup_slow_duty"] == pytest.approx(302)


def test_channel_budget_runs_end_to_end(capsys):
    assert budget.main([]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    names = {line.split("=")[0].strip() for line in lines}
    assert {"eye_height_code12", "eye_width_code12", "energy_per_bit", "dcc_codes_spare"} <= names
    assert all(float(line.split("=")[1].split()[0]) == float(line.split("=")[1].split()[0]) for line in lines)

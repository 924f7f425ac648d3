import numpy as np
import pytest

from slotdriver import channel


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    figures = channel.loss_bench(folder / "loss")
    frequency, response = channel.s21(folder / "s21")
    time, value = channel.pulse_transient(folder=folder / "pulse")
    return {"folder": folder, "figures": figures, "frequency": frequency, "s21": response,
            "time": time, "pulse": value}


# Netlist and fit

def test_netlist_is_the_generator_output():
    assert channel.NETLIST.read_text() == channel.netlist()


def test_branch_fits_cover_10_mhz_to_10_ghz():
    _, _, _, skin_error, dielectric_error = channel.branch_fit()
    assert skin_error < 0.04
    assert dielectric_error < 0.04


def test_netlist_delay_refuses_unequal_sides():
    text = "tdp a 0 b 0 z0=50 td=5n rel=10\ntdn c 0 d 0 z0=50 td=4n rel=10\n"
    with pytest.raises(channel.ChannelError):
        channel.netlist_delay(text)
    with pytest.raises(channel.ChannelError):
        channel.netlist_delay("r1 a b 50\n")


# Loss

def test_loss_at_1g25_is_14_db(runs):
    assert runs["figures"]["loss_db"] == pytest.approx(14.0, abs=0.5)


def test_loss_rises_with_frequency(runs):
    names = ["loss_db_10meg", "loss_db_100meg", "loss_db_625meg", "loss_db", "loss_db_2g5", "loss_db_5g"]
    losses = [runs["figures"][name] for name in names]
    assert all(later > earlier for earlier, later in zip(losses, losses[1:]))


def test_ngspice_ac_matches_the_odd_mode_model(runs):
    keep = runs["frequency"] <= 5e9
    model = channel.model_s21(runs["frequency"][keep], channel.design(channel.design()["length"]))
    error = 20 * np.log10(np.abs(runs["s21"][keep]) / np.abs(model))
    assert np.max(np.abs(error)) < 0.01
    assert np.max(np.abs(np.angle(runs["s21"][keep] / model))) < 0.01


# Pulse against the FFT of S21

def test_fft_of_a_pure_delay_gives_the_source_pulse():
    frequency = np.logspace(5, np.log10(25e9), 700)
    delay = 3e-9
    time, value = channel.pulse_from_s21(frequency, np.exp(-2j * np.pi * frequency * delay), delay)
    assert np.max(value) == pytest.approx(0.5, abs=0.01)
    high = time[value > 0.25]
    assert high[-1] - high[0] == pytest.approx(channel.UNIT_INTERVAL, abs=3e-12)
    assert (high[0] + high[-1]) / 2 == pytest.approx(delay + channel.PULSE_START + channel.EDGE / 2
                                                     + channel.UNIT_INTERVAL / 2, abs=2e-12)


def test_transient_pulse_matches_fft_of_s21(runs):
    delay = channel.netlist_delay(channel.NETLIST.read_text())
    time, value = channel.pulse_from_s21(runs["frequency"], runs["s21"], delay)
    agreement = channel.compare(runs["time"], runs["pulse"], time, value)
    assert agreement["peak_difference"] < 0.02
    assert agreement["rms_difference"] < 0.01
    assert abs(agreement["timing_ps"]) < 3


def test_a_wrong_delay_is_caught(runs):
    delay = channel.netlist_delay(channel.NETLIST.read_text())
    time, value = channel.pulse_from_s21(runs["frequency"], runs["s21"], delay)
    agreement = channel.compare(runs["time"], runs["pulse"], time + 20e-12, value)
    assert abs(agreement["timing_ps"]) > 15


def test_cursors_sit_one_ui_apart(runs):
    offsets, samples = channel.cursors(runs["time"], runs["pulse"])
    main = samples[offsets == 0][0]
    assert main == pytest.approx(np.max(runs["pulse"]))
    assert 0 < samples[offsets == 1][0] < main


# Bad output

def test_garbled_raw_raises(tmp_path):
    raw = tmp_path / "result.raw"
    raw.write_text("Title: x\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 3\nNo. Points: 2\n"
                   "Variables:\n\t0\tfrequency\tfrequency\n\t1\tv(op)\tvoltage\n\t2\tv(on)\tvoltage\n"
                   "Values:\n 0\t1e6,0\n\t0.5,0\n\tgarbage\n")
    with pytest.raises(ValueError):
        channel.read_s21(raw)


def test_missing_raw_raises(tmp_path):
    with pytest.raises(ValueError):
        channel.read_s21(tmp_path / "absent.raw")
    with pytest.raises(ValueError):
        channel.read_pulse(tmp_path / "absent.raw")


def test_raw_without_far_end_raises(tmp_path):
    raw = tmp_path / "result.raw"
    raw.write_text("Title: x\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 2\n"
                   "Variables:\n\t0\tfrequency\tfrequency\n\t1\tv(op)\tvoltage\n"
                   "Values:\n 0\t1e6,0\n\t0.5,0\n 1\t2e6,0\n\t0.4,0\n")
    with pytest.raises(ValueError):
        channel.read_s21(raw)


def test_loss_log_without_figure_or_with_bad_number_raises():
    with pytest.raises(channel.ChannelError):
        channel.parse_figures("No. of Data Rows : 431\n")
    with pytest.raises(channel.ChannelError):
        channel.parse_figures("loss_db             =  nan-ish\n")
    assert channel.parse_figures("loss_db             =  1.399920e+01\n")["loss_db"] == pytest.approx(13.9992)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(channel.ChannelError):
        channel.ngspice("* empty\n.end\n", tmp_path, "empty")


def test_spice_numbers():
    assert channel.spice_number("5.908e-09") == pytest.approx(5.908e-9)
    assert channel.spice_number("5.9n") == pytest.approx(5.9e-9)
    assert channel.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(channel.ChannelError):
        channel.spice_number("5x9")

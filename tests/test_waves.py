import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from slotdriver.waves import read_raw

CASES = Path(__file__).resolve().parent / "cases"
RC = 1e3 * 1e-12


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    """Both raw files of rc.sp, written afresh by ngspice so that no waveform is kept in the tree."""
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc.sp", folder)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True, timeout=60, check=True)
    return folder


def rc_response(time):
    """Output of the 1 kohm, 1 pF low-pass of rc.sp, with its 100 ps edges taken at their middles."""
    rise = np.clip(time - 1.05e-9, 0.0, None)
    value = 1.0 - np.exp(-rise / RC)
    high = 1.0 - np.exp(-(3.15e-9 - 1.05e-9) / RC)
    return np.where(time > 3.15e-9, high * np.exp(-(time - 3.15e-9) / RC), value)


def check_rc(transient, ac):
    assert list(transient) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert np.allclose(transient["time"], np.arange(13) * 0.5e-9, rtol=0, atol=1e-15)
    assert transient["v(in)"][[2, 3, 6, 7]] == pytest.approx([0.0, 1.0, 1.0, 0.0], abs=1e-9)
    assert transient["v(out)"] == pytest.approx(rc_response(transient["time"]), abs=0.01)
    assert transient["i(v1)"] == pytest.approx((transient["v(out)"] - transient["v(in)"]) / 1e3, abs=1e-9)

    assert list(ac) == ["frequency", "v(in)", "v(out)", "i(v1)"]
    assert np.iscomplexobj(ac["v(out)"])
    frequency = ac["frequency"].real
    assert frequency[[0, -1]] == pytest.approx([1e6, 1e9])
    expected = 1.0 / (1.0 + 2j * np.pi * frequency * RC)
    assert ac["v(out)"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_reads_both_plots(made, name):
    path = made / name
    check_rc(read_raw(path, plot=0), read_raw(path))
    assert read_raw(path, plot=-1).keys() == read_raw(path, plot=1).keys()


def test_binary_and_ascii_agree(made):
    for plot in (0, 1):
        binary = read_raw(made / "rc_binary.raw", plot=plot)
        text = read_raw(made / "rc_ascii.raw", plot=plot)
        for name in binary:
            assert np.allclose(binary[name], text[name], rtol=1e-12, atol=1e-20)


def test_fresh_ngspice_run_reads_the_same(tmp_path):
    shutil.copy(CASES / "rc.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, timeout=60, check=True)
    for name in ("rc_binary.raw", "rc_ascii.raw"):
        check_rc(read_raw(tmp_path / name, plot=0), read_raw(tmp_path / name, plot=1))


def test_names_are_lower_case_and_single_plot(tmp_path):
    path = tmp_path / "dc.raw"
    path.write_text("Title: dc sweep\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: 2\n"
                    "No. Points: 3\nVariables:\n\t0\tv(v-sweep)\tvoltage\n\t1\tV(TXP)\tvoltage\nValues:\n"
                    " 0\t0.0\n\t0.6\n\n 1\t0.5\n\t0.35\n\n 2\t1.0\n\t0.1\n\n")
    found = read_raw(path)
    assert list(found) == ["v(v-sweep)", "v(txp)"]
    assert found["v(txp)"] == pytest.approx([0.6, 0.35, 0.1])
    with pytest.raises(ValueError):
        read_raw(path, plot=1)


def cut(source, target, size):
    target.write_bytes(source.read_bytes()[:size])
    return target


def test_truncated_binary_fails(made, tmp_path):
    data = (made / "rc_binary.raw").read_bytes()
    for size in (len(data) - 8, len(data) - 1, data.index(b"Binary:") + 20, 40):
        with pytest.raises(ValueError):
            read_raw(cut(made / "rc_binary.raw", tmp_path / "cut.raw", size))


def test_truncated_ascii_fails(made, tmp_path):
    data = (made / "rc_ascii.raw").read_bytes()
    last_line = data.rstrip(b"\n").rindex(b"\n") + 1

    # Cut inside the last number, at a line end before it, and inside the first header
    for size in (len(data) - 8, last_line, last_line - 1, 100):
        with pytest.raises(ValueError):
            read_raw(cut(made / "rc_ascii.raw", tmp_path / "cut.raw", size))


def test_garbled_files_fail(made, tmp_path):
    binary = (made / "rc_binary.raw").read_bytes()
    text = (made / "rc_ascii.raw").read_bytes()
    garbled = {
        "noise.raw": bytes(range(256)) * 4,
        "empty.raw": b"",
        "log.raw": b"Circuit: rc\nNo. of Data Rows : 75\n",
        "points.raw": text.replace(b"No. Points: 13", b"No. Points: x13", 1),
        "count.raw": text.replace(b"No. Variables: 4", b"No. Variables: 5", 1),
        "number.raw": text.replace(b"5.000000000000000e-10", b"5.0000000000000?e-10", 1),
        "flags.raw": binary.replace(b"Flags: real", b"Flags: other", 1),
        "tail.raw": binary + b"\x00\x01garbage\n",
        "nan.raw": text.replace(b"5.000000000000000e-10", b"nan", 1),
    }
    for name, content in garbled.items():
        (tmp_path / name).write_bytes(content)
        with pytest.raises(ValueError):
            read_raw(tmp_path / name)

    with pytest.raises(ValueError):
        read_raw(tmp_path / "missing.raw")

import numpy as np
import pytest

from slotdriver import calibrate, figures, model

TRACE = """\
VCD info: dumpfile off
trace 1 code 128 evenodd -142.32 chop 0 cmp 1 sequencer 1 search 1 tracker 0
trace 2 code 64 evenodd -44.78 chop 0 cmp 0 sequencer 1 search 1 tracker 0
trace 3 code 32 evenodd 6.53 chop 1 cmp 1 sequencer 1 search 1 tracker 0
dcc run=0 seed=1 cycles=3 code=32 done=1 fail=0 chop_changes=1 low=31 high=32 attempts=1 rejected=0
"""


def training(chop=(0, 0, 1)):
    cycles, code, evenodd, _, cmp = figures.parse_trace(TRACE)
    return figures.Training(cycles, code, evenodd, np.array(chop), cmp, final_code=32, final_cycles=3,
                            null_code=32.9)


# Trace lines

def test_trace_columns():
    cycles, code, evenodd, chop, cmp = figures.parse_trace(TRACE)
    assert list(cycles) == [1, 2, 3]
    assert list(code) == [128, 64, 32]
    assert evenodd == pytest.approx([-142.32, -44.78, 6.53])
    assert list(chop) == [0, 0, 1]
    assert list(cmp) == [1, 0, 1]


STATES = " sequencer 1 search 2 tracker 0"


@pytest.mark.parametrize("line", ["trace 4 code 33 evenodd 3.73 chop 1 cmp 1", "trace 4 code 33 evenodd 3.73 chop 1" + STATES,
                                  "trace 4 code x evenodd 3.73 chop 1 cmp 1" + STATES,
                                  "trace 4 code 33 evenodd nan chop 1 cmp 1" + STATES,
                                  "trace 4 code 33 evenodd 3.7 chop 2 cmp 1" + STATES])
def test_garbled_trace_line_fails(line):
    with pytest.raises(figures.FigureError):
        figures.parse_trace(TRACE + line + "\n")


def test_trace_gap_or_none_fails():
    with pytest.raises(figures.FigureError, match="gap"):
        figures.parse_trace(TRACE.replace("trace 2 ", "trace 5 "))
    with pytest.raises(figures.FigureError, match="no trace"):
        figures.parse_trace("dcc run=0 seed=1 cycles=3 code=32 done=1 fail=0 chop_changes=1 low=31 high=32 attempts=1 rejected=0\n")


# Bathtub

def test_bathtub_walls_at_target():
    sigma_ui = 1.2 / 400
    left, right = figures.bathtub_walls(0.6, 1.2, bers=[1e-12, 1e-3])
    assert right[0] - left[0] == pytest.approx(0.6 - 2 * 7.034 * sigma_ui, abs=1e-4)
    assert right[1] - left[1] == pytest.approx(0.6 - 2 * 3.090 * sigma_ui, abs=1e-4)
    assert left == pytest.approx(-right)

    # twice the jitter closes the walls twice as far
    wide_left, _ = figures.bathtub_walls(0.6, 2.4, bers=[1e-12])
    assert wide_left[0] - left[0] == pytest.approx(7.034 * sigma_ui, abs=1e-4)


def test_opening_from_margin():
    for opening in (0.3, 0.75):
        margin = model.bathtub_margin_ui(opening, 1.2)
        assert figures.opening_ui({"margin_ui": margin, "jitter_rms_ps": 1.2}) == pytest.approx(opening)
    assert figures.opening_ui({"margin_ui": model.bathtub_margin_ui(0.0, 1.2), "jitter_rms_ps": 1.2}) == 0.0
    with pytest.raises(figures.FigureError):
        figures.opening_ui({"margin_ui": 0.99, "jitter_rms_ps": 1.2})


# PNG files

def test_png_files_are_small(tmp_path):
    figures.training_png(training(), tmp_path / "training.png", "training")
    figures.bathtub_png({"margin_ui": 0.55, "jitter_rms_ps": 1.2, "code": 33}, tmp_path / "bathtub.png", "bathtub")
    for name in ("training.png", "bathtub.png"):
        data = (tmp_path / name).read_bytes()
        assert data.startswith(b"\x89PNG") and len(data) < 100_000


# Traced run on the model

def test_training_run_on_typical_tables(tmp_path):
    table = calibrate.load_table(figures.CASES / "dcc_table_42_typ.txt")
    sensor = calibrate.load_sensor(figures.CASES / "dcc_sensor_typ.txt")
    run = figures.training_run(tmp_path, table, sensor)
    assert abs(run.final_code - run.null_code) <= 1
    assert run.final_cycles == len(run.cycles)
    assert list(np.unique(run.chop)) == [0, 1]
    assert run.chop[0] == 0 and run.chop[-1] == 1


# De-emphasis printout

DEEMPH_LOG = "".join(f"db_code{code} = {0.5 * code:.4f}\n" for code in range(14)) + "max_db = 6.5\n"


def test_deemph_codes_in_order():
    values = figures.deemph_codes(DEEMPH_LOG)
    assert len(values) == 14
    assert values[13] == pytest.approx(6.5)


@pytest.mark.parametrize("log", [DEEMPH_LOG.replace("db_code7 = 3.5000\n", ""),
                                 DEEMPH_LOG.replace("db_code7 = 3.5000", "db_code7 = nan"),
                                 DEEMPH_LOG + "db_code14 = 7.2\n", ""])
def test_deemph_missing_or_bad_code_fails(log):
    with pytest.raises(figures.FigureError):
        figures.deemph_codes(log)


def test_deemph_png(tmp_path):
    figures.deemph_png({"typ": figures.np.linspace(0, 6.7, 14)}, tmp_path / "deemph.png", "test")
    assert (tmp_path / "deemph.png").stat().st_size > 1000

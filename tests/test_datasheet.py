import pytest

from slotdriver import datasheet

ROWS = [{"name": "eye_height", "figure": "lane.eye_height_mv", "min": 60, "unit": "mV", "about": "far-end eye"},
        {"name": "evenodd_trimmed", "figure": "dccmc.evenodd_trimmed_ps", "max": 16, "unit": "ps", "samples": 3},
        {"name": "offset_sigma", "figure": "dccmc.offset_mv", "max": 3.3, "statistic": "sigma", "samples": 3},
        {"name": "horizontal_margin", "figure": "lane.margin_ui", "min": 0, "stretch": True},
        {"name": "calibration_time", "figure": "lane.cal_cycles", "max": 4096}]

SIGMA = "offset_sigma,\"typ, sigma of 3 samples\",1.12,mV,schematic\n"

VALUES = """row,where,value,unit,netlist
eye_height,slow,134.6,mV,extracted
calibration_time,slow,1638,,extracted
evenodd_trimmed,typ sample 1,2.0,ps,extracted
evenodd_trimmed,typ sample 2,8.46,ps,extracted
evenodd_trimmed,typ sample 3,0.5,ps,extracted
offset_sigma,typ sample 1,-1.0,mV,schematic
offset_sigma,typ sample 2,1.0,mV,schematic
offset_sigma,typ sample 3,0.0,mV,schematic
"""


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_worst_sample_and_sigma(tmp_path):
    lines = datasheet.table(ROWS, datasheet.values(write(tmp_path, VALUES)))
    assert lines[0][0] == "eye_height: far-end eye"
    assert lines[0][3] == "134.6" and lines[0][6] == datasheet.EXTRACTED
    assert lines[1][2] == "8.46 (worst of 3)"
    assert lines[2][2] == "1 (sigma of 3)"
    assert lines[3][1] == "at least 0 (stretch)" and lines[3][6] == "not measured, signoff/pending"
    # the lane bench's model part is the model's view, not the transistors'
    assert lines[4][3] == "1638" and lines[4][6] == datasheet.MODEL


@pytest.mark.parametrize("text", [VALUES.replace("134.6", "n/a"), VALUES.replace("slow,", "hot,"),
                                  VALUES.replace("134.6", "nan"), "row,value\neye_height,1\n"])
def test_unreadable_values_fail(tmp_path, text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(write(tmp_path, text))


def test_rewrite_between_markers(tmp_path):
    path = tmp_path / "sheet.rst"
    path.write_text(f"Title\n\n{datasheet.BEGIN}\n\nold\n\n{datasheet.END}\n\nTail\n")
    datasheet.rewrite(path, "new")
    text = path.read_text()
    assert "old" not in text and "new" in text and text.endswith("Tail\n")


def test_rewrite_needs_markers(tmp_path):
    path = tmp_path / "sheet.rst"
    path.write_text(f"{datasheet.END}\n{datasheet.BEGIN}\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rewrite(path, "new")


def test_every_locked_row_is_read():
    names = [row["name"] for row in datasheet.rows()]
    assert "logic_setup_slow" in names and "comparator_offset_sigma" in names


def test_statistic_as_the_run_gives_it(tmp_path):
    text = "row,where,value,unit,netlist\n" + SIGMA
    lines = datasheet.table(ROWS, datasheet.values(write(tmp_path, text)))
    assert lines[2][2] == "1.12 (sigma of 3 samples)"


def test_printed_row_gives_its_range(tmp_path):
    rows = [{"name": "untrimmed", "figure": "dccmc.evenodd_untrimmed_ps", "stretch": True, "samples": 2}]
    text = "row,where,value,unit,netlist\nuntrimmed,typ sample 1,130.5,ps,schematic\nuntrimmed,typ sample 2,164.9,ps,schematic\n"
    lines = datasheet.table(rows, datasheet.values(write(tmp_path, text)))
    assert lines[0][2] == "130.5 to 164.9 (2 samples)"

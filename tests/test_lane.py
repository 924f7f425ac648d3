"""Lane bench: deck assembly, the logic wrapper's lines and the measurements the lane adds."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from slotdriver import dcc, lane, prbs, rtl

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "cases" / "tx_cosim_tb.sv"


def clock_pair(duty, period=800e-12, edge=60e-12, stop=60e-9, step=5e-12):
    """Trapezoid CK and CKB of the given duty, swinging 0.6 V about 0.9 V."""
    time = np.arange(0, stop, step)
    corners = [0, edge / 2, duty * period - edge / 2, duty * period + edge / 2, period - edge / 2, period]
    high = np.interp(time % period, corners, [0.5, 1, 1, 0, 0, 0.5])
    ck = 0.6 + 0.6 * high
    return time, ck, 1.8 - ck


# drift

def ramp(slope, ripple=0.0):
    time = np.arange(0, 110e-9, 2e-12)
    return time, 0.69 + slope * time + ripple * np.sin(2 * np.pi * 1.25e9 * time)


def test_drift_of_a_ramp():
    time, value = ramp(1e6, ripple=0.01)
    # 1 mV/ns between the centres of the two 4 ns spans, 52 ns apart
    assert lane.drift(time, value, 45e-9, 101e-9, 4e-9) == pytest.approx(52e-3, abs=0.05e-3)


def test_drift_sign_follows_the_slope():
    time, value = ramp(-0.25e6)
    assert lane.drift(time, value, 45e-9, 101e-9, 4e-9) == pytest.approx(-13e-3, abs=0.05e-3)
    time, value = ramp(0.0, ripple=0.01)
    assert abs(lane.drift(time, value, 45e-9, 101e-9, 4e-9)) < 0.05e-3


def test_drift_rejects_bad_windows_and_garbled_input():
    time, value = ramp(1e6)
    with pytest.raises(ValueError):
        lane.drift(time, value, 45e-9, 101e-9, 30e-9)
    with pytest.raises(ValueError):
        lane.drift(time, value, 45e-9, 120e-9, 4e-9)
    value[10] = np.nan
    with pytest.raises(ValueError):
        lane.drift(time, value, 45e-9, 101e-9, 4e-9)


# CK duty at the mux clock pins

@pytest.mark.parametrize("duty", [0.42, 0.5, 0.58])
def test_ck_duty_known_clock(duty):
    time, ck, ckb = clock_pair(duty)
    assert lane.ck_duty_pct(time, ck, ckb, 10e-9, 50e-9) == pytest.approx(100 * duty, abs=0.1)


def test_ck_duty_swapped_pins():
    time, ck, ckb = clock_pair(0.42)
    assert lane.ck_duty_pct(time, ckb, ck, 10e-9, 50e-9) == pytest.approx(58, abs=0.1)


def test_ck_duty_needs_a_clock():
    time = np.arange(0, 60e-9, 5e-12)
    with pytest.raises(ValueError):
        lane.ck_duty_pct(time, np.full_like(time, 1.2), np.full_like(time, 0.6), 10e-9, 50e-9)


# register lines

def step_line(time, at, high_after, vdd=1.2):
    return np.where(time >= at, vdd if high_after else 0.0, 0.0 if high_after else vdd)


def test_settled_at_finds_the_last_change():
    time = np.arange(0, 100e-9, 10e-12)
    assert lane.settled_at(time, step_line(time, 23.5e-9, True), 0.6, 1) == pytest.approx(23.5e-9, abs=10e-12)
    assert lane.settled_at(time, step_line(time, 31e-9, False), 0.6, 0) == pytest.approx(31e-9, abs=10e-12)
    assert lane.settled_at(time, np.zeros_like(time), 0.6, 0) == 0.0
    with pytest.raises(ValueError):
        lane.settled_at(time, step_line(time, 23.5e-9, True), 0.6, 0)


def register_vectors(code, post, late_line=None, late=0.0):
    """Lines that take the levels of code and post at 20 ns, one of them at `late`."""
    time = np.arange(0, 100e-9, 10e-12)
    levels = lane.expected_levels(code, post)
    vectors = {"time": time}
    for name, high in levels.items():
        vectors[f"v({name})"] = step_line(time, late if name == late_line else 20e-9, high)
    return vectors


@pytest.mark.parametrize("code, high", [(68, ["dcct0", "dcct1", "dcct2", "dccb2", "dccb3"]),
                                        (200, ["sign", "dcct0", "dcct1", "dcct2", "dcct3", "dccb3"])])
def test_expected_levels_follow_the_decoder(code, high):
    levels = lane.expected_levels(code, 12)
    assert sorted(name for name in lane.DCC_LINES if levels[name]) == sorted(high)
    assert [levels[f"posts{index}"] for index in range(4)] == [0, 1, 1, 1]
    assert levels["drven"] == 1


def test_post_segments_sum_to_the_held_code():
    for post in range(16):
        segments = lane.post_segments(post)
        assert sum(units for units, bit in zip(lane.SEGMENT_UNITS, segments) if bit) == min(post, 13)
    assert lane.post_segments(12) == [0, 1, 1, 1]


def test_lines_settled_takes_the_latest_line():
    vectors = register_vectors(68, 12, "dccb3", 33e-9)
    assert lane.lines_settled(vectors, 1.2, 68, 12, lane.DCC_LINES) == pytest.approx(33e-9, abs=10e-12)
    vectors = register_vectors(68, 12, "posts3", 41e-9)
    assert lane.lines_settled(vectors, 1.2, 68, 12, lane.DCC_LINES) == pytest.approx(20e-9, abs=10e-12)
    assert lane.lines_settled(vectors, 1.2, 68, 12, lane.DRIVER_LINES) == pytest.approx(41e-9, abs=10e-12)


def test_lines_settled_names_a_wrong_line():
    vectors = register_vectors(68, 12)
    with pytest.raises(ValueError, match="DCCB2"):
        lane.lines_settled(vectors, 1.2, 72, 12, lane.DCC_LINES)
    with pytest.raises(KeyError):
        lane.lines_settled({"time": vectors["time"]}, 1.2, 68, 12, lane.DCC_LINES)


# model agreement

def test_model_error_both_ways():
    assert lane.model_error_pct(0.12, 0.10) == pytest.approx(20.0)
    assert lane.model_error_pct(0.08, 0.10) == pytest.approx(20.0)
    assert lane.model_error_pct(0.10, 0.08) == pytest.approx(25.0)
    with pytest.raises(ValueError):
        lane.model_error_pct(0.10, -0.01)


# deck and wrapper

def deck_nodes(text, device):
    """Bracketed node lists of one XSPICE instance in a deck, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    line = next(line for line in joined.splitlines() if line.split() and line.split()[0] == device)
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


def wrapper_outputs():
    body = (ROOT / rtl.TX_WRAPPER).read_text()
    names = []
    for target in (r"#\w+ DATA_OUT\[8:1\]", r"#\w+ DATA_OUT\[0\]", "controls"):
        value = re.search(rf"assign {target} = (\{{.*?\}}|\w+);", body, re.S).group(1)
        names += [re.sub(r"\[(\d+)\]", r"\1", name.strip()) for name in value.strip("{}").split(",")]
    return names


def inverted_lines(text):
    """Analog lines whose d_cosim output passes an inverter before its bridge, by the bridge's node name."""
    found = re.findall(r"^ainv(\w+) d(\w+)b d(\w+) cosim_invert$", text, re.MULTILINE)
    assert all(device == name == again for device, name, again in found)
    return [name for name, _, _ in found]


def reset_levels():
    """Every static control line at the logic's reset: code 128, post code 12, driver enabled, CHOP low."""
    return lane.expected_levels(dcc.CENTRE, lane.POST_CODE) | {"chop": 0}


def test_wrapper_ports_fit_the_shim():
    # The Icarus shim reads one 32-bit word a port, and a wider port hangs ngspice
    body = (ROOT / rtl.TX_WRAPPER).read_text()
    ports = re.findall(r"(input|output)\s+logic\s+\[(\d+):0\]", body)
    widths = {direction: [int(high) + 1 for kind, high in ports if kind == direction] for direction in ("input", "output")}
    assert max(widths["input"] + widths["output"]) <= 32
    assert sum(widths["input"]) == 3
    assert sum(widths["output"]) == len(wrapper_outputs()) == 32


def test_deck_bridges_match_the_wrapper_and_the_lane():
    text = lane.DECK.read_text()
    digital, analog = deck_nodes(text, "acosim_out")
    assert analog == wrapper_outputs()
    assert digital == ["d" + name for name in analog]
    inverted = set(inverted_lines(text))
    assert deck_nodes(text, "acosim")[1] == [f"d{name}b" if name in inverted else f"d{name}" for name in analog]
    assert deck_nodes(text, "acosim_in")[0] == ["ck312", "rst", "cmp"]
    assert {*lane.DCC_LINES, *lane.DRIVER_LINES} <= set(analog)


def test_operating_point_lines_are_the_reset_levels():
    # d_cosim gives 0 on every output in the operating point, so the lines that reset high need the
    # deck's inverters, and the wrapper must invert exactly those
    inverted = inverted_lines(lane.DECK.read_text())
    assert sorted(inverted) == sorted(name for name, level in reset_levels().items() if level)
    body = (ROOT / rtl.TX_WRAPPER).read_text()
    mask = re.search(r"RESET_LEVELS = \{(.*?)\};", body).group(1)
    bits = "".join(bin(int(value, 16))[2:].zfill(int(width)) if base == "h" else value.zfill(int(width))
                   for width, base, value in re.findall(r"(\d+)'([bh])(\w+)", mask))
    controls = wrapper_outputs()[9:]
    assert len(bits) == len(controls) == 23
    assert {name for name, bit in zip(controls, bits) if bit == "1"} == set(inverted)


def test_deck_assembly_keeps_the_title_first():
    text = lane.deck("* HEADER\n", "* NETLIST\n")
    lines = text.splitlines()
    assert lines[0].startswith("Lane")
    assert lines.index("* HEADER") < lines.index("* NETLIST") < lines.index(".include circuits/lane.spice")
    assert any(line.startswith(".include") and line.endswith('channel.spice"') for line in lines)
    assert f'sim_args=["./{rtl.TX_VVP_NAME}"]' in text


def test_compile_tx_rejects_bad_codes(tmp_path):
    for code in (-1, 256, 68.0, True):
        with pytest.raises(ValueError):
            rtl.compile_tx(tmp_path, code, corner="typ")


def test_compile_tx_reports_errors(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module tx_logic(input logic CK312; endmodule\n")
    monkeypatch.setattr(rtl, "tx_sources", lambda: [ROOT / rtl.TX_WRAPPER, broken])
    with pytest.raises(rtl.CosimError):
        rtl.compile_tx(tmp_path / "build", 68, corner="typ")
    assert not (tmp_path / "build" / rtl.TX_VVP_NAME).exists()


def test_wrapper_writes_the_code_and_enables(tmp_path):
    target = tmp_path / "tb.vvp"
    sources = [str(TESTBENCH)] + [str(path) for path in rtl.tx_sources()]
    subprocess.run([shutil.which("iverilog"), "-g2012", "-s", "tx_cosim_tb", "-o", str(target)] + sources,
                   check=True, timeout=60)
    done = subprocess.run([shutil.which("vvp"), "-n", str(target)], check=True, capture_output=True, text=True,
                          timeout=60)
    rows = [line.split()[1] for line in done.stdout.splitlines() if line.startswith("lines ")]
    assert len(rows) == 12
    names = wrapper_outputs()
    inverted = set(inverted_lines(lane.DECK.read_text()))

    def decoded(row):
        """The levels on the analog lines, after the deck's inverters."""
        return {name: int(bit) ^ (name in inverted) for name, bit in zip(names, row) if bit in "01"}

    # The control lines start at 0, as d_cosim holds them in the operating point, never x
    start = next(line.split()[1] for line in done.stdout.splitlines() if line.startswith("start "))
    assert start[9:] == "0" * 23
    assert {name: level for name, level in decoded(start).items() if name in reset_levels()} == reset_levels()

    # The reset levels until the override is written
    for row in rows[:2]:
        lines = decoded(row)
        assert {name: lines[name] for name in reset_levels()} == reset_levels()

    # Code 68 and the reset post code from the third WCLK cycle on, CHOP low
    levels = lane.expected_levels(68, 12)
    for row in rows[2:]:
        lines = decoded(row)
        assert {name: lines[name] for name in levels} == levels
        assert lines["chop"] == 0

    # PRBS on SER once enabled
    serial = [int(bit) for row in rows[4:] for bit in row[:8]]
    assert 0 < sum(serial) < len(serial)
    assert dcc.decode(68)["sign"] == 0


def test_main_fails_outside_signoff_without_a_corner(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert lane.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        lane.main(["--code", "68"])
    assert lane.main(["--corner", "nocorner", "--code", "68"]) == 1


def test_hand_run_compiles_the_logic_into_its_folder(tmp_path, monkeypatch):
    from slotdriver import kit, run
    seen = {}
    monkeypatch.setattr(kit, "header", lambda corner, seed=None: f"* corner {corner}\n")
    monkeypatch.setattr(kit, "circuits", lambda extracted=None: "* cells\n")
    monkeypatch.setattr(kit, "run", lambda text, folder, name, minutes: seen.setdefault("text", text) and "log\n")
    assert run.main([str(lane.DECK), "--corner", "slow", "--code", "66", "--out", str(tmp_path)]) == 0
    assert (tmp_path / rtl.TX_VVP_NAME).is_file()
    assert seen["text"].splitlines()[:2] == [lane.DECK.read_text().splitlines()[0], "* corner slow"]
    assert run.main([str(lane.DECK), "--code", "256", "--out", str(tmp_path / "bad")]) == 1


# run length and stage lines

def test_window_covers_every_pattern_and_fits_the_run():
    assert lane.CHECKED_BITS >= prbs.PERIOD
    stop = lane.stop_time(lane.DECK.read_text())
    # figures() needs two UI after the window for the sampling phase
    assert lane.check_stop() + 2 * lane.UNIT_INTERVAL < stop < lane.check_stop() + 4 * lane.UNIT_INTERVAL
    with pytest.raises(ValueError):
        lane.stop_time("* no analysis\n.end\n")


def test_stage_lines_stay_off_stdout(tmp_path, monkeypatch, capsys):
    from slotdriver import kit
    seen = {}

    def fake_run(text, folder, name, minutes, stop):
        seen.update(label=kit.progress_label, root=kit.progress_root, stop=stop)
        raise kit.SimulationError("stopped here")

    monkeypatch.setattr(rtl, "compile_tx", lambda *arguments: None)
    monkeypatch.setattr(kit, "header", lambda corner, seed=None: "* corner\n")
    monkeypatch.setattr(kit, "circuits", lambda extracted=None: "* cells\n")
    monkeypatch.setattr(kit, "run", fake_run)
    assert lane.main(["--corner", "slow", "--code", "63", "--out", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    stop = lane.stop_time(lane.DECK.read_text())
    assert output.err.splitlines() == ["lane: compiling the logic", f"lane: transistor lane, {stop * 1e9:g} ns",
                                       "lane: stopped here"]
    assert seen == {"label": "lane", "root": tmp_path, "stop": stop}
    assert kit.progress_label is None and kit.progress_root is None


# the model part's figures beside the transistor lane's

def test_figure_lines_refuse_a_name_printed_twice():
    assert lane.figure_lines({"a": 1.0}, {"b": 2.5}) == ["a = 1", "b = 2.5"]
    with pytest.raises(ValueError, match="eye_height_mv"):
        lane.figure_lines({"eye_height_mv": 140.0}, {"eye_height_mv": 145.0})
    with pytest.raises(ValueError):
        lane.figure_lines({"cpu_s": 1.0}, {}, {"cpu_s": 2.0})


PREDICTED = {"cal_cycles": 1638, "code": 37, "evenodd_ps": 1.2, "dcc_done": 1, "eye_height_mv": 150.0,
             "eye_width_ui": 0.84, "margin_ui": 0.80, "jitter_rms_ps": 1.2, "null_code": 37.4}
TRANSISTOR = {"bit_errors": 0, "bits_checked": 128, "eye_height_mv": 145.0, "eye_width_ui": 0.86,
              "energy_pj": 15.8, "model_eye_error_pct": 3.4, "evenodd_ps": 2.0, "dcc_code": 37}


def printed(text):
    return [line.split(" = ")[0] for line in text.splitlines()]


def fake_inputs(monkeypatch, tmp_path, predicted, ran):
    from slotdriver import kit, model
    monkeypatch.setattr(kit, "bench_inputs", lambda *_: ("* header\n", "* cells\n", tmp_path, 1.14))
    monkeypatch.setattr(model, "run_model", lambda *_, **__: dict(predicted))
    monkeypatch.setattr(rtl, "compile_tx", lambda *_: ran.append("compile"))
    monkeypatch.setattr(kit, "run", lambda *_, **__: ran.append("lane"))
    monkeypatch.setattr(lane.waves, "read_raw", lambda path: {"time": np.zeros(2), "v(farp)": np.zeros(2),
                                                               "v(farn)": np.zeros(2)})


def test_model_figures_keep_names_of_their_own(monkeypatch, tmp_path, capsys):
    ran = []
    fake_inputs(monkeypatch, tmp_path, PREDICTED, ran)
    monkeypatch.setattr(lane, "figures", lambda *_, **__: (dict(TRANSISTOR), None))
    from slotdriver import plot
    monkeypatch.setattr(plot, "eye_png", lambda *_: None)
    (tmp_path / "power.md").write_text("| total | | 37.9 |\n")
    assert lane.main([]) == 0
    names = printed(capsys.readouterr().out)
    assert ran == ["compile", "lane"]
    assert len(names) == len(set(names))
    assert {"cal_cycles", "margin_ui", "model_eye_height_mv", "model_eye_width_ui", "evenodd_predicted_ps",
            "model_code", "eye_height_mv", "eye_width_ui", "evenodd_ps", "model_cpu_s", "cpu_s"} <= set(names)


def test_model_part_names_differ_from_every_transistor_name():
    assert not set(lane.model_figures(PREDICTED)) & set(TRANSISTOR)
    assert set(lane.MODEL_NAMES) <= set(PREDICTED)


def test_a_failed_search_prints_the_model_figures_and_runs_no_lane(monkeypatch, tmp_path, capsys):
    ran = []
    failed = PREDICTED | {"cal_cycles": 4097, "code": 1, "dcc_done": 0}
    fake_inputs(monkeypatch, tmp_path, failed, ran)
    assert lane.main([]) == 0
    output = capsys.readouterr()
    assert ran == []
    assert "DCC_FAIL" in output.err
    values = dict(line.split(" = ") for line in output.out.splitlines())
    assert values["cal_cycles"] == "4097" and "margin_ui" in values and "cpu_s" in values
    assert not {"bit_errors", "eye_height_mv", "energy_pj"} & set(values)


def reversed_table():
    """The typical 42 % table with its law turned round, as a DAC with its sign pair swapped gives it."""
    from slotdriver import calibrate
    rows = calibrate.load_table(ROOT / "tests" / "cases" / "dcc_table_42_typ.txt")
    return [(code, -evenodd, -vdiff) for code, evenodd, vdiff in rows]


def test_the_search_on_a_reversed_table_fails_and_the_bench_exits_0(monkeypatch, tmp_path, capsys):
    """The model part with the real search and far-end model, the slow supply and a reversed law."""
    from slotdriver import calibrate, kit, model
    sensor = calibrate.load_sensor(ROOT / "tests" / "cases" / "dcc_sensor_typ.txt")
    monkeypatch.setattr(model, "block_parameters", lambda *_, **__: ({model.LANE_DUTY: reversed_table()}, dict(sensor)))

    def pulse(header, netlist, folder):
        grid = np.arange(0.0, 3e-9, 1e-12)
        step = 0.2 * np.clip((grid - 300e-12) / 100e-12, 0, 1)
        path = Path(folder) / "pulse.txt"
        path.parent.mkdir(parents=True, exist_ok=True)
        model.write_pulse(path, grid, step - 0.2 * np.clip((grid - 700e-12) / 100e-12, 0, 1), 0.2)
        return path

    monkeypatch.setattr(model, "driver_pulse", pulse)
    monkeypatch.setattr(kit, "bench_inputs", lambda *_: ("* header\n", "* cells\n", tmp_path, 1.14))
    ran = []
    monkeypatch.setattr(rtl, "compile_tx", lambda *_: ran.append("compile"))
    monkeypatch.setattr(kit, "run", lambda *_, **__: ran.append("lane"))
    assert lane.main([]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert ran == []
    assert values["cal_cycles"] == "4097" and values["dcc_done"] == "0"
    assert float(values["margin_ui"]) <= 1


def test_long_window_keeps_the_margin_after_it():
    text = lane.DECK.read_text()
    longer = lane.lengthened(text, 256)
    margin = lane.stop_time(text) - lane.check_stop()
    assert lane.stop_time(longer) == pytest.approx(lane.check_stop(bits=256) + margin)
    assert longer.replace(f"{lane.stop_time(longer) * 1e9:g}n", "") == text.replace(f"{lane.stop_time(text) * 1e9:g}n", "")
    with pytest.raises(ValueError):
        lane.lengthened(text, prbs.PERIOD)


def test_long_window_is_for_hand_runs():
    with pytest.raises(SystemExit):
        lane.main(["--bits", "256"])

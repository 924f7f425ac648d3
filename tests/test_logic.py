"""tx_logic in Icarus: decoders, registers, reset and the duty search on the model; calibrate.py known answers."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import multivariate_normal, norm

from slotdriver import calibrate, comparator, dcc, logic, prbs, reset

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SENSOR = {"gain_mv_per_ps": 0.8, "zero_mv": -2.0, "tau1_ns": 20.0, "tau2_ns": 6.5, "offset_mv": 0.0}


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def simulate(folder, testbench, top, sources, arguments=()):
    target = folder / f"{top}.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-s", top, "-o", str(target), str(testbench)] + [str(path) for path in sources],
                   check=True, timeout=60)
    done = subprocess.run([tool("vvp"), "-n", str(target)] + list(arguments), check=True, capture_output=True,
                          text=True, timeout=60)
    assert "error" not in done.stdout.lower()
    return done.stdout.splitlines()


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tx_logic")
    return simulate(folder, CASES / "tx_logic_tb.sv", "tx_logic_tb", [ROOT / "rtl" / name for name in calibrate.RTL])


def fields(lines, key):
    return [line.split()[1:] for line in lines if line.startswith(key + " ")]


def linear_table(null, gain_ps_per_code=2.5, codes=None):
    codes = codes if codes is not None else list(range(0, 256, 16)) + [255]
    return [(code, gain_ps_per_code * (null - code), 0.8 * gain_ps_per_code * (null - code)) for code in codes]


# Decoders and registers

@pytest.mark.parametrize("code, sign, thermometer, binary", [
    (0, 0, "1111111", "1111"),
    (1, 0, "1111111", "1111"),
    (127, 0, "0000000", "0001"),
    (128, 1, "0000000", "0000"),
    (255, 1, "1111111", "1111"),
])
def test_dcc_decoder_known_codes(bench, code, sign, thermometer, binary):
    lines = {int(row[0]): row[1:] for row in fields(bench, "dcc")}
    assert lines[code] == [str(sign), thermometer, binary]


def test_dcc_decoder_every_code_matches_python(bench):
    lines = {int(row[0]): row[1:] for row in fields(bench, "dcc")}
    assert sorted(lines) == list(range(256))
    for code, (sign, thermometer, binary) in lines.items():
        expected = dcc.decode(code)
        # Printed most significant line first
        assert int(sign) == expected["sign"]
        assert [int(bit) for bit in reversed(thermometer)] == expected["thermometer"]
        assert [int(bit) for bit in reversed(binary)] == expected["binary"]
    overrides = [int(row[1], 16) for row in fields(bench, "override")]
    assert overrides == list(range(256))


# Units in the driver's segments on POSTS[0] to POSTS[3]
SEGMENT_UNITS = (1, 2, 4, 6)


def segment_sum(posts):
    """Units moved to the post pair by segment enables printed most significant first."""
    return sum(units for units, bit in zip(SEGMENT_UNITS, reversed(posts)) if bit == "1")


@pytest.mark.parametrize("post, posts", [(0, "0000"), (7, "0111"), (8, "1010"), (12, "1110"), (13, "1111"), (15, "1111")])
def test_post_decoder(bench, post, posts):
    lines = {int(row[0]): row[1] for row in fields(bench, "posts")}
    assert lines[post] == posts


def test_post_segments_sum_to_the_held_code(bench):
    written = {int(row[0]): row[1] for row in fields(bench, "posts")}
    assert sorted(written) == list(range(21)) + [255]
    for post, posts in written.items():
        assert segment_sum(posts) == min(post, 13), (post, posts)
    decoded = {int(row[0]): row[1] for row in fields(bench, "decode")}
    assert sorted(decoded) == list(range(16))
    for post, posts in decoded.items():
        assert segment_sum(posts) == min(post, 13), (post, posts)


def test_post_register_holds_large_values_at_13(bench):
    values = [int(row[1], 16) for row in fields(bench, "post")]
    assert values == list(range(14)) + [13] * 8


# Reset values of the 16 addresses: CONTROL with the driver and tracking enabled, POST 12, DCC_OVERRIDE
# 128, DCC_CODE 128, TRACK_INTERVAL 64, THRESHOLD and THRESHOLD_OVERRIDE 16; the rest read 0
RESET_VALUES = {0: 0x22, 1: 12, 2: 128, 3: 0, 4: 128, 5: 64, 6: 0, 7: 16, 8: 16}
RESET_VALUES.update({address: 0 for address in range(9, 16)})


def test_register_reset_values(bench):
    values = {int(row[0]): int(row[1], 16) for row in fields(bench, "reset")}
    assert values == RESET_VALUES
    (lines,) = fields(bench, "lines")
    # Code 128 and post code 12 (segments of 2, 4 and 6) decoded, CHOP low, driver on
    assert lines == ["1", "0000000", "0", "1110", "0", "00", "1"]
    # Threshold code 16, which adds nothing
    assert fields(bench, "trimlines") == [["1", "0000"]]


def test_reset_bench_reads_the_reset_values(tmp_path):
    text = reset.simulate(tmp_path)
    values = {int(name[5:]): int(bits, 2) for moment, name, bits in reset.LINE.findall(text)
              if moment == "running" and name.startswith("RDATA")}
    assert values == RESET_VALUES


def test_control_read_back(bench):
    values = [int(row[1], 16) for row in fields(bench, "control")]
    # Restart (bit 3) and tracking load (bit 7) read as 0
    assert values == [0x75, 0x02, 0x22]
    assert [row[0] for row in fields(bench, "drven")] == ["0", "1"]
    assert [int(row[1], 16) for row in fields(bench, "status")] == [0]
    assert [int(row[1], 16) for row in fields(bench, "code")] != [0x5A]


def test_tracking_registers(bench):
    # An interval of 0 reads back as 0; the read-only and unused addresses ignore writes
    assert [int(row[1], 16) for row in fields(bench, "interval")] == [0, 200]
    assert [int(row[1], 16) for row in fields(bench, "steps")] == [0]
    assert [int(row[1], 16) for row in fields(bench, "threshold")] == [16]
    assert [int(row[1], 16) for row in fields(bench, "threshold_override")] == [31]
    assert [(int(row[0]), int(row[1], 16)) for row in fields(bench, "unused")] == [(a, 0) for a in range(9, 16)]


@pytest.mark.parametrize("code, tsign, tmag", [(0, 0, "1111"), (1, 0, "1111"), (15, 0, "0001"), (16, 1, "0000"),
                                               (17, 1, "0001"), (31, 1, "1111")])
def test_threshold_decoder_known_codes(bench, code, tsign, tmag):
    lines = {int(row[0]): row[1:] for row in fields(bench, "trim")}
    assert lines[code] == [str(tsign), tmag]


def test_threshold_override_drives_every_code(bench):
    applied = [int(row[1], 16) for row in fields(bench, "threshold_applied")]
    assert applied == list(range(32))
    for code, (tsign, tmag) in ((int(row[0]), row[1:]) for row in fields(bench, "trim")):
        # Offset binary around 16, code 0 as code 1
        level = max(code, 1) - 16
        assert (int(tsign), int(tmag, 2)) == ((1, level) if level >= 0 else (0, -level))


def test_threshold_override_waits_for_dcc_done(bench):
    assert [int(row[1], 16) for row in fields(bench, "standby_threshold")] == [16]
    assert fields(bench, "standby_trim") == [["1", "0000"]]


def test_tracking_load_sets_done_and_takes_the_override(bench):
    status, code, control = (int(row[1], 16) for row in fields(bench, "loaded"))
    # READY and DCC_DONE, with TRACKING after the threshold search; DCC_FAIL and the time-out cleared;
    # the load bit reads 0
    assert (status, code, control) == (0x03, 77, 0x22)


def test_tracking_load_with_no_trim_runs_the_threshold_search_at_the_loaded_code(bench):
    # CMP held low fails that search: READY and DCC_FAIL, the code parked at the loaded one
    status, code = (int(row[1], 16) for row in fields(bench, "trimfail"))
    assert (status, code) == (0x05, 77)


def test_words_on_ser(bench):
    rows = fields(bench, "ser")
    for mode, expected in ((0, ["a5", "c3"]), (1, ["5a", "3c"])):
        values = [value for which, value, _ in rows if int(which) == mode]
        levels = [level for which, _, level in rows if int(which) == mode]
        start = levels.index("0")
        assert values[start:start + 4] == expected * 2
    # PRBS7 in place of DATA: every bit follows b[n] = b[n-6] ^ b[n-7]
    bits = np.array([(int(value, 16) >> index) & 1 for which, value, _ in rows if int(which) == 2 for index in range(8)])
    assert len(bits) == 128
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])
    assert bits.any() and not bits.all()
    reference = prbs.prbs7(prbs.PERIOD * 2)
    assert any(np.array_equal(bits[:prbs.PERIOD], reference[shift:shift + prbs.PERIOD]) for shift in range(prbs.PERIOD))


def test_time_out_parks_and_restart_clears(bench):
    (first, second) = fields(bench, "timeout")
    # READY, DCC_FAIL and time-out set, DCC_DONE clear
    assert first[1] == second[1] == "0d"
    # The restart counts its 4096 word clocks afresh (two of them pass before the count starts)
    assert 4090 <= int(second[2]) <= 4096
    assert [int(row[1], 16) for row in fields(bench, "restarted")] == [0]
    # Searches on the two rails, 0 and 255, give a mean of 128
    assert [int(row[1], 16) for row in fields(bench, "parked")] == [128, 128]


def test_synthesis_of_tx_logic_has_no_latch_and_resets_every_flop(tmp_path):
    sources = " ".join(str(ROOT / "rtl" / name) for name in calibrate.RTL)
    script = f"read_slang -D SYNTHESIS {sources} --top tx_logic; synth -top tx_logic; stat"
    done = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    cells = dict((name, int(count)) for count, name in re.findall(r"^\s+(\d+)\s+(\$\S+)", done.stdout, re.M))
    flops = {name: count for name, count in cells.items() if "DFF" in name}
    assert not [name for name in cells if "LATCH" in name.upper()]
    assert flops and all(re.match(r"\$_DFFE?_PP[01]", name) for name in flops), flops


# Reset bench

def test_reset_leaves_no_unknown_output(tmp_path):
    count, names = reset.unknown_outputs(reset.simulate(tmp_path))
    assert (count, names) == (0, [])


def test_reset_counts_a_flop_left_unreset(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    source = copy / "registers.sv"
    text = source.read_text()
    assert text.count("            POST <= 4'd12;\n") == 1
    source.write_text(text.replace("            POST <= 4'd12;\n", ""))
    count, names = reset.unknown_outputs(reset.simulate(tmp_path / "run", copy))
    assert count >= 1
    assert "POSTS[0]" in names and "RDATA1[0]" in names


def test_reset_rejects_missing_lines():
    with pytest.raises(reset.ResetError):
        reset.unknown_outputs("released SER 00000000\nend\n")


# Tables, nulls and the search on the model

def test_load_table_and_sensor_known_answers(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("# generated by hand\n0 100.5 80.0\n16 60.0 48.0  # a note\n\n255 -500 -400\n")
    assert calibrate.load_table(path) == [(0, 100.5, 80.0), (16, 60.0, 48.0), (255, -500.0, -400.0)]
    sensor = tmp_path / "sensor.txt"
    calibrate.write_sensor(sensor, SENSOR, "hand")
    assert calibrate.load_sensor(sensor) == SENSOR


@pytest.mark.parametrize("text", [
    "0 1 2\n16 3 4\n",                                 # no generator line
    "# generated by hand\n0 1 2\n16 3\n",              # missing column
    "# generated by hand\n0 1 2\n16 x 4\n",            # not a number
    "# generated by hand\n16 1 2\n0 3 4\n",            # descending
    "# generated by hand\n0 1 2\n256 3 4\n",           # code out of range
    "# generated by hand\n0 1 2\n",                    # one code only
    "# generated by hand\n0 1 2\n16 nan 4\n",          # not finite
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(calibrate.CalibrationError):
        calibrate.load_table(path)


@pytest.mark.parametrize("text", [
    "gain_mv_per_ps = 0.8\nzero_mv = 0\ntau1_ns = 20\ntau2_ns = 6.5\n",                    # offset missing
    "gain_mv_per_ps = 0.8\nzero_mv = 0\ntau1_ns = 20\ntau2_ns = 6.5\noffset_mv = 1 mV\n",  # unit in the value
    "gain_mv_per_ps = 0.8\nzero_mv = 0\ntau1_ns = 20\ntau2_ns = -6.5\noffset_mv = 0\n",   # negative pole
    "gain = 0.8\nzero_mv = 0\ntau1_ns = 20\ntau2_ns = 6.5\noffset_mv = 0\n",              # unknown name
])
def test_garbled_sensor_fails(tmp_path, text):
    path = tmp_path / "sensor.txt"
    path.write_text(text)
    with pytest.raises(calibrate.CalibrationError):
        calibrate.load_sensor(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(calibrate.CalibrationError):
        calibrate.load_table(tmp_path / "none.txt")
    with pytest.raises(calibrate.CalibrationError):
        calibrate.load_sensor(tmp_path / "none.txt")


def test_null_code_known_answers():
    # Even/odd 2.5 ps a code falling through zero at 70.4; the sensor zero of -2 mV moves the null to 69.4
    table = linear_table(70.4)
    assert calibrate.null_code(table, dict(SENSOR, zero_mv=0.0)) == pytest.approx(70.4)
    assert calibrate.null_code(table, SENSOR) == pytest.approx(69.4)
    # Beyond either rail the end codes are extrapolated
    assert calibrate.null_code(linear_table(-30.0), dict(SENSOR, zero_mv=0.0)) == pytest.approx(-30.0)
    assert calibrate.null_code(linear_table(290.0), dict(SENSOR, zero_mv=0.0)) == pytest.approx(290.0)


def test_table_for_duty_interpolates_and_shifts():
    low = linear_table(70.0)
    high = [(code, evenodd + 300.0, vdiff + 240.0) for code, evenodd, vdiff in low]
    assert np.allclose(calibrate.table_for_duty(low, high, 0.42), low)
    assert np.allclose(calibrate.table_for_duty(low, high, 0.58), high)
    middle = calibrate.table_for_duty(low, high, 0.50)
    assert [row[1] - base[1] for row, base in zip(middle, low)] == pytest.approx([150.0] * len(low))
    # 256 ps of input even/odd between the tables gives 300 ps, so a 25 % clock (-272 ps from 42 %) moves 318.75 ps
    quarter = calibrate.table_for_duty(low, high, 0.25)
    assert [row[1] - base[1] for row, base in zip(quarter, low)] == pytest.approx([-318.75] * len(low))
    assert [row[1] - base[1] for row, base in zip(calibrate.table_for_duty(low, high, 0.70), high)] == \
        pytest.approx([0.12 * 1600 * 300 / 256] * len(low))
    with pytest.raises(calibrate.CalibrationError):
        calibrate.table_for_duty(low, high, 1.2)


def test_sensor_model_takes_the_exact_two_pole_step(tmp_path):
    lines = simulate(tmp_path, CASES / "dcc_sensor_tb.sv", "dcc_sensor_tb", [ROOT / "model" / "dcc_sensor.sv"],
                     ["+gain=0.8", "+zero=0", "+tau1=20", "+tau2=6.5", "+offset=3"])
    rows = [(int(cycle), float(when), float(value), int(decision)) for cycle, when, value, decision in fields(lines, "sensor")]
    assert len(rows) == 60
    # Step of 8 mV from the strobe of cycle 19: 8 (1 - (tau1 e^-t/tau1 - tau2 e^-t/tau2) / (tau1 - tau2))
    for cycle, _, value, _ in rows:
        step = max(cycle - 19, 0) * 6.4
        expected = 8.0 * (1 - (20 * math.exp(-step / 20) - 6.5 * math.exp(-step / 6.5)) / 13.5)
        assert value == pytest.approx(expected, abs=1e-6)
    # 3 mV of offset decides alone before the step, and loses to the 8 mV step once CHOP swaps the inputs
    decisions = {cycle: decision for cycle, _, _, decision in rows}
    assert decisions[15] == 1 and decisions[39] == 1
    assert decisions[59] == 0


@pytest.fixture(scope="module")
def model_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


@pytest.mark.parametrize("offset", [0.0, 10.0, -10.0])
def test_search_on_model_reaches_the_null(model_folder, offset):
    table = linear_table(70.4)
    result = calibrate.run(model_folder, table, SENSOR, offset)
    null = calibrate.null_code(table, SENSOR)
    assert result.done and not result.fail
    assert abs(result.code - null) <= 1
    assert result.evenodd_ps == pytest.approx(calibrate.evenodd_at(table, result.code))
    # 256 settle, two searches of 8 steps and two confirmations, each a 64-cycle wait and 5 votes
    assert result.cycles == pytest.approx(256 + 20 * 69, abs=8)
    assert (result.attempts, result.rejected) == (1, 0)


def test_search_on_model_settle_count(model_folder):
    table = linear_table(70.4)
    assert calibrate.run(model_folder, table, SENSOR, 0.0, settle=64).cycles == \
        calibrate.run(model_folder, table, SENSOR, 0.0).cycles - 192


def test_search_on_model_with_shift_finds_the_shifted_null(model_folder):
    table = linear_table(70.4)
    result = calibrate.run(model_folder, table, SENSOR, 0.0, shift_ps=50.0)
    assert result.done
    assert abs(result.code - (69.4 + 20.0)) <= 1


def test_search_past_a_rail_times_out_and_parks(model_folder):
    result = calibrate.run(model_folder, linear_table(-40.0), SENSOR, 0.0)
    assert (result.done, result.fail, result.cycles, result.code) == (False, True, 4097, 1)
    result = calibrate.run(model_folder, linear_table(300.0), SENSOR, 0.0)
    assert (result.done, result.fail, result.cycles, result.code) == (False, True, 4097, 255)


def test_large_offset_times_out_and_parks_near_the_null(model_folder):
    # 2 mV a code, so 40 mV puts the two searches 40 codes apart
    table = linear_table(120.3)
    result = calibrate.run(model_folder, table, SENSOR, 40.0)
    assert result.fail and not result.done and result.cycles == 4097
    assert abs(result.code - calibrate.null_code(table, SENSOR)) <= 1


def test_run_reports_a_broken_model(tmp_path):
    broken = tmp_path / "model"
    shutil.copytree(ROOT / "model", broken)
    (broken / "dcc_sensor.sv").write_text("module dcc_sensor(input logic WCLK; endmodule\n")
    with pytest.raises(calibrate.CalibrationError):
        calibrate.run(tmp_path / "run", linear_table(70.4), SENSOR, 0.0, model_folder=broken)


# Bench verdicts

def test_judge_verdicts():
    good = logic.Case("good", 0.42, 5.0, True)
    bad = logic.Case("bad", 0.25, 0.0, False, True)
    done = calibrate.Result(code=70, cycles=1462, done=True, fail=False, evenodd_ps=0.0)
    assert logic.judge(good, done, 69.4) == []
    assert logic.judge(good, done, 68.9) != []
    assert logic.judge(good, calibrate.Result(70, 4097, False, True, 0.0), 69.4) != []
    assert logic.judge(bad, calibrate.Result(1, 4097, False, True, 0.0), -35.0) == []
    assert logic.judge(bad, calibrate.Result(5, 4097, False, True, 0.0), -35.0) != []
    assert logic.judge(bad, calibrate.Result(255, 4097, False, True, 0.0), 280.0) == []
    assert logic.judge(bad, done, -35.0) != []
    assert logic.rail_distance(-35.0) == -35.0 and logic.rail_distance(250.0) == 5.0

    # A must-fail offset inside the range parks at the mean of its last two codes, each near its own null
    large = logic.Case("large", 0.42, 30.0, False)
    parked = calibrate.Result(code=70, cycles=4097, done=False, fail=True, evenodd_ps=0.0, low=50, high=89)
    assert logic.judge(large, parked, 69.4, (50.3, 89.8)) == []
    assert logic.judge(large, parked, 71.0, (50.3, 89.8)) == []
    assert logic.judge(large, calibrate.Result(69, 4097, False, True, 0.0, low=50, high=89), 69.4, (50.3, 89.8)) != []
    assert logic.judge(large, parked, 69.4, (52.1, 89.8)) != []
    assert logic.judge(large, parked, 69.4, (50.3, 87.9)) != []
    stuck = logic.Case("stuck", 0.42, 0.0, False, stuck=0)
    assert logic.judge(stuck, calibrate.Result(128, 4097, False, True, 0.0, low=0, high=255), 69.4) == []
    assert logic.judge(stuck, calibrate.Result(127, 4097, False, True, 0.0, low=0, high=255), 69.4) != []


def test_parked_mean_rounds_halves_down_and_never_gives_0():
    assert logic.parked_mean(calibrate.Result(0, 4097, False, True, 0.0, low=50, high=89)) == 70
    assert logic.parked_mean(calibrate.Result(0, 4097, False, True, 0.0, low=50, high=88)) == 69
    assert logic.parked_mean(calibrate.Result(0, 4097, False, True, 0.0, low=88, high=50)) == 69
    assert logic.parked_mean(calibrate.Result(0, 4097, False, True, 0.0, low=0, high=0)) == 1
    assert logic.parked_mean(calibrate.Result(0, 4097, False, True, 0.0, low=255, high=255)) == 255


def test_past_rail_duty_puts_the_null_20_codes_past_the_rail():
    # 2.5 ps a code, 300 ps between the 42 and 58 % tables: each 1 % below 42 % moves the null 7.5 codes down
    sensor = dict(SENSOR, zero_mv=0.0)
    assert logic.past_rail_duty(linear_table(100.0), linear_table(220.0), sensor) == 0.25
    # From 180 the null reaches -20 at 15.3 %
    assert logic.past_rail_duty(linear_table(180.0), linear_table(300.0), sensor) == 0.15
    # Out of reach down to 10 %: 25 % is kept, and the bench's margin check fails the case
    assert logic.past_rail_duty(linear_table(255.0), linear_table(375.0), sensor) == 0.25


ALL_CASES = logic.cases()


def write_linear_cases(folder):
    # 2.5 ps a code and 0.5 mV/ps, so 1.25 mV a code, near the fast tables' 1.25 on which the spread
    # limit is sized; the ramp's slow and cold ends put the 42 % null four codes apart
    folder.mkdir(parents=True, exist_ok=True)
    for corner, gain, null in (("typ", 0.5, 70.3), ("fast", 0.5, 70.3), ("slow", 0.5, 74.3), ("cold", 0.5, 70.3)):
        names = calibrate.case_files(corner)
        calibrate.write_table(folder / names["table42"], linear_table(null), "hand")
        calibrate.write_table(folder / names["table58"], linear_table(190.6), "hand")
        calibrate.write_sensor(folder / names["sensor"], dict(SENSOR, gain_mv_per_ps=gain, zero_mv=0.3), "hand")
        calibrate.write_threshold(folder / names["threshold"], ideal_rows(1.25 if corner == "typ" else 1.0), "hand")


def few_runs(monkeypatch):
    # Five runs with no false DCC_FAIL bound the rate at 52 % only
    monkeypatch.setattr(logic, "RUNS", 3)
    monkeypatch.setattr(logic, "WORST_RUNS", 5)
    monkeypatch.setattr(logic, "BOUND", 0.6)
    monkeypatch.setattr(logic, "TRACK_CYCLES", 3000)
    monkeypatch.setattr(logic, "RAMP_CYCLES", 1500)


def test_logic_bench_passes_a_linear_law(tmp_path, capsys, monkeypatch):
    write_linear_cases(tmp_path / "cases")
    few_runs(monkeypatch)
    assert logic.main(["--cases", str(tmp_path / "cases"), "--out", str(tmp_path / "run")]) == 0
    printed = capsys.readouterr()
    # 30 noiseless cases and 28 noisy conditions a corner
    assert "failures = 0" in printed.out and "cases = 116" in printed.out
    assert re.search(r"^cpu_s = [\d.]+$", printed.out, re.M)
    # 1.25 mV a code at typical: the limit of 19 and 4 codes more need 14.4 mV, so 14.5 on the grid
    assert re.search(r"^must_fail_offset_mv = 14.5$", printed.out, re.M)
    # Tracking cases are listed, and a missed one goes to stderr without failing the bench
    assert re.search(r"^tracking_cases = 21$", printed.out, re.M)
    misses = int(re.search(r"^tracking_misses = (\d+)$", printed.out, re.M).group(1))
    assert len(printed.err.splitlines()) == misses
    assert all("tracking case" in line and "missed" in line for line in printed.err.splitlines())


def test_logic_bench_lists_a_case_whose_run_failed(tmp_path, capsys, monkeypatch):
    write_linear_cases(tmp_path / "cases")
    few_runs(monkeypatch)
    real = calibrate.run

    def broken(folder, table, sensor, offset_mv, **options):
        if offset_mv == 5.0:
            raise calibrate.CalibrationError("model crashed")
        return real(folder, table, sensor, offset_mv, **options)

    monkeypatch.setattr(calibrate, "run", broken)
    original = logic.cases
    monkeypatch.setattr(logic, "cases", lambda past_rail, fail_offset, corner:
                        [case for case in original(past_rail, fail_offset, corner) if case.duty == 0.42][:5])
    monkeypatch.setattr(logic, "conditions", lambda noiseless: [])
    monkeypatch.setattr(logic, "track_cases", lambda: [])
    assert logic.main(["--cases", str(tmp_path / "cases"), "--out", str(tmp_path / "run")]) == 1
    printed = capsys.readouterr()
    assert "failures = 2" in printed.out and "cases = 10" in printed.out
    assert "typ-duty42-offset+5 failed: model crashed" in printed.err
    assert "fast-duty42-offset+5 failed: model crashed" in printed.err


def test_logic_bench_fails_without_the_fast_tables(tmp_path, capsys):
    write_linear_cases(tmp_path / "cases")
    (tmp_path / "cases" / calibrate.case_files("typ")["threshold"]).unlink()
    assert logic.main(["--cases", str(tmp_path / "cases"), "--out", str(tmp_path / "run")]) == 1
    assert "no such threshold table" in capsys.readouterr().err
    write_linear_cases(tmp_path / "cases")
    (tmp_path / "cases" / calibrate.case_files("fast")["sensor"]).unlink()
    assert logic.main(["--cases", str(tmp_path / "cases"), "--out", str(tmp_path / "run")]) == 1
    assert "no such sensor file" in capsys.readouterr().err


# Noise, votes and the bench's statistics

def test_upper_bound_known_answers():
    # Two-sided 95 % Clopper-Pearson: 3 of 1000 stays under 1 %, 4 of 1000 does not
    assert logic.upper_bound(3, 1000) == pytest.approx(0.008742, abs=2e-5)
    assert logic.upper_bound(4, 1000) == pytest.approx(0.010209, abs=2e-5)
    assert logic.upper_bound(0, 1000) == pytest.approx(1 - 0.025 ** (1 / 1000), rel=1e-6)
    assert logic.upper_bound(0, 40) == pytest.approx(1 - 0.025 ** (1 / 40), rel=1e-6)
    assert logic.upper_bound(40, 40) == 1.0
    with pytest.raises(ValueError):
        logic.upper_bound(5, 4)
    with pytest.raises(ValueError):
        logic.upper_bound(0, 0)


def test_chopped_spread_and_must_fail_offset_known_answers():
    # 2.5 ps a code at 0.5 mV/ps is 1.25 mV a code: 10 mV puts the two searches 16 codes apart
    sensor = dict(SENSOR, gain_mv_per_ps=0.5, zero_mv=0.0)
    table = linear_table(120.0)
    assert logic.chopped_spread(table, sensor, 10.0) == pytest.approx(16.0)
    assert logic.chopped_spread(table, sensor, -10.0) == pytest.approx(16.0)
    # 36 codes need 22.5 mV; a 2 mV own offset takes 2 mV more for the negative sign
    assert logic.must_fail_offset([(table, sensor)], 32) == pytest.approx(22.5)
    assert logic.must_fail_offset([(table, dict(sensor, offset_mv=2.0))], 32) == pytest.approx(24.5)
    # The table with the most mV a code sets it, whichever order the tables come in
    steep = dict(sensor, gain_mv_per_ps=0.8)
    assert logic.must_fail_offset([(table, sensor), (table, steep)], 32) == pytest.approx(36.0)
    assert logic.must_fail_offset([(table, steep), (table, sensor)], 32) == pytest.approx(36.0)


def test_spread_limit_read_from_the_rtl(tmp_path):
    assert logic.spread_limit() == int(re.search(r"LARGEST_SPREAD\s*=\s*(\d+)",
                                                 (ROOT / "rtl" / "dccsearch.sv").read_text()).group(1))
    source = tmp_path / "dccsearch.sv"
    source.write_text("module dccsearch; endmodule\n")
    with pytest.raises(calibrate.CalibrationError):
        logic.spread_limit(source)


def test_spread_limit_holds_the_model_offsets_at_fast_with_3_codes_to_spare():
    # The model bench's offsets, the larger of 10 mV and 4 sigma, on the committed fast tables
    table42, table58, sensor = logic.load_corner(CASES, "fast")
    reach = comparator.offset_reach_mv()
    widest = max(logic.chopped_spread(calibrate.table_for_duty(table42, table58, duty), sensor,
                                      sensor["offset_mv"] + sign * reach)
                 for duty in logic.DUTIES for sign in (1, -1))
    assert math.ceil(widest) + 3 == logic.spread_limit()


def test_bench_noise_is_twice_the_estimate_and_at_least_1_mv():
    assert comparator.bench_noise_mv({"typ": 0.2, "slow": 0.3}) == 1.0
    assert comparator.bench_noise_mv({"typ": 0.9, "slow": 0.7}) == pytest.approx(1.8)
    assert comparator.bench_noise_mv({"typ": 0.7, "slow": 0.9}) == pytest.approx(1.8)


def result(code=70, cycles=1640, done=True, rejected=0):
    return calibrate.Result(code=code, cycles=cycles, done=done, fail=not done, evenodd_ps=0.0, rejected=rejected)


def test_tally_of_noisy_runs():
    good = logic.Condition(logic.Case("good", 0.42, 0.0, True), runs=1000, seed=1)
    runs = [result()] * 994 + [result(code=72)] * 2 + [result(code=1, cycles=4097, done=False, rejected=2)] * 4
    counts = logic.tally(good, runs, 70.3)
    assert (counts.runs, counts.false_fails, counts.rejected, counts.far, counts.most_cycles) == (1000, 4, 8, 2, 4097)
    assert counts.problems and "bound 1.02 %" in counts.problems[0]
    assert not logic.tally(good, runs[:997] + [result()] * 3, 70.3).problems

    few = logic.Condition(logic.Case("few", 0.42, 5.0, True), runs=40, seed=1)
    assert not logic.tally(few, [result()] * 39 + [result(done=False, cycles=4097)], 70.3).problems
    assert logic.tally(few, [result()] * 38 + [result(done=False, cycles=4097)] * 2, 70.3).problems
    assert logic.tally(few, [result()] * 39, 70.3).problems

    bad = logic.Condition(logic.Case("bad", 0.42, 30.0, False), runs=3, seed=1)
    failed = calibrate.Result(code=70, cycles=4097, done=False, fail=True, evenodd_ps=0.0, low=50, high=90, rejected=2)
    assert not logic.tally(bad, [failed] * 3, 70.3).problems
    assert logic.tally(bad, [failed, failed, result()], 70.3).problems
    elsewhere = calibrate.Result(code=71, cycles=4097, done=False, fail=True, evenodd_ps=0.0, low=50, high=90)
    assert logic.tally(bad, [failed, failed, elsewhere], 70.3).problems
    rail = logic.Condition(logic.Case("rail", 0.25, 0.0, False, True), runs=2, seed=1)
    assert not logic.tally(rail, [result(code=1, cycles=4097, done=False)] * 2, -35.0).problems
    assert logic.tally(rail, [result(code=1, cycles=4097, done=False), result(code=2, cycles=4097, done=False)],
                       -35.0).problems


def test_conditions_give_every_run_its_own_seed():
    noiseless = logic.cases(0.2, 30.0, "typ") + logic.cases(0.2, 30.0, "fast")
    noisy = logic.conditions(noiseless)
    assert not [condition for condition in noisy if condition.case.stuck is not None]
    worst = sorted((c.case.corner, c.case.duty) for c in noisy if c.runs == logic.WORST_RUNS)
    assert worst == [("fast", 0.42), ("fast", 0.58), ("typ", 0.5)]
    seeds = [seed for c in noisy for seed in range(c.seed, c.seed + c.runs)]
    assert len(seeds) == len(set(seeds))


def noise_run(folder, *arguments):
    lines = simulate(folder, CASES / "dcc_sensor_noise_tb.sv", "dcc_sensor_noise_tb", [ROOT / "model" / "dcc_sensor.sv"],
                     ["+gain=1", "+zero=1", "+tau2=0.5", "+offset=0", *arguments])
    return {label: tuple(int(value) for value in fields(lines, label)[0]) for label in ("ones", "reseeded", "repeated")}


def agreeing(rho, threshold):
    """Chance that two unit Gaussians of correlation rho fall on the same side of -threshold."""
    both = multivariate_normal([0, 0], [[1, rho], [rho, 1]])
    below = both.cdf([-threshold, -threshold])
    return 1 - 2 * (norm.cdf(-threshold) - below)


def test_sensor_noise_matches_a_gaussian(tmp_path):
    # 1 mV of input against 2 mV rms: the comparator decides 1 on Phi(0.5) = 69.1 % of strobes, and two
    # strobes in a row agree on 57.3 %, as independent draws
    counts = noise_run(tmp_path, "+tau1=1", "+noise=2")
    ones, strobes, agree = counts["ones"]
    assert strobes == 4000
    assert ones / strobes == pytest.approx(norm.cdf(0.5), abs=0.025)
    assert agree / (strobes - 1) == pytest.approx(agreeing(0.0, 0.5), abs=0.025)
    # Another seed draws other noise, the same seed after a restart the same
    assert counts["reseeded"] != counts["ones"]
    assert counts["repeated"] == counts["ones"]
    # Without noise the decision is the sign of the input alone
    assert noise_run(tmp_path, "+tau1=1")["ones"] == (4000, 4000, 3999)


def test_filter_noise_is_held_by_the_slow_pole(tmp_path):
    # With tau1 = 6.4 ns a strobe keeps exp(-1) of the last strobe's drift: the same 69.1 % of ones, but
    # 67.0 % of neighbours agree instead of 57.3 %
    ones, strobes, agree = noise_run(tmp_path, "+tau1=6.4", "+slow_noise=2")["ones"]
    assert ones / strobes == pytest.approx(norm.cdf(0.5), abs=0.04)
    assert agree / (strobes - 1) == pytest.approx(agreeing(math.exp(-1), 0.5), abs=0.025)
    assert agree / (strobes - 1) > agreeing(0.0, 0.5) + 0.04


def test_noise_off_by_default_and_seeds_change_runs(model_folder):
    table = linear_table(70.4)
    quiet = calibrate.run_many(model_folder, table, SENSOR, 0.0, 3, seed=7)
    assert len({(r.code, r.cycles) for r in quiet}) == 1
    assert [r.seed for r in quiet] == [7, 8, 9]
    noisy = calibrate.run_many(model_folder, table, SENSOR, 0.0, 6, seed=7, noise_mv=3.0)
    assert len({r.cycles for r in noisy}) > 1
    assert all(r.done and abs(r.code - 69.4) <= 2 for r in noisy)
    assert [(r.code, r.cycles) for r in calibrate.run_many(model_folder, table, SENSOR, 0.0, 6, seed=7, noise_mv=3.0)] \
        == [(r.code, r.cycles) for r in noisy]


@pytest.mark.parametrize("level", [0, 1])
def test_stuck_comparator_fails_and_parks_at_the_middle(model_folder, level):
    result = calibrate.run(model_folder, linear_table(70.4), SENSOR, 0.0, stuck=level)
    assert (result.done, result.fail, result.cycles, result.code) == (False, True, 4097, 128)
    assert (result.low, result.high) == ((0, 255) if level == 0 else (255, 0))
    assert result.rejected == result.attempts >= 2


def test_verilator_and_icarus_agree_without_noise(tmp_path):
    table = linear_table(70.4)
    for offset in (0.0, 7.0, -40.0):
        icarus = calibrate.run(tmp_path / "icarus", table, SENSOR, offset)
        verilator = calibrate.run(tmp_path / "verilator", table, SENSOR, offset, simulator="verilator")
        assert (icarus.code, icarus.cycles, icarus.low, icarus.high) == \
            (verilator.code, verilator.cycles, verilator.low, verilator.high)


def test_search_confirms_one_code_outside_its_bracket(tmp_path):
    # Trace of a noiseless search: the last two trial codes of each search lie one code below and two
    # above its final code; the CHOP-high search is followed by the mean
    folder = tmp_path / "trace"
    table = linear_table(70.4)
    target = calibrate.compile_model(folder)
    arguments = calibrate.model_arguments(folder, table, SENSOR, 0.0, 0.0)
    done = subprocess.run(calibrate._launch(target) + arguments + ["+trace"], cwd=folder, capture_output=True,
                          text=True, timeout=60, check=True)
    rows = [(int(cycle), int(code), int(chop)) for cycle, code, chop in
            re.findall(r"^trace (\d+) code (\d+) evenodd \S+ chop ([01])", done.stdout, re.M)]
    (line,) = calibrate.LINE.findall(done.stdout)
    low, high = int(line[7]), int(line[8])
    for chop, final, tail in ((0, low, 0), (1, high, 1)):
        trials = [code for _, code, state in rows if state == chop]
        steps = [code for index, code in enumerate(trials) if index == 0 or code != trials[index - 1]]
        assert steps[len(steps) - 2 - tail:len(steps) - tail] == [final - 1, final + 2]
    assert steps[-1] == (low + high + 1) // 2


# Threshold trim, tracking and the model's second table

def ideal_rows(step=1.0):
    """A threshold trim of exactly step mV a code from code 16."""
    return [(code, (code - 16) * step) for code in range(32)]


def test_threshold_table_round_trip_and_garbles(tmp_path):
    path = tmp_path / "threshold.txt"
    calibrate.write_threshold(path, ideal_rows(1.3), "hand")
    rows = calibrate.load_threshold(path)
    assert rows[16] == (16, 0.0) and rows[0] == (0, pytest.approx(-20.8)) and rows[31] == (31, pytest.approx(19.5))
    text = path.read_text()
    for broken in (text.replace("\n5 ", "\n6 "), text.replace("31 19.50000\n", ""), text.replace("7 -11.70000", "7 x"),
                   text + "32 1.0\n", text.replace("8 -10.40000", "8 -10.4 2")):
        path.write_text(broken)
        with pytest.raises(calibrate.CalibrationError):
            calibrate.load_threshold(path)
    with pytest.raises(calibrate.CalibrationError):
        calibrate.load_threshold(tmp_path / "none.txt")


def test_committed_threshold_tables_are_the_threshold_bench():
    for corner in ("typ", "fast", "slow", "cold"):
        path = CASES / calibrate.case_files(corner)["threshold"]
        assert path.read_text().startswith(f"# generated by python3 -m slotdriver.threshold --corner {corner} ")
        rows = calibrate.load_threshold(path)
        steps = [high - low for (_, low), (_, high) in zip(rows[1:], rows[2:])]
        assert min(steps) > 0.9 and max(steps) < 2.0


def test_cancelling_threshold():
    rows = ideal_rows(1.3)
    assert calibrate.cancelling_threshold(rows, 0.0) == 16
    # -10.4 mV at code 8 comes nearest to cancelling +10 mV, +10.4 at 24 cancels -10 mV
    assert calibrate.cancelling_threshold(rows, 10.0) == 8
    assert calibrate.cancelling_threshold(rows, -10.0) == 24
    # Beyond the trim's reach the end code, never code 0
    assert calibrate.cancelling_threshold(rows, 40.0) == 1


def test_tracking_arguments(tmp_path):
    tracking = calibrate.Tracking(ideal_rows(), cold_table=linear_table(60.0), cold_sensor=SENSOR, ramp=500,
                                  stuck_after=1, restart_after=20, threshold_override=9, load=40, interval=2, off=True)
    arguments = tracking.arguments(tmp_path)
    assert "+threshold=dcc_threshold.txt" in arguments and "+ramp_cycles=500" in arguments
    assert not [argument for argument in arguments if argument.startswith("+track_cycles")]
    assert tracking.length() == 1000
    for expected in ("+table_cold=dcc_table_cold.txt", "+gain_cold=0.8", "+zero_cold=-2", "+stuck_after=1",
                     "+restart_after=20", "+threshold_override=9", "+track_load=40", "+track_interval=2", "+track_off"):
        assert expected in arguments
    assert calibrate.load_threshold(tmp_path / "dcc_threshold.txt") == ideal_rows()
    for broken in (dict(), dict(cycles=10, ramp=5), dict(cycles=10, stuck_after=2), dict(cycles=10, threshold_override=32),
                   dict(cycles=10, load=256), dict(cycles=10, interval=-1)):
        with pytest.raises(calibrate.CalibrationError):
            calibrate.Tracking(ideal_rows(), **broken).arguments(tmp_path)


def test_parse_tracks():
    line = ("track run=0 seed=3 steps=4 code=38 accepted=37 lowest=36 highest=39 excursion=2 threshold=15 "
            "worst_evenodd=3.310 null_distance=0.555 null=37.445 done=1 fail=0 tracking=1 interval=64 recalibration=-1 "
            "least_gap=283 judged_held=0 least_settle=64 unparked=0 dones=2 first_done=1638 first_fail=-1\n")
    (track,) = calibrate.parse_tracks(line).values()
    assert (track.steps, track.code, track.accepted, track.excursion, track.threshold) == (4, 38, 37, 2, 15)
    assert (track.worst_evenodd_ps, track.null_distance, track.null) == (3.31, 0.555, 37.445)
    assert (track.done, track.fail, track.tracking, track.recalibration) == (True, False, True, -1)
    assert (track.least_gap, track.judged_held, track.least_settle, track.unparked) == (283, 0, 64, 0)
    assert (track.dones, track.first_done, track.first_fail) == (2, 1638, -1)
    with pytest.raises(calibrate.CalibrationError):
        calibrate.parse_tracks(line + line)


def test_sensor_threshold_trim_adds_to_the_comparator(tmp_path):
    # Code 20 from strobe 49 on, 2 mV a step, is +8 mV: it outvotes the 8 mV step that CHOP swapped
    path = tmp_path / "threshold.txt"
    calibrate.write_threshold(path, ideal_rows(2.0), "hand")
    arguments = ["+gain=0.8", "+zero=0", "+tau1=20", "+tau2=6.5", "+offset=3"]
    lines = simulate(tmp_path, CASES / "dcc_sensor_tb.sv", "dcc_sensor_tb", [ROOT / "model" / "dcc_sensor.sv"],
                     arguments + [f"+threshold={path}"])
    decisions = {int(row[0]): int(row[3]) for row in fields(lines, "sensor")}
    assert decisions[45] == 0 and decisions[59] == 1
    path.write_text("# generated by hand\n0 1.0\n")
    done = subprocess.run([tool("vvp"), "-n", str(tmp_path / "dcc_sensor_tb.vvp")] + arguments + [f"+threshold={path}"],
                          capture_output=True, text=True, timeout=60)
    assert "holds 1 codes" in done.stdout + done.stderr


def test_tracking_holds_a_code_moved_off_its_null(model_folder):
    # Loaded 3 codes above the null with no offset, tracking steps down to within a code of it
    table = linear_table(70.4)
    tracking = calibrate.Tracking(ideal_rows(2.0), cycles=3000, load=72, threshold_override=16)
    result = calibrate.run(model_folder, table, SENSOR, 0.0, tracking=tracking)
    track = result.track
    assert result.done and track.done and track.tracking and not track.fail
    assert track.null == pytest.approx(69.4, abs=0.01)
    assert track.code == 70 and track.steps == 2 and track.excursion == 2 and (track.lowest, track.highest) == (70, 72)


def test_tracking_follows_a_ramp_between_two_tables(model_folder):
    # The cold table puts the null 10 codes lower; calibration there, then the ramp there and back
    tracking = calibrate.Tracking(ideal_rows(2.0), cold_table=linear_table(60.4), cold_sensor=SENSOR, ramp=4000)
    result = calibrate.run(model_folder, linear_table(70.4), SENSOR, 0.0, tracking=tracking)
    track = result.track
    assert abs(result.code - 59.4) <= 1
    assert track.highest - track.lowest >= 9 and track.null == pytest.approx(59.4, abs=0.01)
    assert track.null_distance < 2.0 and track.tracking and not track.fail


@pytest.mark.parametrize("level", [0, 1])
def test_stuck_comparator_after_done_cannot_walk_the_code_away(model_folder, level):
    reach = logic.track_reach()
    # A step an interval (256 word clocks) and its two questions
    tracking = calibrate.Tracking(ideal_rows(2.0), cycles=(reach + 4) * 320, stuck_after=level, threshold_override=16)
    track = calibrate.run(model_folder, linear_table(120.4), SENSOR, 0.0, tracking=tracking).track
    assert track.fail and not track.done and not track.tracking
    assert track.code == track.accepted and track.excursion == reach and track.steps == reach
    # With the threshold search, it fails at once
    tracking = calibrate.Tracking(ideal_rows(2.0), cycles=1000, stuck_after=level)
    track = calibrate.run(model_folder, linear_table(120.4), SENSOR, 0.0, tracking=tracking).track
    assert track.fail and track.excursion == 0 and track.threshold == 16


def test_restart_is_a_full_search(model_folder):
    tracking = calibrate.Tracking(ideal_rows(2.0), cycles=500, restart_after=300)
    result = calibrate.run(model_folder, linear_table(70.4), SENSOR, 5.0, tracking=tracking)
    # The settle count and both searches again
    assert result.track.recalibration == pytest.approx(result.cycles, abs=4)
    assert result.track.accepted == result.code and result.track.done


def test_track_reach_read_from_the_rtl(tmp_path):
    assert logic.track_reach() == 27
    source = tmp_path / "dcctrack.sv"
    source.write_text("module dcctrack; endmodule\n")
    with pytest.raises(calibrate.CalibrationError):
        logic.track_reach(source)


def test_track_cases_and_their_verdicts():
    found = logic.track_cases(10.0)
    kinds = [case.kind for case in found]
    assert kinds.count("hold") == 6 and kinds.count("ramp") == 3 and kinds.count("stuck") == 4
    assert kinds.count("restart") == 2 and kinds.count("load") == 6
    assert all(case.name.startswith("ramp-slow-cold-") for case in found if case.kind == "ramp")
    assert len({case.seed for case in found}) == len(found)
    hold = next(case for case in found if case.kind == "hold")
    track = calibrate.Track(3, 38, 37, 36, 38, 1, 16, 2.0, 0.9, 37.4, True, False, True, 64)
    good = calibrate.Result(37, 1638, True, False, 0.0, track=track)
    assert logic.judge_track(hold, good, 37.4, 33) == []
    far = calibrate.Result(37, 1638, True, False, 0.0, track=calibrate.Track(3, 38, 37, 36, 39, 2, 16, 2.0, 1.6, 37.4,
                                                                             True, False, True, 64))
    assert logic.judge_track(hold, far, 37.4, 33) != []
    stuck = next(case for case in found if case.kind == "stuck")
    walked = calibrate.Track(33, 37, 37, 4, 37, 33, 16, 60.0, 33.4, 37.4, False, True, False, 64)
    assert logic.judge_track(stuck, calibrate.Result(37, 1638, True, False, 0.0, track=walked), 37.4, 33) == []
    away = calibrate.Track(33, 4, 37, 4, 37, 33, 16, 60.0, 33.4, 37.4, False, True, False, 64)
    assert logic.judge_track(stuck, calibrate.Result(37, 1638, True, False, 0.0, track=away), 37.4, 33) != []
    assert logic.judge_track(hold, calibrate.Result(1, 4097, False, True, 0.0), 37.4, 33) != []


@pytest.mark.parametrize("load, level, stop", [(3, 0, 1), (252, 1, 254)])
def test_tracking_stops_at_codes_1_and_254(tmp_path, load, level, stop):
    # A stuck comparator walks a loaded code to the end of the range, where it stays without DCC_FAIL
    tracking = calibrate.Tracking(ideal_rows(2.0), cycles=2000, load=load, stuck_after=level, threshold_override=16,
                                  interval=8)
    track = calibrate.run(tmp_path, linear_table(128.4), SENSOR, 0.0, tracking=tracking).track
    assert track.code == stop and track.steps == 2 and track.done and not track.fail and track.tracking
    assert track.interval == 8


# Mode changes: scheduled writes and duty steps, the model's monitors and the cases

def test_event_lines_and_refusals(tmp_path):
    assert calibrate.write("done", 5, calibrate.OVERRIDE, 77).line() == "done 5 write 2 77"
    assert calibrate.duty_step("reset", 100, -3.5).line() == "reset 100 shift -3.5"
    for broken in (calibrate.write("start", 5, 0, 1), calibrate.write("done", 0, 0, 1), calibrate.write("done", 5, 16, 1),
                   calibrate.write("done", 5, 0, 256), calibrate.duty_step("done", 5, math.nan),
                   calibrate.Event("done", 5)):
        with pytest.raises(calibrate.CalibrationError):
            broken.line()
    tracking = calibrate.Tracking(ideal_rows(), cycles=10, schedule=(calibrate.write("reset", 30, 5, 9),))
    assert "+schedule=dcc_schedule.txt" in tracking.arguments(tmp_path)
    assert (tmp_path / "dcc_schedule.txt").read_text().splitlines()[1:] == ["reset 30 write 5 9"]


def test_scheduled_restart_lands_on_its_word_clock(model_folder):
    # Taken on edge 300, the restart starts the settle count again on edge 301
    running = calibrate.CONTROL_RUNNING
    plain = calibrate.run(model_folder, linear_table(70.4), SENSOR, 0.0,
                          tracking=calibrate.Tracking(ideal_rows(2.0), cycles=100))
    restarted = calibrate.run(model_folder, linear_table(70.4), SENSOR, 0.0, tracking=calibrate.Tracking(
        ideal_rows(2.0), cycles=100, schedule=(calibrate.write("reset", 300, calibrate.CONTROL,
                                                               running | calibrate.RESTART_BIT),)))
    assert restarted.track.first_done == plain.track.first_done + 301


def test_duty_step_moves_the_null_and_tracking_follows(model_folder):
    table = linear_table(70.4)
    step = calibrate.duty_step("done", 100, -2.5 * 4)
    track = calibrate.run(model_folder, table, SENSOR, 0.0,
                          tracking=calibrate.Tracking(ideal_rows(2.0), cycles=3000, schedule=(step,))).track
    assert track.null == pytest.approx(calibrate.null_code(calibrate.shifted(table, -10.0), SENSOR), abs=0.01)
    assert abs(track.code - track.null) <= 1 and track.steps >= 3 and track.least_gap >= 256


def test_monitor_counts_votes_under_the_override(model_folder, tmp_path):
    # A DCC override through the power-up search, released at word clock 1200
    running = calibrate.CONTROL_RUNNING
    schedule = (calibrate.write("reset", 500, calibrate.CONTROL, running | calibrate.OVERRIDE_BIT),
                calibrate.write("reset", 1200, calibrate.CONTROL, running))
    tracking = calibrate.Tracking(ideal_rows(2.0), cycles=600, schedule=schedule)
    track = calibrate.run(model_folder, linear_table(70.4), SENSOR, 0.0, tracking=tracking).track
    assert track.judged_held == 0 and track.least_settle >= 64 and track.done
    assert track.first_done == 1200 + 1 + 1638
    # Deliberate test bug on a copy of the RTL: the sequencer never sees the override
    broken = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", broken)
    top = broken / "tx_logic.sv"
    top.write_text(top.read_text().replace(".HOLD      (override_enable),", ".HOLD      (1'b0),"))
    track = calibrate.run(tmp_path / "model", linear_table(70.4), SENSOR, 0.0, rtl_folder=broken, tracking=tracking).track
    assert track.judged_held > 0 and track.least_settle < 64


def test_walk_points_from_a_trace():
    rows = [(1, 0, 0, 0, 0), (2, 0, 1, 1, 0), (3, 0, 1, 2, 0), (4, 1, 1, 1, 0), (5, 1, 1, 3, 0), (6, 1, 2, 0, 1),
            (7, 0, 2, 0, 2), (8, 0, 2, 0, 3), (9, 0, 2, 0, 4), (10, 0, 2, 0, 5)]
    text = "\n".join(f"trace {cycle} code 128 evenodd 1.00 chop {chop} cmp 0 sequencer {sequencer} search {search} "
                     f"tracker {tracker}" for cycle, chop, sequencer, search, tracker in rows) + "\n"
    points = logic.walk_points(text)
    assert points == {name: cycle + logic.WALK_INTO for name, cycle in (
        ("settle", 1), ("search-low", 2), ("confirm-low", 3), ("search-high", 4), ("confirm-high", 5),
        ("threshold-settle", 6), ("threshold-search", 7), ("waiting", 8), ("asking-up", 9), ("asking-down", 10))}
    with pytest.raises(logic.WalkMiss, match="asking-down"):
        logic.walk_points(text.replace("tracker 5", "tracker 3"))
    with pytest.raises(calibrate.CalibrationError):
        logic.walk_points("nothing\n")


def test_mode_cases_cover_the_findings():
    found = logic.mode_cases()
    assert {case.finding for case in found} == {"DR34", "DR35", "DR36", "DR38", "DR40"}
    # Each sequence also at the bench's noise, with a seed of its own
    quiet = [case for case in found if not case.noisy]
    noisy = [case for case in found if case.noisy]
    assert [case.name + "-noisy" for case in quiet] == [case.name for case in noisy]
    assert len({case.seed for case in noisy}) == len(noisy)
    assert all(sum(case.finding == finding and case.corner == corner for case in found) >= 1
               for finding in ("DR34", "DR35", "DR36", "DR38", "DR40") for corner in logic.CORNERS)
    walk = logic.walk_cases({"settle": 3, "waiting": 1900})
    assert len(walk) == 2 * len(logic.WALK_WRITES)
    assert {case.expect for case in walk if case.recipe == "load-off"} == {"either", "track"}
    last = logic.walk_cases({"settle": 3}, first_done=1638)[-1]
    assert (last.recipe, last.at) == ("restart", 1638 - logic.RESTART_LEAD)


def test_reach_on_disable_turns_tracking_off_on_the_edge_before_the_fail():
    case = next(case for case in logic.mode_cases() if case.recipe == "reach-on-disable")
    table, rows = linear_table(70.4), ideal_rows(1.3)
    first = logic.mode_schedule(case, table, SENSOR, rows, 0.0)
    second = logic.mode_schedule(case, table, SENSOR, rows, 0.0, first_fail=8000)
    extra = second[len(first):]
    assert [(event.anchor, event.cycle, event.address) for event in extra] == [
        ("reset", 7999, calibrate.CONTROL), ("reset", 8999, calibrate.CONTROL)]
    assert not extra[0].value & calibrate.TRACK_BIT and extra[1].value & calibrate.TRACK_BIT
    assert all(event.value & calibrate.THRESHOLD_OVERRIDE_BIT for event in extra)


def test_judge_mode_verdicts():
    case = logic.ModeCase("x", "DR35", "typ", 0.0, "override-window", "track")
    rows = ideal_rows(1.3)

    def result(**changes):
        fields = dict(steps=1, code=50, accepted=50, lowest=49, highest=50, excursion=1, threshold=16,
                      worst_evenodd_ps=2.0, null_distance=0.4, null=49.9, done=True, fail=False, tracking=True,
                      interval=64, least_gap=300, judged_held=0, least_settle=64, unparked=0, dones=1)
        fields.update(changes)
        return calibrate.Result(50, 1638, True, False, 0.0, track=calibrate.Track(**fields))

    assert logic.judge_mode(case, result(), rows, 0.0, 64) == []
    for changes in (dict(judged_held=3), dict(least_settle=9), dict(unparked=2), dict(least_gap=200),
                    dict(code=52), dict(fail=True, done=False), dict(tracking=False)):
        assert logic.judge_mode(case, result(**changes), rows, 0.0, 64) != [], changes
    failing = logic.ModeCase("y", "DR40", "typ", 0.0, "load-none-off", "fail")
    assert logic.judge_mode(failing, result(done=False, fail=True, tracking=False, code=53, accepted=53), rows, 0.0,
                            64) == []
    assert logic.judge_mode(failing, result(done=False, fail=True, code=52, accepted=53), rows, 0.0, 64) != []
    assert logic.judge_mode(case, calibrate.Result(50, 4097, False, True, 0.0), rows, 0.0, 64) != []
    # A walk case also holds the accepted code within a code of the null, but for a load 3 codes off
    walked = logic.ModeCase("z", "walk", "typ", 0.0, "threshold-override", "track")
    assert logic.judge_mode(walked, result(accepted=53), rows, 0.0, 64) != []
    loaded = logic.ModeCase("z", "walk", "typ", 0.0, "load-off", "track")
    assert logic.judge_mode(loaded, result(accepted=53), rows, 0.0, 64) == []

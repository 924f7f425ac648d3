"""tx_logic in Icarus: decoders, registers, reset and the duty search on the model; calibrate.py known answers."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from slotdriver import calibrate, dcc, logic, prbs, reset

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


@pytest.mark.parametrize("post, lines_high", [(0, 0), (12, 12), (13, 13), (15, 13)])
def test_post_decoder(bench, post, lines_high):
    lines = {int(row[0]): row[1] for row in fields(bench, "postt")}
    assert lines[post] == "0" * (13 - lines_high) + "1" * lines_high


def test_post_register_holds_large_values_at_13(bench):
    values = [int(row[1], 16) for row in fields(bench, "post")]
    assert values == list(range(14)) + [13] * 8


def test_register_reset_values(bench):
    values = {int(row[0]): int(row[1], 16) for row in fields(bench, "reset")}
    assert values == {0: 0x02, 1: 12, 2: 128, 3: 0, 4: 128, 5: 0, 6: 0, 7: 0}
    (lines,) = fields(bench, "lines")
    # Code 128 and post code 12 decoded, CHOP low, driver on
    assert lines == ["1", "0000000", "0", "0fff", "0", "00", "1"]


def test_control_read_back(bench):
    values = [int(row[1], 16) for row in fields(bench, "control")]
    # Restart (bit 3) and bits 5 to 7 read as 0
    assert values == [0x15, 0x02]
    assert [row[0] for row in fields(bench, "drven")] == ["0", "1"]
    assert [int(row[1], 16) for row in fields(bench, "status")] == [0]
    assert [int(row[1], 16) for row in fields(bench, "code")] != [0x5A]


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
    assert "POSTT[0]" in names and "RDATA1[0]" in names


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
    # 256 settle, two searches of 8 steps and a check step, 67 cycles each
    assert result.cycles == pytest.approx(256 + 18 * 67, abs=8)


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
    # 2.5 ps a code and 0.5 mV/ps, so 25 mV of offset is 20 codes a side
    folder.mkdir(parents=True, exist_ok=True)
    calibrate.write_table(folder / "dcc_table_42.txt", linear_table(70.3), "hand")
    calibrate.write_table(folder / "dcc_table_58.txt", linear_table(190.6), "hand")
    calibrate.write_sensor(folder / "dcc_sensor_typ.txt", dict(SENSOR, gain_mv_per_ps=0.5, zero_mv=0.3), "hand")


def test_logic_bench_passes_a_linear_law(tmp_path, capsys):
    write_linear_cases(tmp_path / "cases")
    assert logic.main(["--cases", str(tmp_path / "cases"), "--out", str(tmp_path / "run")]) == 0
    printed = capsys.readouterr()
    assert "failures = 0" in printed.out and "cases = 28" in printed.out
    assert re.search(r"^cpu_s = [\d.]+$", printed.out, re.M)
    assert printed.err == ""


def test_logic_bench_lists_a_case_whose_run_failed(tmp_path, capsys, monkeypatch):
    write_linear_cases(tmp_path / "cases")
    real = calibrate.run

    def broken(folder, table, sensor, offset_mv, **options):
        if offset_mv == 5.0:
            raise calibrate.CalibrationError("model crashed")
        return real(folder, table, sensor, offset_mv, **options)

    monkeypatch.setattr(calibrate, "run", broken)
    monkeypatch.setattr(logic, "cases", lambda past_rail: [case for case in ALL_CASES if case.duty == 0.42][:5])
    assert logic.main(["--cases", str(tmp_path / "cases"), "--out", str(tmp_path / "run")]) == 1
    printed = capsys.readouterr()
    assert "failures = 1" in printed.out and "cases = 5" in printed.out
    assert "duty42-offset+5 failed: model crashed" in printed.err

"""Closed duty loop: the plain deck, the wrapper's ports and writes, the trace and the judgement."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from slotdriver import closedloop

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DECK = (ROOT / closedloop.DECK).read_text()
VDD = 1.2


def kit_instances(text):
    """Names of the top-level subcircuit calls, in deck order."""
    names = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif not inside and words[0][0] in "xX":
            names.append(words[0].upper())
    return names


def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# Deck

def test_trim_bench_instances_come_first_in_its_order():
    trim = [name for name in kit_instances((ROOT / "benches" / "clkmux_trim.spice").read_text())
            if name not in ("XDRV", "XPADP", "XPADN")]
    loop = kit_instances(DECK)
    assert loop[:len(trim)] == trim
    assert loop[len(trim):len(trim) + 8] == ["XC2C", "XDVC", "XM84A", "XM84B", "XM84C", "XM84D", "XM42E", "XM42O"]
    assert "XDRV" not in loop


def test_sensor_takes_the_threshold_lines_from_the_logic():
    (sense,) = [line for line in joined(DECK) if line.startswith("XSENSE ")]
    assert sense.split()[1:11] == ["CK", "CKB", "CHOP", "WCLK", "TSIGN", "TMAG0", "TMAG1", "TMAG2", "TMAG3", "CMP"]
    assert "TRIMZERO" not in DECK


def test_no_ideal_source_drives_a_block_input():
    sources = [line.split() for line in joined(DECK) if line and line[0] in "VvIi"]
    driven = {words[1] for words in sources} | {words[2] for words in sources}
    assert driven <= {"0", "VDDBIAS", "VDDCLK", "VDDMUX", "VDDDIV", "VDDLAT", "VDDPRE", "VDDC2C", "VDDDVC",
                      "VDDTREE", "VDDLOG", "IREFS", "CKPS", "CKNS", "RSTS"}


def test_deck_runs_its_word_clocks():
    text = closedloop.deck_text(100, DECK)
    (tran,) = re.findall(r"^tran (\S+) (\S+) 0 (\S+)$", text, re.MULTILINE)
    assert float(tran[1].rstrip("n")) * 1e-9 == pytest.approx(closedloop.RESET + 100 * closedloop.WORD_CLOCK)
    assert tran[2] == "10p"
    default = re.findall(r"^tran \S+ (\S+)n ", DECK, re.MULTILINE)
    assert float(default[0]) * 1e-9 == pytest.approx(closedloop.stop_time(closedloop.CYCLES), abs=1e-9)
    assert "stop when v(fail) > 0.5" in text and "v(done)" not in re.findall(r"^stop .*$", text, re.MULTILINE)[0]


def test_deck_without_a_tran_line_is_refused():
    with pytest.raises(closedloop.LoopError, match="no 'tran"):
        closedloop.deck_text(100, "title\n.control\nrun\n.endc\n")


def test_bridge_lists_match_the_wrapper_ports():
    wrapper = (ROOT / closedloop.WRAPPER).read_text()
    widths = {name: int(high) + 1 for high, name in re.findall(r"output\s+logic\s+\[(\d+):0\]\s+(\w+)", wrapper)}
    assert widths == {"LINES": 22, "TRIM": 5, "RESULT": 10}
    assert all(width <= 32 for width in widths.values())

    text = " ".join(joined(DECK))
    logic = re.search(r"ALOGIC \[.*?\] \[(.*?)\] LOGIC_SIM", text).group(1).split()
    analog = re.search(r"ALOGIC_OUT \[.*?\] \[(.*?)\] LOGIC_DAC", text).group(1).split()
    assert len(logic) == sum(widths.values())
    assert [f"D{name}" for name in analog] == logic
    assert logic[:9] == [f"DSER{bit}" for bit in range(8)] + ["DWCLK"]
    assert logic[22:27] == ["DTSIGN", "DTMAG0", "DTMAG1", "DTMAG2", "DTMAG3"]
    assert logic[-10:] == ["DDONE", "DFAIL"] + [f"DCODE{bit}" for bit in range(7, -1, -1)]


def test_compile_refuses_codes_out_of_range(tmp_path):
    with pytest.raises(ValueError, match="start code"):
        closedloop.compile_logic(tmp_path, 255, 16)
    with pytest.raises(ValueError, match="threshold code"):
        closedloop.compile_logic(tmp_path, 47, 32)


# Trace

TRACE = (CASES / "closedloop_trace.txt").read_text()


def test_trace_and_its_trajectory():
    trace = closedloop.read_trace(TRACE)
    assert (trace["start_code"], trace["threshold"], trace["word"], trace["interval"]) == (47, 14, 0x5555, 1)
    assert trace["rows"][0]["cmp"] is None and trace["rows"][0]["code"] == 128
    state = closedloop.progress(trace)
    assert state["path"] == [(8, 47), (99, 46), (190, 45), (282, 44)]
    assert (state["code"], state["steps"], state["cycles"]) == (44, 3, 448)
    assert state["time_ns"] == pytest.approx(2888.0)


def test_trace_cut_off_by_a_stopped_run():
    trace = closedloop.read_trace(TRACE + "time_ps=2893")
    assert trace["rows"][-1]["cycles"] == 448
    with pytest.raises(closedloop.LoopError, match="unparsed"):
        closedloop.read_trace(TRACE + "time_ps=2893\n")
    with pytest.raises(closedloop.LoopError, match="start line"):
        closedloop.read_trace("time_ps=1 cycles=0\n")
    with pytest.raises(closedloop.LoopError, match="empty"):
        closedloop.read_trace("")
    with pytest.raises(closedloop.LoopError, match="no word clock"):
        closedloop.progress(closedloop.read_trace(TRACE.splitlines()[0] + "\n"))


# Judgement

@pytest.mark.parametrize("short, expected", [(44, True), (43, True), (45, True), (42, False), (46, False)])
def test_judged_within_one_code(short, expected):
    passed, misses = closedloop.judge(closedloop.read_trace(TRACE), short, 450)
    assert passed is expected
    assert bool(misses) is not expected


def test_judged_short_run_and_fail():
    trace = closedloop.read_trace(TRACE)
    passed, misses = closedloop.judge(trace, 44, 1000)
    assert not passed and "stops at word clock 448 of 1000" in misses[0]

    last = TRACE.splitlines()[-1]
    failed = closedloop.read_trace(TRACE.replace(last, last.replace("done=1 fail=0", "done=0 fail=1")))
    assert closedloop.progress(failed)["fail"]
    passed, misses = closedloop.judge(failed, 44, 450)
    assert not passed and any("DCC_FAIL" in miss for miss in misses)


def test_judged_without_the_load():
    lines = TRACE.splitlines()
    trace = closedloop.read_trace("\n".join(lines[:2]) + "\n")
    passed, misses = closedloop.judge(trace, 128, 1)
    assert not passed and "never shows" in misses[0]


def test_report():
    short = closedloop.short_figures((CASES / "closedloop_short_figures.txt").read_text())
    text, passed = closedloop.report("typ", 18, "clkmux extracted", short, 47, 14, closedloop.read_trace(TRACE),
                                     450, 5400.0)
    assert not passed
    assert "code_short = 47" in text and "code_closed = 44" in text and "difference = -3" in text
    assert "trajectory = 47@8 46@99 45@190 44@282" in text and "cpu_s = 5400.0" in text
    assert "time_reached_us = 2.8880" in text and "misses: the code ends at 44" in text


# Output lines at the end of the run

def vectors(done, fail, code, level=VDD):
    values = {"done": done, "fail": fail} | {f"code{bit}": (code >> bit) & 1 for bit in range(8)}
    return {f"v({name})": np.array([level / 2, value * level]) for name, value in values.items()}


def test_result_lines():
    assert closedloop.result_lines(vectors(1, 0, 47), VDD) == {"done": True, "fail": False, "code": 47}
    lines = vectors(1, 0, 47)
    lines["v(code3)"][-1] = 0.55
    with pytest.raises(closedloop.LoopError, match="CODE3 ends at 0.550 V"):
        closedloop.result_lines(lines, VDD)
    del lines["v(fail)"]
    with pytest.raises(closedloop.LoopError, match="no fail"):
        closedloop.result_lines(lines, VDD)


# Short method

def test_short_figures_of_a_dccmc_run():
    values = closedloop.short_figures((CASES / "closedloop_short_figures.txt").read_text())
    assert values["code"] == 47 and values["seed"] == 18 and values["offset_mv"] == 2.373


def test_short_figures_without_code_offset_or_unparsed():
    with pytest.raises(closedloop.LoopError, match="no code"):
        closedloop.short_figures("seed = 18\nlow = 49\noffset_mv = 1\n")
    with pytest.raises(closedloop.LoopError, match="no offset_mv"):
        closedloop.short_figures("seed = 18\ncode = 47\n")
    with pytest.raises(closedloop.LoopError, match="unparsed"):
        closedloop.short_figures("seed = 18\ncode = many\noffset_mv = 1\n")


def test_short_method_reuses_figures_of_its_own_seed(tmp_path):
    (tmp_path / "figures.txt").write_text((CASES / "closedloop_short_figures.txt").read_text())
    assert closedloop.short_method("typ", 18, None, tmp_path)["code"] == 47
    with pytest.raises(closedloop.LoopError, match="of seed 18, not 5"):
        closedloop.short_method("typ", 5, None, tmp_path)


@pytest.mark.parametrize("closed, short, expected", [(47, 47, True), (48, 47, True), (46, 47, True),
                                                     (49, 47, False), (45, 47, False)])
def test_agreement_within_one_code(closed, short, expected):
    assert closedloop.agrees(closed, short) is expected


# Wrapper in Icarus alone

def test_wrapper_writes_its_registers_and_tracks(tmp_path):
    for name in ("iverilog", "vvp"):
        assert shutil.which(name), f"{name} is not on PATH"
    target = tmp_path / "closedloop_cosim_tb.vvp"
    sources = [CASES / "closedloop_cosim_tb.sv", ROOT / closedloop.WRAPPER, *sorted((ROOT / "rtl").glob("*.sv"))]
    subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, sources)], check=True, capture_output=True,
                   timeout=60)
    done = subprocess.run(["vvp", "-n", str(target)], cwd=tmp_path, check=True, capture_output=True, text=True,
                          timeout=120)

    assert "closedloop load cycles=7 code=42 threshold=20" in done.stdout
    assert "result done=1 fail=0 code=40 steps=2" in done.stdout
    state = closedloop.progress(closedloop.read_trace((tmp_path / closedloop.TRACE).read_text()))
    assert [code for _, code in state["path"]] == [42, 41, 40]
    assert state["steps"] == 2 and abs(state["threshold"] - 20) <= 1


def test_hand_run_compiles_the_loop_logic_with_its_codes(tmp_path, monkeypatch):
    from slotdriver import kit, run
    seen = {}
    monkeypatch.setattr(kit, "header", lambda corner, seed=None: f"* corner {corner} seed {seed}\n")
    monkeypatch.setattr(kit, "circuits", lambda extracted=None: f"* cells {extracted}\n")
    monkeypatch.setattr(kit, "run",
                        lambda text, folder, name, minutes: seen.update(text=text, minutes=minutes) or "log\n")
    arguments = [str(ROOT / closedloop.DECK), "--corner", "typ", "--seed", "5", "--code", "47", "--threshold", "15",
                 "--extracted", "clkmux_folded.spice", "--out", str(tmp_path)]
    assert run.main(arguments) == 0
    assert (tmp_path / closedloop.VVP_NAME).is_file()
    assert seen["text"].splitlines()[1:4] == ["* corner typ seed 5", "", "* cells clkmux_folded.spice"]
    assert seen["minutes"] > 24 * 60
    assert run.main(arguments[:7] + ["--threshold", "32", "--out", str(tmp_path / "bad")]) == 1


@pytest.mark.parametrize("deck", ["sensor_offset.spice", "threshold_sweep.spice"])
def test_comparator_decks_in_the_loops_order(deck):
    text = closedloop.loop_ordered((ROOT / "benches" / deck).read_text())
    assert kit_instances(text)[:3] == ["XBIAS", "XCLKMUX", "XDUT"]
    assert kit_instances(DECK)[:3] == ["XBIAS", "XCLKMUX", "XSENSE"]
    (clkmux,) = [line for line in joined(text) if line.startswith("XCLKMUX ")]
    assert clkmux.split()[-6:] == ["nbias", "lineg", "VDDCLKORDER", "VDDCLKORDER", "0", "clkmux"]
    with pytest.raises(closedloop.LoopError, match="0 XBIAS lines"):
        closedloop.loop_ordered("title\nXdut a b dutysense\n")


def test_threshold_tables_relative_to_code_16(tmp_path):
    from slotdriver import threshold
    rows = [(code, 0.5 + 1.3 * (code - 16)) for code in range(32)]
    threshold.write_table(tmp_path / threshold.TABLE, rows, "hand-made case")
    relative = closedloop.threshold_table("typ", 5, tmp_path)
    assert relative[16] == (16, 0.0) and relative[14][1] == pytest.approx(-2.6)
    (tmp_path / "offset.txt").write_text("offset_mv = 2.49\n")
    offset, rows = closedloop.comparator("typ", 5, None, tmp_path)
    assert offset == 2.49 and rows == relative

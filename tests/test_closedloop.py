"""Closed duty loop: deck, wrapper ports, the logic's report, the output lines and the agreement rule."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from slotdriver import closedloop

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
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


# Deck

def test_trim_bench_instances_come_first_in_its_order():
    trim = kit_instances((ROOT / "benches" / "clkmux_trim.spice").read_text())
    loop = kit_instances(closedloop.deck("* header", "* cells", VDD, driver=True))
    assert loop[:len(trim)] == trim
    assert {"XC2C", "XDVC", "XM84A", "XM42E", "XM42O"} <= set(loop[len(trim):])


def test_without_driver_the_blocks_before_it_keep_their_order():
    trim = [name for name in kit_instances((ROOT / "benches" / "clkmux_trim.spice").read_text())
            if name not in ("XDRV", "XPADP", "XPADN")]
    text = closedloop.deck("* header", "* cells", VDD)
    assert kit_instances(text)[:len(trim)] == trim
    assert "driver" not in re.findall(r"^X\S+ .* (\w+)$", text, re.MULTILINE)


def test_deck_stops_on_either_flag_and_runs_its_word_clocks():
    text = closedloop.deck("* header", "* cells", VDD, cycles=100)
    assert "stop when v(done) > 0.6" in text
    assert "stop when v(fail) > 0.6" in text
    (tran,) = re.findall(r"^tran (\S+) (\S+) 0 (\S+)$", text, re.MULTILINE)
    assert float(tran[1]) == pytest.approx(closedloop.RESET + 100 * closedloop.WORD_CLOCK)
    assert float(tran[2]) == closedloop.MAX_STEP


def test_bridge_lists_match_the_wrapper_ports():
    wrapper = (ROOT / closedloop.WRAPPER).read_text()
    widths = {name: int(high) + 1 for high, name in re.findall(r"output\s+logic\s+\[(\d+):0\]\s+(\w+)", wrapper)}
    assert widths == {"LINES": 22, "DRIVER": 5, "RESULT": 10}
    assert all(width <= 32 for width in widths.values())

    text = closedloop.deck("* header", "* cells", VDD, driver=True)
    logic = re.search(r"^ALOGIC \[.*?\] \[(.*?)\] LOGIC_SIM", text, re.MULTILINE).group(1).split()
    assert len(logic) == sum(widths.values())
    assert logic[:9] == [f"DSER{bit}" for bit in range(8)] + ["DWCLK"]
    assert logic[-10:] == ["DDONE", "DFAIL"] + [f"DCODE{bit}" for bit in range(7, -1, -1)]


# The logic's report

REPORT = "closedloop cycles=1638 code=47 done=1 fail=0 low=49 high=44 time_ps=10496400\n"


def test_logic_line():
    found = closedloop.logic_line("ngspice chatter\n" + REPORT + "more\n")
    assert found == {"cycles": 1638, "code": 47, "done": True, "fail": False, "low": 49, "high": 44,
                     "time_ns": 10496.4}


def test_logic_line_absent_or_twice():
    assert closedloop.logic_line("no result here\n") is None
    with pytest.raises(closedloop.LoopError, match="2 results"):
        closedloop.logic_line(REPORT + REPORT)


def test_logic_line_without_search_codes():
    found = closedloop.logic_line("closedloop cycles=4096 code=30 done=0 fail=1 low=-1 high=-1 time_ps=26227100\n")
    assert found["fail"] and found["low"] is None and found["high"] is None


# Output lines at the end of the run

def vectors(done, fail, code, level=VDD):
    values = {"done": done, "fail": fail} | {f"code{bit}": (code >> bit) & 1 for bit in range(8)}
    return {f"v({name})": np.array([level / 2, value * level]) for name, value in values.items()}


def test_result_lines():
    assert closedloop.result_lines(vectors(1, 0, 47), VDD) == {"done": True, "fail": False, "code": 47}
    assert closedloop.result_lines(vectors(0, 1, 200), VDD)["code"] == 200


def test_result_lines_in_between_or_missing():
    lines = vectors(1, 0, 47)
    lines["v(code3)"][-1] = 0.55
    with pytest.raises(closedloop.LoopError, match="CODE3 ends at 0.550 V"):
        closedloop.result_lines(lines, VDD)
    del lines["v(fail)"]
    with pytest.raises(closedloop.LoopError, match="no fail"):
        closedloop.result_lines(lines, VDD)


def test_outcome_needs_lines_and_report_to_agree():
    logic = closedloop.logic_line(REPORT)
    assert closedloop.outcome({"done": True, "fail": False, "code": 47}, logic, 2000) is logic
    with pytest.raises(closedloop.LoopError, match="disagree"):
        closedloop.outcome({"done": True, "fail": False, "code": 46}, logic, 2000)


def test_outcome_without_a_flag_is_a_failure():
    with pytest.raises(closedloop.LoopError, match="within 2000 word clocks"):
        closedloop.outcome({"done": False, "fail": False, "code": 128}, None, 2000)
    with pytest.raises(closedloop.LoopError, match="printed no result"):
        closedloop.outcome({"done": True, "fail": False, "code": 47}, None, 2000)


# Short method and agreement

def test_short_figures_of_a_dccmc_run():
    values = closedloop.short_figures((CASES / "closedloop_short_figures.txt").read_text())
    assert values["code"] == 47 and values["seed"] == 18 and values["low"] == 49


def test_short_figures_without_code_or_unparsed():
    with pytest.raises(closedloop.LoopError, match="no code"):
        closedloop.short_figures("seed = 18\nlow = 49\n")
    with pytest.raises(closedloop.LoopError, match="unparsed"):
        closedloop.short_figures("seed = 18\ncode = many\n")


def test_short_method_reuses_figures_of_its_own_seed(tmp_path):
    (tmp_path / "figures.txt").write_text((CASES / "closedloop_short_figures.txt").read_text())
    assert closedloop.short_method("typ", 18, None, tmp_path)["code"] == 47
    with pytest.raises(closedloop.LoopError, match="of seed 18, not 5"):
        closedloop.short_method("typ", 5, None, tmp_path)


@pytest.mark.parametrize("closed, short, expected", [(47, 47, True), (48, 47, True), (46, 47, True),
                                                     (49, 47, False), (45, 47, False)])
def test_agreement_within_one_code(closed, short, expected):
    assert closedloop.agrees(closed, short) is expected


def test_report_passes_within_a_code():
    logic = closedloop.logic_line(REPORT.replace("code=47", "code=48"))
    text, passed = closedloop.report("typ", 18, "clkmux extracted", logic, {"code": 47.0, "low": 49.0}, 5400.0)
    assert passed
    assert "code_closed = 48" in text and "code_short = 47" in text and "difference = 1" in text
    assert "low_closed = 49" in text and "low_short = 49" in text and "cycles = 1638" in text


def test_report_fails_a_miss_and_a_dcc_fail():
    logic = closedloop.logic_line(REPORT)
    text, passed = closedloop.report("typ", 18, "clkmux extracted", logic, {"code": 45.0}, 1.0)
    assert not passed and "misses" in text and "difference = 2" in text

    failed = closedloop.logic_line("closedloop cycles=4096 code=47 done=0 fail=1 low=49 high=44 time_ps=1\n")
    text, passed = closedloop.report("typ", 18, "clkmux extracted", failed, {"code": 47.0}, 1.0)
    assert not passed and "DCC_FAIL" in text


# Wrapper in Icarus alone

def test_wrapper_reports_the_search_and_drives_its_result_lines(tmp_path):
    for name in ("iverilog", "vvp"):
        assert shutil.which(name), f"{name} is not on PATH"
    target = tmp_path / "closedloop_cosim_tb.vvp"
    sources = [CASES / "closedloop_cosim_tb.sv", ROOT / closedloop.WRAPPER, *sorted((ROOT / "rtl").glob("*.sv"))]
    subprocess.run(["iverilog", "-g2012", "-o", str(target), *map(str, sources)], check=True, capture_output=True,
                   timeout=60)
    done = subprocess.run(["vvp", "-n", str(target)], cwd=tmp_path, check=True, capture_output=True, text=True,
                          timeout=120)

    logic = closedloop.logic_line(done.stdout)
    assert logic == {"cycles": 1638, "code": 39, "done": True, "fail": False, "low": 37, "high": 41,
                     "time_ns": logic["time_ns"]}
    assert "result done=1 fail=0 code=39 drven=1" in done.stdout
    trace = (tmp_path / "closedloop_trace.txt").read_text().splitlines()
    assert sum("decided=1" in line for line in trace) == 2 * 10

"""Lane logic: Icarus run of the rtl, yosys synthesis and the d_cosim smoke deck in ngspice."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from slotdriver import flow, measure, prbs, rtl

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "cases" / "lane_logic_tb.sv"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def run_testbench(folder, seed):
    target = folder / "lane_logic_tb.vvp"
    sources = [str(TESTBENCH)] + [str(ROOT / "rtl" / name) for name in rtl.RTL]
    subprocess.run([tool("iverilog"), "-g2012", f"-Plane_logic_tb.SEED={seed}", "-o", str(target)] + sources,
                   check=True, timeout=60)
    done = subprocess.run([tool("vvp"), "-n", str(target)], check=True, capture_output=True, text=True,
                          timeout=60)
    return done.stdout.splitlines()


def fields(lines, key):
    return [line.split()[1:] for line in lines if line.startswith(key + " ")]


@pytest.mark.parametrize("seed", [0x7F, 0x01, 0x5A])
def test_prbs7_words(tmp_path, seed):
    lines = run_testbench(tmp_path, seed)
    found = [int(value, 16) for _, value in fields(lines, "word")]
    assert len(found) == 24
    assert found == prbs.words(24, seed)


def test_lane_logic_sends_prbs_from_first_edge(tmp_path):
    lines = run_testbench(tmp_path, 0x7F)

    # Held in reset with CK312 stopped
    (reset,) = fields(lines, "reset")
    assert reset[:2] == ["00", "1"]

    # SER[0] first, bits 0..7 while WCLK is low
    cycles = fields(lines, "ser")
    assert len(cycles) == 48
    bits = np.array([(int(value, 16) >> index) & 1 for _, value, _ in cycles for index in range(8)])
    assert np.array_equal(bits, prbs.prbs7(len(bits)))
    assert [int(level) for _, _, level in cycles] == [0, 1] * 24


def test_synthesis_has_no_latch_and_resets_every_flop(tmp_path):
    sources = " ".join(str(ROOT / "rtl" / name) for name in rtl.RTL)
    script = f"read_slang {sources} --top lane_logic; synth -top lane_logic; stat"
    done = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True, timeout=120,
                          cwd=tmp_path)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    cells = dict((name, int(count)) for count, name in re.findall(r"^\s+(\d+)\s+(\$\S+)", done.stdout, re.M))
    flops = {name: count for name, count in cells.items() if "DFF" in name}
    assert not [name for name in cells if "LATCH" in name.upper()]
    # Asynchronous set or reset on every flop (the _PP0/_PP1 forms), 16 word, 8 SER, 8 held, WCLK and
    # the byte select's copy of it
    assert all(re.match(r"\$_DFFE?_PP[01]", name) for name in flops), flops
    assert sum(flops.values()) == 34


def test_cosim_smoke(tmp_path):
    data = rtl.run_smoke(tmp_path / "smoke")
    vdd = float(data["v(vdd)"][0])
    bits, wclk, edges = rtl.decode(data, vdd)

    # Bits 0..7 of the stream leave on the first CK312 edge after reset
    assert len(bits) >= 2 * prbs.PERIOD
    assert np.array_equal(bits, prbs.prbs7(len(bits)))
    assert np.array_equal(wclk, np.arange(len(wclk)) % 2)

    # SER and WCLK move by the routed logic's typical clock-to-output after CK312 rises, plus about
    # 50 ps of bridges and edge
    ser, wclk = rtl.clock_to_output("typ")
    time = data["time"]
    for node, delay in [("v(ser0)", ser), ("v(ser7)", ser), ("v(wclk)", wclk)]:
        changes = measure.crossings(time, data[node], vdd / 2, start=edges[0])
        launch = edges[np.searchsorted(edges, changes) - 1]
        assert np.all(np.abs(changes - launch - delay * 1e-12 - 0.05e-9) < 0.03e-9), node


def test_compile_cosim_reports_errors(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module lane_logic(input logic CK312; endmodule\n")
    monkeypatch.setattr(rtl, "sources", lambda: [ROOT / rtl.WRAPPER, broken])
    with pytest.raises(rtl.CosimError):
        rtl.compile_cosim(tmp_path / "build")
    assert not (tmp_path / "build" / rtl.VVP_NAME).exists()


def test_spice_lines_order_and_settings():
    text = rtl.spice_lines(Path("run") / "lane_cosim.vvp", "ck", "reset", [f"s{index}" for index in range(8)], "wc")
    assert "[s0 s1 s2 s3 s4 s5 s6 s7 wc]" in text
    assert "[ck reset]" in text
    assert 'sim_args=["./lane_cosim.vvp"]' in text
    assert "in_low={vdd/2} in_high={vdd/2}" in text
    assert "t_rise=8e-11 t_fall=8e-11" in text
    with pytest.raises(ValueError):
        rtl.spice_lines("Lane.vvp", "ck", "reset", ["s"] * 8, "wc")
    with pytest.raises(ValueError):
        rtl.spice_lines("lane.vvp", "ck", "reset", ["s"] * 7, "wc")


def test_clock_to_output_follows_the_flow_table():
    rows = flow.read_table()
    assert rtl.clock_to_output("typ") == (round(rows["typ"]["ser_max"]), round(rows["typ"]["wclk_max"]))
    assert rtl.clock_to_output("fast") == (round(rows["fast"]["ser_max"]), round(rows["fast"]["wclk_max"]))
    # The kit has no cold slow Liberty, so cold takes the slow one
    assert rtl.clock_to_output("cold") == rtl.clock_to_output("slow")
    assert rtl.clock_to_output("slow")[0] > rtl.clock_to_output("typ")[0] > rtl.clock_to_output("fast")[0]
    with pytest.raises(rtl.CosimError):
        rtl.clock_to_output("nocorner")
    with pytest.raises(rtl.CosimError):
        rtl.clock_to_output("typ", ROOT / "tests" / "cases" / "none.txt")


def test_wrappers_take_the_delays_as_parameters():
    for wrapper in (rtl.WRAPPER, rtl.TX_WRAPPER):
        body = (ROOT / wrapper).read_text()
        assert "#300" not in body
        assert re.search(r"assign #SER_DELAY \w+\[8:1\]", body)
        assert re.search(r"assign #WCLK_DELAY \w+\[0\]", body)
    assert rtl.delay_parameters("tx_cosim", "slow") == [f"-Ptx_cosim.SER_DELAY={rtl.clock_to_output('slow')[0]}",
                                                        f"-Ptx_cosim.WCLK_DELAY={rtl.clock_to_output('slow')[1]}"]


def test_lane_wrapper_needs_a_corner(tmp_path):
    with pytest.raises(rtl.CosimError):
        rtl.compile_tx(tmp_path, 68)
    assert rtl.compile_tx(tmp_path, 68, corner="cold").is_file()

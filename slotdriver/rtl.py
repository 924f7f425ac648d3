"""Icarus build of the lane logic for ngspice d_cosim, its XSPICE lines and the standalone smoke run."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import flow, measure, prbs, waves

ROOT = Path(__file__).resolve().parent.parent
RTL = ("prbs7.sv", "ser16to8.sv", "lane_logic.sv")
WRAPPER = Path("benches") / "lane_cosim.sv"
VVP_NAME = "lane_cosim.vvp"
SMOKE_DECK = Path("benches") / "cosim_smoke.spice"
TX_WRAPPER = Path("benches") / "tx_cosim.sv"
TX_VVP_NAME = "tx_cosim.vvp"

# Bridge settings
EDGE = 80e-12
BRIDGE_DELAY = 1e-12

# Liberty corner whose clock-to-output each lane corner takes. The kit has no ss Liberty at -40 C,
# so cold takes the slow one (1.08 V, 125 C), the nearest view that is not faster.
LIBERTY_OF_CORNER = {"typ": "typ", "slow": "slow", "cold": "slow", "fast": "fast"}

# Log lines of a failed cosim, besides errors
PROBLEMS = ("icarus shim failed", "impossible delay", "in the past", "time reversal", "unable to open",
            "mismatched xspice/co-simulator")


class CosimError(RuntimeError):
    pass


def _tool(name):
    path = shutil.which(name)
    if not path:
        raise CosimError(f"{name} is not on PATH")
    return path


def clock_to_output(corner, table=flow.TABLE):
    """Latest clock-to-output of SER and of WCLK from CK312, in whole ps, at a lane corner, from the
    flow's committed table."""
    if corner not in LIBERTY_OF_CORNER:
        raise CosimError(f"no Liberty corner for lane corner {corner!r}; they are {', '.join(LIBERTY_OF_CORNER)}")
    try:
        row = flow.read_table(table)[LIBERTY_OF_CORNER[corner]]
    except (OSError, flow.FlowError) as error:
        raise CosimError(f"clock-to-output table: {error}") from None
    return round(row["ser_max"]), round(row["wclk_max"])


def delay_parameters(module, corner):
    ser, wclk = clock_to_output(corner)
    return [f"-P{module}.SER_DELAY={ser}", f"-P{module}.WCLK_DELAY={wclk}"]


def sources():
    """Wrapper first, so its timescale is the one the rtl files inherit."""
    return [ROOT / WRAPPER] + [ROOT / "rtl" / name for name in RTL]


def compile_cosim(folder, corner="typ"):
    """Compile the d_cosim wrapper and the rtl into folder, with the corner's clock-to-output;
    return the path of the .vvp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / VVP_NAME
    target.unlink(missing_ok=True)
    command = [_tool("iverilog"), "-g2012", *delay_parameters("lane_cosim", corner), "-o", str(target)]
    command += [str(path) for path in sources()]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    messages = (done.stdout + done.stderr).strip()
    if done.returncode != 0 or not target.is_file():
        raise CosimError(f"iverilog failed on the lane cosim wrapper:\n{messages}")
    return target


def tx_sources():
    """Lane wrapper first, then every rtl file; the wrapper is the root module."""
    return [ROOT / TX_WRAPPER] + sorted((ROOT / "rtl").glob("*.sv"))


def compile_tx(folder, code, settle=None, corner=None):
    """Compile tx_logic in its lane wrapper into folder, with the override code written after reset
    and the clock-to-output of the lane corner.

    settle, when given, replaces tx_logic's SETTLE count. Returns the path of the .vvp, which
    benches/lane.spice loads from its working directory.
    """
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 255:
        raise ValueError(f"the DCC override code must be an int in 0..255, got {code!r}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / TX_VVP_NAME
    target.unlink(missing_ok=True)
    if corner is None:
        raise CosimError("the lane wrapper needs the lane's corner for the logic's clock-to-output")
    parameters = [f"-Ptx_cosim.CODE={code}"] + ([f"-Ptx_cosim.SETTLE={int(settle)}"] if settle is not None else [])
    parameters += delay_parameters("tx_cosim", corner)
    command = [_tool("iverilog"), "-g2012", "-s", "tx_cosim", *parameters, "-o", str(target)]
    command += [str(path) for path in tx_sources()]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    messages = (done.stdout + done.stderr).strip()
    if done.returncode != 0 or not target.is_file():
        raise CosimError(f"iverilog failed on the tx_logic lane wrapper:\n{messages}")
    return target


def spice_lines(vvp_path, ck312_node, rst_node, ser_nodes, wclk_node, vdd_param="vdd", name="lanecosim"):
    """XSPICE lines that put the compiled logic between CK312/RST and SER[7:0]/WCLK of a deck.

    ser_nodes lists the analog nodes of SER[0] to SER[7] in that order. The deck must run with the
    folder of vvp_path as its working directory.
    """
    vvp_path = Path(vvp_path)
    ser_nodes = list(ser_nodes)
    if len(ser_nodes) != 8:
        raise ValueError(f"SER needs 8 nodes, SER[0] first, got {len(ser_nodes)}")
    if vvp_path.name != vvp_path.name.lower() or " " in vvp_path.name:
        raise ValueError(f"{vvp_path.name}: ngspice lower-cases sim_args, so the file name must be lower case")

    digital_in = [f"{name}_ck312", f"{name}_rst"]
    digital_out = [f"{name}_ser{index}" for index in range(8)] + [f"{name}_wclk"]
    half = f"{{{vdd_param}/2}}"
    lines = [
        f"* lane logic in d_cosim ({vvp_path.name})",
        f"a{name}_in [{ck312_node} {rst_node}] [{' '.join(digital_in)}] {name}_adc",
        f"a{name} [{' '.join(digital_in)}] [{' '.join(digital_out)}] {name}_logic",
        f"a{name}_out [{' '.join(digital_out)}] [{' '.join(ser_nodes + [wclk_node])}] {name}_dac",
        "",
        "* Both thresholds sit at vdd/2 because an unknown level would reach Icarus as x, and 0-x-1 clocks a flop",
        "* twice. Every bridge and d_cosim delay is 1 ps instead of the 1 ns default, so that the routed logic's",
        "* delays in the wrapper are the only clock-to-output.",
        f".model {name}_adc adc_bridge in_low={half} in_high={half} rise_delay={BRIDGE_DELAY:g} "
        f"fall_delay={BRIDGE_DELAY:g}",
        f".model {name}_logic d_cosim simulation=\"ivlng\" sim_args=[\"./{vvp_path.name}\"] delay={BRIDGE_DELAY:g}",
        f".model {name}_dac dac_bridge out_low=0 out_high={{{vdd_param}}} out_undef={half} "
        f"input_load=1e-15 t_rise={EDGE:g} t_fall={EDGE:g}",
    ]
    return "\n".join(lines) + "\n"


def run_smoke(folder, minutes=2):
    """Compile the logic, run the smoke deck (at typical) in folder and return its raw waveforms."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    vvp = compile_cosim(folder, "typ")
    (folder / "lane_cosim.inc").write_text(spice_lines(vvp, "ck312", "rst", [f"ser{index}" for index in range(8)], "wclk"))
    shutil.copy(ROOT / SMOKE_DECK, folder / SMOKE_DECK.name)
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run([_tool("ngspice"), "-b", SMOKE_DECK.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise CosimError(f"ngspice had not finished the smoke deck after {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / "cosim_smoke.log").write_text(log)
    problems = [line for line in log.splitlines()
                if line.strip().lower().startswith(("error", "fatal", "cannot open"))
                or any(text in line.lower() for text in PROBLEMS)]
    raw = folder / "cosim_smoke.raw"
    if done.returncode != 0 or problems or not raw.is_file():
        raise CosimError(f"ngspice failed on the smoke deck: {(problems or ['exit code %d' % done.returncode])[0]}")
    return waves.read_raw(raw)


def decode(data, vdd, corner="typ"):
    """Bits sent on SER in every CK312 cycle after RST falls, SER[0] first, and WCLK in each cycle.

    Each cycle is sampled halfway between its own launch and the next one, both taken as the CK312
    rising crossing plus the logic's clock-to-output at the corner.
    """
    time = data["time"]
    level = vdd / 2
    release = measure.crossings(time, data["v(rst)"], level, direction=-1)
    if len(release) != 1:
        raise CosimError(f"RST falls {len(release)} times in the smoke run, once is expected")
    edges = measure.crossings(time, data["v(ck312)"], level, direction=+1, start=release[0])
    if len(edges) < 3:
        raise CosimError("fewer than 3 CK312 edges after reset")
    middles = (edges[:-1] + edges[1:]) / 2 + clock_to_output(corner)[0] * 1e-12
    ser = np.array([np.interp(middles, time, data[f"v(ser{index})"]) for index in range(8)])
    wclk = np.interp(middles, time, data["v(wclk)"])
    return (ser.T > level).astype(np.uint8).ravel(), (wclk > level).astype(np.uint8), edges


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the d_cosim smoke deck and compare SER with PRBS7.")
    parser.add_argument("--out", default=str(ROOT / "build" / "run" / "rtl" / "smoke"))
    options = parser.parse_args(argv)
    try:
        data = run_smoke(options.out)
    except CosimError as error:
        print(f"rtl: {error}", file=sys.stderr)
        return 1
    bits, _, _ = decode(data, vdd=float(data["v(vdd)"][0]))
    errors = int(np.count_nonzero(bits != prbs.prbs7(len(bits))))
    print(f"smoke_bits = {len(bits)}")
    print(f"smoke_errors = {errors}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())

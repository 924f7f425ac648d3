"""Closed duty loop of one mismatch sample: tx_logic tracking from a loaded code around the transistor blocks."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from . import calibrate, kit, rtl, sensor, threshold, waves

DECK = Path("benches") / "closedloop.spice"
WRAPPER = Path("benches") / "closedloop_cosim.sv"
VVP_NAME = "closedloop_cosim.vvp"
RAW = "closedloop.raw"
TRACE = "closedloop_trace.txt"

WORD_CLOCK = 6.4e-9
RESET = 12e-9
# Three steps of about 90 word clocks from the load and a hold check after them
CYCLES = 450
START_OFFSET = 3
AGREEMENT = 1
WORD = 0x5555
INTERVAL = 1
DELAY_PS = 300

RESULT_NODES = ["done", "fail", *(f"code{bit}" for bit in range(7, -1, -1))]

TRAN = re.compile(r"^(tran\s+\S+\s+)(\S+)(\s+0\s+\S+\s*)$", re.MULTILINE)
TRACE_LINE = re.compile(r"^time_ps=(\d+) cycles=(\d+) code=(\d+) threshold=(\d+) cmp=([01xz]) steps=(\d+) "
                        r"done=([01]) fail=([01])\s*$")
TRACE_HEAD = re.compile(r"^# start_code=(\d+) threshold=(\d+) word=([0-9a-f]+) interval=(\d+)\s*$")


class LoopError(RuntimeError):
    pass


# Deck and logic

def stop_time(cycles):
    return RESET + cycles * WORD_CLOCK


def deck_text(cycles=CYCLES, text=None):
    """The plain deck with its transient stopped `cycles` word clocks after reset."""
    text = (kit.ROOT / DECK).read_text() if text is None else text
    changed, count = TRAN.subn(lambda found: f"{found.group(1)}{stop_time(cycles) * 1e9:.6g}n{found.group(3)}",
                               text, count=1)
    if count != 1:
        raise LoopError(f"{DECK} has no 'tran STEP STOP 0 MAXSTEP' line")
    return changed


def compile_logic(folder, start_code, threshold_code, word=WORD, interval=INTERVAL, delay_ps=DELAY_PS):
    """Compile the wrapper and tx_logic into folder with the tracking start; return the .vvp's path."""
    for name, value, low, high in (("start code", start_code, 1, 254), ("threshold code", threshold_code, 0, 31),
                                   ("word", word, 0, 0xFFFF), ("interval", interval, 0, 255)):
        if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
            raise ValueError(f"the {name} must be an int in {low}..{high}, got {value!r}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / VVP_NAME
    target.unlink(missing_ok=True)
    parameters = [f"-Pclosedloop_cosim.{name}={value}" for name, value in
                  (("DELAY_PS", delay_ps), ("START_CODE", start_code), ("THRESHOLD", threshold_code),
                   ("WORD", f"16'h{word:04x}"), ("INTERVAL", interval))]
    command = [rtl._tool("iverilog"), "-g2012", "-s", "closedloop_cosim", *parameters, "-o", str(target),
               str(kit.ROOT / WRAPPER), *map(str, sorted((kit.ROOT / "rtl").glob("*.sv")))]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or not target.is_file():
        raise LoopError(f"iverilog failed on the closed-loop wrapper:\n{(done.stdout + done.stderr).strip()}")
    return target


# Trace

def read_trace(text):
    """Start, threshold and rows of the wrapper's trace; the last line may be cut off by a stopped run."""
    lines = text.splitlines()
    if not lines:
        raise LoopError("the trace is empty")
    head = TRACE_HEAD.match(lines[0])
    if not head:
        raise LoopError(f"the trace begins with {lines[0]!r}, not its start line")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        found = TRACE_LINE.match(line)
        if not found:
            if number == len(lines) and not text.endswith("\n"):
                break
            raise LoopError(f"trace line {number} is unparsed: {line!r}")
        time_ps, cycles, code, trim, cmp, steps, done, fail = found.groups()
        rows.append({"time_ns": int(time_ps) / 1e3, "cycles": int(cycles), "code": int(code),
                     "threshold": int(trim), "cmp": int(cmp) if cmp in "01" else None, "steps": int(steps),
                     "done": done == "1", "fail": fail == "1"})
    start_code, trim, word, interval = head.groups()
    return {"start_code": int(start_code), "threshold": int(trim), "word": int(word, 16),
            "interval": int(interval), "rows": rows}


def trajectory(trace):
    """Codes from the load on, each with the word clock at which it was applied."""
    path = []
    loaded = False
    for row in trace["rows"]:
        if not loaded:
            loaded = row["done"] and row["code"] == trace["start_code"]
            if not loaded:
                continue
        if not path or row["code"] != path[-1][1]:
            path.append((row["cycles"], row["code"]))
    return path


def progress(trace):
    """Time, word clock, code and steps of the trace's last row, and the code trajectory after the load."""
    if not trace["rows"]:
        raise LoopError("the trace holds no word clock yet")
    last = trace["rows"][-1]
    return {"time_ns": last["time_ns"], "cycles": last["cycles"], "code": last["code"], "steps": last["steps"],
            "threshold": last["threshold"], "fail": last["fail"], "path": trajectory(trace)}


def judge(trace, code_short, cycles, limit=AGREEMENT):
    """Whether the tracked code ends within `limit` of the short method's code; the reasons when not."""
    state = progress(trace)
    misses = []
    if not state["path"]:
        misses.append(f"the tracking load of code {trace['start_code']} never shows in the trace")
    elif state["steps"] != len(state["path"]) - 1:
        misses.append(f"the step counter reads {state['steps']} but the code moved {len(state['path']) - 1} times")
    if state["fail"]:
        misses.append(f"DCC_FAIL at word clock {state['cycles']}: tracking gave up")
    if state["cycles"] < cycles - 16:
        misses.append(f"the trace stops at word clock {state['cycles']} of {cycles}")
    if abs(state["code"] - code_short) > limit:
        misses.append(f"the code ends at {state['code']}, {state['code'] - code_short:+d} from the short method's "
                      f"{code_short}")
    return not misses, misses


def result_lines(vectors, vdd):
    """DONE, FAIL and CODE as the bridge drives them at the end of the run."""
    missing = [name for name in RESULT_NODES if f"v({name})" not in vectors]
    if missing:
        raise LoopError(f"the raw file holds no {', '.join(missing)}")
    levels = {}
    for name in RESULT_NODES:
        value = float(vectors[f"v({name})"][-1])
        if abs(value - vdd / 2) < 0.3 * vdd:
            raise LoopError(f"{name.upper()} ends at {value:.3f} V, neither low nor high")
        levels[name] = int(value > vdd / 2)
    code = sum(levels[f"code{bit}"] << bit for bit in range(8))
    return {"done": bool(levels["done"]), "fail": bool(levels["fail"]), "code": code}


# The sample's own figures

SHORT_FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


def short_figures(text):
    """Figures of a dccmc run as printed ('name = value'); seed, code and offset_mv must be among them."""
    values = dict(SHORT_FIGURE.findall(text))
    for name in ("seed", "code", "offset_mv"):
        if name not in values:
            raise LoopError(f"the short method's figures hold no {name}")
    try:
        return {name: float(value) for name, value in values.items()}
    except ValueError as error:
        raise LoopError(f"unparsed figure in the short method's output: {error}") from None


def agrees(closed, short, limit=AGREEMENT):
    return abs(closed - short) <= limit


def short_method(corner, seed, extracted, folder):
    """dccmc's figures of this sample, from FOLDER/figures.txt or a dccmc run made there."""
    folder = Path(folder)
    figures = folder / "figures.txt"
    if not figures.is_file() or not figures.read_text().strip():
        folder.mkdir(parents=True, exist_ok=True)
        command = [sys.executable, "-m", "slotdriver.dccmc", "--corner", corner, "--seed", str(seed),
                   "--out", str(folder)]
        if extracted:
            command += ["--extracted", str(extracted)]
        done = subprocess.run(command, cwd=kit.ROOT, capture_output=True, text=True)
        (folder / "dccmc.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise LoopError(f"dccmc failed: {(done.stderr.strip() or 'no message')[-300:]}")
        figures.write_text(done.stdout)
    values = short_figures(figures.read_text())
    if int(values["seed"]) != seed:
        raise LoopError(f"{figures} is of seed {int(values['seed'])}, not {seed}")
    return values


# The kit draws a seed's mismatch in instance order, and the comparator's offset and threshold decks
# place dutysense right after the bias block, so they hold another sample of it than the closed-loop
# deck, where clkmux comes between. These lines put a clkmux in the same place, wired to the bias
# lines as in the loop and held still by sources, so that dutysense draws the loop's values.
ORDERING = """\
* clkmux ahead of dutysense, so that dutysense draws its mismatch as in the closed-loop deck
VCLKORDER VDDCLKORDER 0 {vdd}
VCKORDERP CKORDERP 0 {vdd-0.3}
VCKORDERN CKORDERN 0 {vdd-0.3}
VDATAORDERP DATAORDERP 0 {vdd-0.1}
VDATAORDERN DATAORDERN 0 {vdd-0.4}
XCLKMUX CKORDERP CKORDERN 0 0 0 0 0 0 0 0 0 0 0 0
+ DATAORDERP DATAORDERN DATAORDERP DATAORDERN DATAORDERP DATAORDERN DATAORDERP DATAORDERN
+ MAINORDERP MAINORDERN POSTORDERP POSTORDERN CKORDER CKBORDER nbias lineg VDDCLKORDER VDDCLKORDER 0 clkmux
"""


def loop_ordered(text):
    """A comparator deck with clkmux placed between the bias block and dutysense, as in the closed loop."""
    lines = text.split("\n")
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["XBIAS"]]
    if len(found) != 1:
        raise LoopError(f"the deck holds {len(found)} XBIAS lines, one is expected")
    return "\n".join(lines[:found[0] + 1] + [ORDERING] + lines[found[0] + 1:])


def comparator(corner, seed, extracted, folder):
    """Offset (mV) and threshold table of the closed loop's own comparator, reused from FOLDER when there.

    The table is taken relative to its code 16, which holds the preamplifier's share of the offset
    that the offset deck already measures.
    """
    folder = Path(folder)
    path = folder / threshold.TABLE
    figures = folder / "offset.txt"
    header, netlist = kit.header(corner, seed), kit.circuits(extracted=extracted)
    if not path.is_file():
        title, _, body = threshold.DECK.read_text().partition("\n")
        log = kit.run("\n".join([title, header, netlist, loop_ordered(body)]), folder, "threshold_sweep", minutes=10)
        rows, _ = threshold.parse(log)
        source = "clkmux extracted" if extracted else "schematic"
        threshold.write_table(path, rows, f"python3 -m slotdriver.closedloop --corner {corner} --seed {seed} "
                                          f"(threshold sweep deck in the loop's instance order, {source})")
    if not figures.is_file():
        text = loop_ordered(sensor.DECK.read_text())
        log = kit.run(sensor.deck(header, netlist, text), folder, "sensor_offset", minutes=10)
        offset = sensor.printed(log, ("offset_mv",))["offset_mv"]
        figures.write_text(f"offset_mv = {offset:.6g}\n")
    offset = short_figures_of(figures.read_text(), ("offset_mv",))["offset_mv"]
    return offset, threshold.relative(threshold.load_table(path))


def threshold_table(corner, seed, folder):
    """Threshold table of the comparator's own sample (the sweep deck at the seed), relative to code 16."""
    path = Path(folder) / threshold.TABLE
    if not path.is_file():
        rows = threshold.table(kit.header(corner, seed), kit.circuits(), folder)
        threshold.write_table(path, rows, f"python3 -m slotdriver.closedloop --corner {corner} --seed {seed} "
                                          f"(threshold sweep deck, schematic)")
    return threshold.relative(threshold.load_table(path))


def short_figures_of(text, names):
    values = dict(SHORT_FIGURE.findall(text))
    if missing := [name for name in names if name not in values]:
        raise LoopError(f"no {', '.join(missing)} among the figures")
    try:
        return {name: float(values[name]) for name in names}
    except ValueError as error:
        raise LoopError(f"unparsed figure: {error}") from None


# Run

def run(corner, seed, folder, start_code, threshold_code, extracted=None, cycles=CYCLES):
    """The deck at one sample; returns its log, trace and output lines at the end."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = kit.corner(corner)["vdd"]
    compile_logic(folder, start_code, threshold_code)
    for name in (RAW, TRACE):
        (folder / name).unlink(missing_ok=True)
    text = kit.assemble(deck_text(cycles), kit.header(corner, seed), kit.circuits(extracted=extracted))
    # The word clocks bound the run, and the limit in minutes only catches a hung process
    log = kit.run(text, folder, "closedloop", minutes=7 * 24 * 60)
    trace = read_trace((folder / TRACE).read_text())
    lines = result_lines(waves.read_raw(folder / RAW), vdd)
    last = progress(trace)
    if (lines["code"], lines["fail"]) != (last["code"], last["fail"]):
        raise LoopError(f"the output lines (code {lines['code']}, fail {lines['fail']:d}) disagree with the "
                        f"trace's last row (code {last['code']}, fail {last['fail']:d})")
    return log, trace


def report(corner, seed, source, short, start_code, threshold_code, trace, cycles, cpu_s):
    """Printed figures of one sample, and whether it passes."""
    code_short = int(short["code"])
    state = progress(trace)
    passed, misses = judge(trace, code_short, cycles)
    path = " ".join(f"{code}@{clock}" for clock, code in state["path"])
    lines = [f"seed = {seed}", f"corner = {corner}", f"source = {source}",
             f"code_short = {code_short}", f"offset_short_mv = {short['offset_mv']:.4g}",
             f"start_code = {start_code}", f"threshold_code = {threshold_code}",
             f"code_closed = {state['code']}", f"difference = {state['code'] - code_short}",
             f"steps = {state['steps']}", f"fail = {state['fail']:d}",
             f"cycles_reached = {state['cycles']}", f"time_reached_us = {state['time_ns'] / 1e3:.4f}",
             f"trajectory = {path}", f"cpu_s = {cpu_s:.1f}"]
    lines += [f"closedloop: seed {seed} misses: {miss}" for miss in misses]
    return "\n".join(lines), passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--seed", type=int, required=True, help="mismatch sample")
    parser.add_argument("--out", help="run folder (default build/run/closedloop-CORNER-SEED)")
    parser.add_argument("--extracted", metavar="NETLIST", help="clkmux from this extracted netlist")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="word clocks after reset before the run stops")
    parser.add_argument("--short", metavar="FOLDER", help="dccmc's run folder (default OUT/short)")
    parser.add_argument("--progress", action="store_true",
                        help="only print the time, code and trajectory that the trace of a running or stopped run "
                             "has reached")
    options = parser.parse_args(argv)
    if options.seed < 1:
        parser.error("--seed must be 1 or more, since seed 0 means no mismatch")
    if not 1 <= options.cycles <= 100000:
        parser.error("--cycles must lie in 1..100000")
    folder = Path(options.out or kit.ROOT / "build" / "run" / f"closedloop-{options.corner}-{options.seed}")
    source = "clkmux extracted" if options.extracted else "schematic"

    if options.progress:
        try:
            state = progress(read_trace((folder / TRACE).read_text()))
        except (LoopError, OSError) as error:
            print(f"closedloop: {error}", file=sys.stderr)
            return 1
        print(f"time_reached_us = {state['time_ns'] / 1e3:.4f}")
        print(f"cycles_reached = {state['cycles']}")
        print(f"code = {state['code']}")
        print(f"steps = {state['steps']}")
        print("trajectory = " + " ".join(f"{code}@{clock}" for clock, code in state["path"]))
        return 0

    try:
        short = short_method(options.corner, options.seed, options.extracted, options.short or folder / "short")
        # The comparator of dccmc's offset bench is another sample, so its code is printed beside
        alone = calibrate.cancelling_threshold(threshold_table(options.corner, options.seed, folder / "threshold"),
                                               short["offset_mv"])
        offset_mv, rows = comparator(options.corner, options.seed, options.extracted, folder / "comparator")
        threshold_code = calibrate.cancelling_threshold(rows, offset_mv)
        start_code = int(short["code"]) + START_OFFSET
        print(f"closedloop: seed {options.seed} starts at code {start_code} with threshold code {threshold_code} "
              f"(loop's comparator {offset_mv:+.3f} mV; {alone} for the offset bench's {short['offset_mv']:+.3f} mV)",
              file=sys.stderr, flush=True)
        before = kit.cpu_seconds()
        _, trace = run(options.corner, options.seed, folder, start_code, threshold_code, options.extracted,
                       options.cycles)
        cpu_s = kit.cpu_seconds() - before
    except (kit.SimulationError, rtl.CosimError, LoopError, threshold.ThresholdError, ValueError, OSError) as error:
        print(f"closedloop: {error}", file=sys.stderr)
        return 1
    text, passed = report(options.corner, options.seed, source, short, start_code, threshold_code, trace,
                          options.cycles, cpu_s)
    text += f"\nloop_offset_mv = {offset_mv:.4g}\nthreshold_code_offset_bench = {alone}"
    print(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

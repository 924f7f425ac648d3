"""Trim code that nulls the even/odd difference at the main mux output of clkmux, found by transient runs."""

import argparse
import re
import sys
from pathlib import Path

from . import dcc, kit, measure, waves

BENCH = kit.ROOT / "benches" / "clkmux_tb.spice"
PARAMETERS = re.compile(r"^\.param\s+duty=\S+\s+edge=\S+\s+code=\S+\s*$", re.MULTILINE)
WRITE = re.compile(r"^write\s+clkmux_tb\.raw\b", re.MULTILINE)

# The bench runs 12 ns; the last six periods are settled
WINDOW = (7.2e-9, 12e-9)
LOWEST, HIGHEST = 0, 255
MAX_RUNS = 14


def deck(header_text, netlist_text, duty, edge_ps, code, bench_text=None):
    """The clkmux bench as one deck with the given clock duty, 20-80 % edge and trim code."""
    dcc.decode(code)
    text = BENCH.read_text() if bench_text is None else bench_text
    title, body = text.split("\n", 1)
    if len(PARAMETERS.findall(body)) != 1 or len(WRITE.findall(body)) != 1:
        raise ValueError("bench must hold one '.param duty= edge= code=' line and one 'write clkmux_tb.raw'")
    body = PARAMETERS.sub(f".param duty={duty:g} edge={edge_ps:g}p code={code}", body)
    return "\n".join([title, header_text, netlist_text, body])


def evenodd(header_text, netlist_text, folder, duty, edge_ps, code):
    """Even/odd difference in ps at the main mux output for one code (positive: even bits longer)."""
    run_folder = Path(folder) / f"code{code:03d}"
    kit.run(deck(header_text, netlist_text, duty, edge_ps, code), run_folder, "clkmux_tb")
    vectors = waves.read_raw(run_folder / "clkmux_tb.raw")
    if "vmain" not in vectors:
        raise ValueError(f"{run_folder}: raw file has no vmain vector")
    return measure.evenodd_ps(vectors["time"], vectors["vmain"], 0.0, *WINDOW)


def best_code(header_text, netlist_text, folder, duty=0.42, edge_ps=50.0, start=128):
    """Code with the least |even/odd| and the table of (code, even/odd ps) simulated, sorted by code.

    Even/odd falls as the code rises, so the search brackets the zero between two adjacent codes with
    secant guesses held inside the bracket, and stops at a rail when the zero lies beyond it.
    """
    table = {}

    def value(code):
        if code not in table:
            if len(table) >= MAX_RUNS:
                raise RuntimeError(f"no bracket after {MAX_RUNS} runs: {sorted(table.items())}")
            table[code] = evenodd(header_text, netlist_text, folder, duty, edge_ps, code)
        return table[code]

    low, high = LOWEST, HIGHEST
    code = start
    while high - low > 1:
        result = value(code)
        if result > 0:
            low = code
        elif result < 0:
            high = code
        else:
            low = high = code
            break
        known = [(point, table[point]) for point in (low, high) if point in table]
        if len(known) == 2 and known[0][1] != known[1][1]:
            (first, first_value), (second, second_value) = known
            guess = first + first_value * (second - first) / (first_value - second_value)
        else:
            # One side only: guess from a gain of about 2 ps a code
            guess = code + result / 2.0
        code = min(max(int(round(guess)), low + 1), high - 1)
        if code in table:
            code = (low + high) // 2

    for edge in (low, high):
        if edge not in table:
            value(edge)
    chosen = min(table, key=lambda point: abs(table[point]))
    return chosen, sorted(table.items())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--duty", type=float, default=0.42)
    parser.add_argument("--edge", type=float, default=50.0, help="bench clock 20-80 %% edge in ps")
    parser.add_argument("--out", help="run folder (default build/run/dccsweep-CORNER-DUTY)")
    options = parser.parse_args(argv)

    folder = Path(options.out or kit.ROOT / "build" / "run" / f"dccsweep-{options.corner}-{options.duty:g}")
    try:
        code, table = best_code(kit.header(options.corner), kit.circuits(), folder, options.duty, options.edge)
    except (kit.SimulationError, ValueError, RuntimeError) as error:
        print(f"dccsweep: {error}", file=sys.stderr)
        return 1
    for point, result in table:
        print(f"code {point:3d}  evenodd {result:8.2f} ps")
    print(f"best_code = {code}")
    print(f"best_evenodd_ps = {dict(table)[code]:.2f}")
    print(f"runs = {len(table)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

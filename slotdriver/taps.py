"""Main and post cursor at the near-end pads of a lane run, fitted to the bits sent."""

import argparse
import sys

import numpy as np

from . import measure, prbs
from .waves import read_raw

UNIT_INTERVAL = 400e-12
START = 60e-9
BITS = 128


def fit(levels, sent):
    """Least-squares main, post, offset and rms residual of levels against the sent bits (0 or 1).

    Each level is taken as main * b[n] + post * b[n-1] + offset with b = +1 or -1. A post path that
    sends a wrong bit shrinks the post cursor and leaves its misses in the residual.
    """
    levels = np.asarray(levels, dtype=float)
    symbols = 2.0 * np.asarray(sent, dtype=float) - 1.0
    if levels.shape != symbols.shape or len(levels) < 8:
        raise ValueError("the fit needs one level for each bit sent, at least 8")
    columns = np.column_stack([symbols[1:], symbols[:-1], np.ones(len(levels) - 1)])
    solution, *_ = np.linalg.lstsq(columns, levels[1:], rcond=None)
    residual = levels[1:] - columns @ solution
    main, post, offset = (float(value) for value in solution)
    return main, post, offset, float(np.sqrt(np.mean(residual ** 2)))


def centre(time, value, start, stop):
    """Phase from `start` half a UI after the circular mean of the 0 V crossings, the bit centre."""
    edges = measure.crossings(time, value, 0.0, 0, start, stop)
    if len(edges) < 8:
        raise ValueError(f"only {len(edges)} crossings of 0 V from {start * 1e9:g} ns; no data at the pads")
    angles = 2 * np.pi * ((edges - start) % UNIT_INTERVAL) / UNIT_INTERVAL
    mean = np.angle(np.mean(np.exp(1j * angles))) % (2 * np.pi)
    return (mean / (2 * np.pi) + 0.5) % 1.0 * UNIT_INTERVAL


def near_end(raw, start=START, bits=BITS):
    """Near-end fit of a lane bench's lane.raw, sampled half a UI from the mean crossing and lined up with PRBS7."""
    waves = read_raw(raw)
    time = waves["time"]
    near = waves["v(padp)"] - waves["v(padn)"]
    stop = start + bits * UNIT_INTERVAL
    phase = centre(time, near, start, stop)
    instants = start + phase + UNIT_INTERVAL * np.arange(bits)
    levels = np.interp(instants, time, near)
    match = prbs.align((levels > 0).astype(np.uint8))
    sent = np.roll(prbs.prbs7(prbs.PERIOD), -match.offset)[np.arange(bits) % prbs.PERIOD]
    main, post, offset, residual = fit(levels, sent)
    return {"near_errors": match.errors, "near_main_mv": main * 1e3, "near_post_mv": post * 1e3,
            "near_offset_mv": offset * 1e3, "near_residual_mv": residual * 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--start", type=float, default=START * 1e9, help="first bit in ns (the lane bench's is 60)")
    parser.add_argument("--bits", type=int, default=BITS)
    options = parser.parse_args(argv)
    try:
        figures = near_end(options.raw, options.start * 1e-9, options.bits)
    except (OSError, ValueError, KeyError) as error:
        print(f"taps: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.1f}" if name.endswith("_mv") else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

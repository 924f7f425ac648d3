"""Setup and hold of the two CMOS-input retiming latches, 42 % untrimmed clock, loaded as in the lane."""

import argparse
import sys

import numpy as np

from . import kit
from .measure import crossings
from .waves import read_raw

DECK = kit.ROOT / "benches" / "handoff.spice"
PERIOD = 800e-12
SETTLED = 16e-9
# Five CK625 periods, over each of which the tree's data repeats
PERIODS = 10


class HandoffError(RuntimeError):
    pass


def deck(header_text, netlist_text):
    """benches/handoff.spice with the corner's models and the cells after its title line."""
    title, _, body = DECK.read_text().partition("\n")
    return "\n".join([title, header_text, netlist_text, body])


def stop_time(text):
    """Stop time in s of the deck's tran line, which gives it in ns."""
    return kit.stop_ns(text, "handoff")


def lengthened(text, periods):
    """The deck with its transient stretched to a window of `periods` clock periods after SETTLED."""
    if periods < PERIODS:
        raise ValueError(f"a window of {periods} clock periods is shorter than the bench's {PERIODS}")
    return kit.with_stop(text, SETTLED + periods * PERIOD)


def margins(time, clock, data, start):
    """Least setup and hold of one stream: from its last transition to each closing CK edge, and on."""
    edges = crossings(time, clock, 0.0, +1, start=start)
    changes = crossings(time, data, 0.0, 0, start=start - 2 * PERIOD)
    if len(edges) < 8:
        raise HandoffError(f"only {len(edges)} CK rising edges after {start * 1e9:g} ns")
    if len(changes) < 4:
        raise HandoffError(f"the data stream made only {len(changes)} transitions; the mux tree is not running")
    setups = []
    holds = []
    for edge in edges:
        before = changes[changes < edge]
        after = changes[changes > edge]
        if len(before) and len(after):
            setups.append(edge - before[-1])
            holds.append(after[0] - edge)
    if len(setups) < 4:
        raise HandoffError("too few CK edges with a data transition on both sides")
    delays = [change - edges[edges < change][-1] for change in changes if np.any(edges < change)]
    return min(setups), min(holds), max(delays)


def measure(raw):
    waves = read_raw(raw)
    time = waves["time"]
    clock = waves["v(ck)"] - waves["v(ckb)"]
    found = [margins(time, clock, waves[f"v({name})"] - waves[f"v({name}b)"], SETTLED) for name in ("e", "o")]
    return {"setup_ps": min(item[0] for item in found) * 1e12,
            "hold_ps": min(item[1] for item in found) * 1e12,
            "delay_ps": max(item[2] for item in found) * 1e12}


def main(argv=None):
    parser = argparse.ArgumentParser(description="setup and hold of the CMOS-to-CML handoff")
    parser.add_argument("--corner", help="run by hand at this corner instead of under sign-off")
    parser.add_argument("--out", help="run folder for a hand run")
    parser.add_argument("--extracted", metavar="NETLIST", help="clkmux from this extracted netlist in a hand run")
    parser.add_argument("--periods", type=int, default=PERIODS,
                        help=f"hand run with a window of this many clock periods (sign-off takes {PERIODS})")
    kit.add_crossing_options(parser)
    options = parser.parse_args(argv)
    if options.periods != PERIODS and not options.corner:
        parser.error("--periods is for hand runs and needs --corner")

    try:
        header, netlist, folder, _ = kit.bench_inputs("handoff", kit.chosen_corner(options), options.out,
                                                      options.extracted)
        text = deck(header, netlist)
        if options.periods != PERIODS:
            text = lengthened(text, options.periods)
        kit.run(text, folder, "handoff")
        figures = measure(folder / "handoff.raw")
    except (kit.SimulationError, HandoffError, OSError, ValueError, KeyError) as error:
        print(f"handoff: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.1f}")
    print(f"cpu_s = {kit.cpu_seconds():.1f}")
    return 0



if __name__ == "__main__":
    sys.exit(main())

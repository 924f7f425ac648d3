"""Setup and hold of the two CMOS-input retiming latches, 42 % untrimmed clock, loaded as in the lane."""

import argparse
import sys

import numpy as np

from . import kit
from .measure import crossings
from .waves import read_raw

DECK = kit.ROOT / "benches" / "handoff.spice"
PERIOD = 800e-12
SETTLED = 24e-9


class HandoffError(RuntimeError):
    pass


def deck(header_text, netlist_text):
    """benches/handoff.spice with the corner's models and the cells after its title line."""
    title, _, body = DECK.read_text().partition("\n")
    return "\n".join([title, header_text, netlist_text, body])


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
    kit.add_crossing_options(parser)
    options = parser.parse_args(argv)

    try:
        header, netlist, folder, _ = kit.bench_inputs("handoff", kit.chosen_corner(options), options.out,
                                                      options.extracted)
        kit.run(deck(header, netlist), folder, "handoff")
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

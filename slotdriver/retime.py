"""Hand-overs between the CML retiming latches: the bit each of latches 3, 4 and 5 holds, E and O toggling."""

import argparse
import re
import sys

import numpy as np

from . import kit
from .measure import crossings
from .waves import read_raw

DECK = kit.ROOT / "benches" / "retime.spice"
PERIOD = 800e-12
SETTLED = 16e-9
# Closing edges judged for each latch in the deck's window
EDGES = 24

# Each CML-input latch: its input, its output and the CK edge on which it closes (+1 rising at the mux
# clock pins, -1 falling). Its input is held by the latch before it while it is transparent, and
# changes when that latch opens, on the same edge.
LATCHES = {
    3: ("l2", "mb", -1),
    4: ("mb", "pa", +1),
    5: ("ma", "pb", -1),
}


class RetimeError(RuntimeError):
    pass


def deck(header_text, netlist_text, duty=None, code=None):
    """benches/retime.spice with the corner's models and the cells after its title line.

    A hand run may set the bench clock's duty and the trim code in place of the deck's own.
    """
    text = DECK.read_text()
    for name, value in (("duty", duty), ("code", code)):
        if value is not None:
            text, count = re.subn(rf"^(\.param .*\b{name}=)\S+", rf"\g<1>{value:g}", text, count=1, flags=re.MULTILINE)
            if count != 1:
                raise ValueError(f"the retime deck has no .param {name}")
    return kit.assemble(text, header_text, netlist_text)


def differential(waves, name):
    return waves[f"v(xlane.{name}p)"] - waves[f"v(xlane.{name}n)"]


def hand_over(time, clock, data, held, closing, start):
    """One latch's closing edges from `start`: wrong holds, edges judged, least input change after an edge and
    least held level.

    The bit it should hold is its input at the middle of the transparent phase before the edge, when the
    latch before it holds that input still; the bit it holds is its output at the next opening edge at the
    mux clock pins, before its own delayed clock opens it.
    """
    closes = crossings(time, clock, 0.0, closing, start=start)
    opens = crossings(time, clock, 0.0, -closing, start=start - PERIOD)
    changes = crossings(time, data, 0.0, 0, start=start - PERIOD)
    if len(changes) < EDGES:
        raise RetimeError(f"the latch input made only {len(changes)} transitions; E and O are not toggling")
    wrong = 0
    judged = 0
    after = []
    levels = []
    for edge in closes:
        before = opens[opens < edge]
        later = opens[opens > edge]
        if not len(before) or not len(later):
            continue
        middle = (before[-1] + edge) / 2
        bit = np.interp(middle, time, data) > 0
        kept = np.interp(later[0], time, held)
        wrong += int((kept > 0) != bit)
        judged += 1
        moved = changes[changes > middle]
        if len(moved):
            after.append(moved[0] - edge)
        levels.append(abs(kept))
        if judged == EDGES:
            break
    if judged < EDGES:
        raise RetimeError(f"only {judged} closing edges with an opening edge on both sides; {EDGES} are judged")
    return wrong, judged, min(after), min(levels)


def measure(raw):
    waves = read_raw(raw)
    time = waves["time"]
    clock = waves["v(xlane.ck)"] - waves["v(xlane.ckb)"]
    figures = {}
    total = 0
    for number, (source, output, closing) in LATCHES.items():
        wrong, judged, after, level = hand_over(time, clock, differential(waves, source), differential(waves, output),
                                                closing, SETTLED)
        figures[f"latch{number}_wrong_holds"] = wrong
        figures[f"latch{number}_input_after_close_ps"] = after * 1e12
        figures[f"latch{number}_held_v"] = level
        total += wrong
    figures["wrong_holds"] = total
    figures["holds_judged"] = EDGES * len(LATCHES)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand-overs between the CML retiming latches")
    parser.add_argument("--corner", help="run by hand at this corner instead of under sign-off")
    parser.add_argument("--out", help="run folder for a hand run")
    parser.add_argument("--extracted", metavar="NETLIST", help="clkmux from this extracted netlist in a hand run")
    parser.add_argument("--duty", type=float, help="bench clock duty in a hand run (the deck's is 0.5)")
    parser.add_argument("--code", type=int, help="trim code in a hand run (the deck's is 128)")
    kit.add_crossing_options(parser)
    options = parser.parse_args(argv)
    if (options.duty is not None or options.code is not None) and not options.corner:
        parser.error("--duty and --code are for hand runs and need --corner")

    try:
        header, netlist, folder, _ = kit.bench_inputs("retime", kit.chosen_corner(options), options.out,
                                                      options.extracted)
        kit.run(deck(header, netlist, options.duty, options.code), folder, "retime")
        figures = measure(folder / "retime.raw")
    except (kit.SimulationError, RetimeError, OSError, ValueError, KeyError) as error:
        print(f"retime: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.1f}" if name.endswith("_ps") else
              f"{name} = {value:.3f}" if name.endswith("_v") else f"{name} = {value}")
    print(f"cpu_s = {kit.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

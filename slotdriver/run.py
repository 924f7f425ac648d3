"""Run a plain bench deck at one corner outside sign-off: python3 -m slotdriver.run DECK [--corner typ]."""

import argparse
import resource
import sys
from pathlib import Path

from . import closedloop, kit, rtl


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--out", help="run folder (default build/run/DECK-CORNER)")
    parser.add_argument("--code", type=int, default=128,
                        help="DCC override code that tx_logic writes after reset, in a deck with the logic")
    parser.add_argument("--settle", type=int, help="SETTLE count of tx_logic, in a deck with the logic")
    parser.add_argument("--threshold", type=int, default=16,
                        help="threshold trim code that the closed-loop wrapper writes with the tracking load")
    parser.add_argument("--word", type=lambda text: int(text, 16), default=0x5555,
                        help="data word in hex that the closed-loop wrapper sends")
    parser.add_argument("--extracted", metavar="NETLIST", help="clkmux from this extracted netlist")
    kit.add_crossing_options(parser)
    options = parser.parse_args(argv)

    deck = Path(options.deck).resolve()
    text = deck.read_text()
    try:
        corner = kit.chosen_corner(options)
        folder = Path(options.out or kit.ROOT / "build" / "run" / f"{deck.stem}-{kit.corner_label(corner)}")
        # A deck with the logic in d_cosim loads it from its run folder, and the closed loop starts
        # tracking at --code
        if rtl.TX_VVP_NAME in text:
            rtl.compile_tx(folder, options.code, options.settle, options.corner)
        # The closed loop runs for hours; its word clocks bound it, and the limit only catches a hang
        minutes = 30
        if closedloop.VVP_NAME in text:
            closedloop.compile_logic(folder, options.code, options.threshold, options.word)
            minutes = 7 * 24 * 60
        netlist = kit.circuits(extracted=options.extracted)
        log = kit.run(kit.assemble(text, kit.header(corner, options.seed), netlist), folder, deck.stem, minutes=minutes)
    except (kit.SimulationError, rtl.CosimError, closedloop.LoopError, ValueError) as error:
        print(f"run: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(log)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

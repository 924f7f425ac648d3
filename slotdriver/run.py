"""Run a plain bench deck at one corner outside sign-off: python3 -m slotdriver.run DECK [--corner typ]."""

import argparse
import sys
from pathlib import Path

from . import kit


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--out", help="run folder (default build/run/DECK-CORNER)")
    options = parser.parse_args(argv)

    deck = Path(options.deck).resolve()
    body = deck.read_text().split("\n", 1)
    folder = Path(options.out or kit.ROOT / "build" / "run" / f"{deck.stem}-{options.corner}")
    text = "\n".join([body[0], kit.header(options.corner, options.seed), kit.circuits(),
                      f'.include "{kit.ROOT / "channel" / "channel.spice"}"' if (kit.ROOT / "channel/channel.spice").exists() else "",
                      body[1] if len(body) > 1 else ""])
    try:
        log = kit.run(text, folder, deck.stem)
    except kit.SimulationError as error:
        print(f"run: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(log)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Shortest bench of every block at the crossed corners, one run at a time, outside sign-off."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from . import kit

# Each crossing is a locked corner with some values replaced (slotdriver.run's crossing options)
CROSSINGS = {
    "ff-hot-low": ["--corner", "fast", "--vdd", "1.14", "--temp", "105"],
    "ss-bcs-low": ["--corner", "cold", "--res", "bcs", "--cap", "bcs"],
    "ff-wcs-high": ["--corner", "fast", "--res", "wcs", "--cap", "wcs"],
    "tt-cold-high": ["--corner", "typ", "--vdd", "1.26", "--temp", "-40"],
}

# The driver is covered by deemph and rloss, which are shorter than driver_tb
DECKS = ("bias_tb", "latch_tb", "div2cml_startup", "div_chain_tb", "mux2cmos_tb", "dutysense_tb", "clkmux_tb",
         "padesd_cap", "deemph", "rloss")
COMMANDS = {"handoff": "slotdriver.handoff", "threshold": "slotdriver.threshold", "retime": "slotdriver.retime"}
# Benches without clkmux, which take no extracted netlist
NO_CLKMUX = ("threshold",)

FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def figures(log):
    """The 'name = number' lines that a deck prints, in order; a name printed twice keeps its last value."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def command(bench, crossing, folder, extracted=None):
    """The run's command line; with `extracted`, clkmux comes from that netlist where the bench holds it."""
    drawn = ["--extracted", str(extracted)] if extracted and bench not in NO_CLKMUX else []
    if bench in COMMANDS:
        return [sys.executable, "-m", COMMANDS[bench], *CROSSINGS[crossing], "--out", str(folder), *drawn]
    return [sys.executable, "-m", "slotdriver.run", f"benches/{bench}.spice", *CROSSINGS[crossing],
            "--out", str(folder), *drawn]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS), help="default: all four")
    parser.add_argument("--bench", action="append", choices=[*DECKS, *COMMANDS], help="default: every bench")
    parser.add_argument("--out", default=str(kit.ROOT / "build" / "run" / "crossed"))
    parser.add_argument("--extracted", metavar="NETLIST", help="clkmux from this extracted netlist (default: its schematic)")
    options = parser.parse_args(argv)

    failed = []
    for crossing in options.crossing or CROSSINGS:
        for bench in options.bench or [*DECKS, *COMMANDS]:
            folder = Path(options.out) / crossing / bench
            folder.mkdir(parents=True, exist_ok=True)
            line = command(bench, crossing, folder, options.extracted)
            done = subprocess.run(line, cwd=kit.ROOT, capture_output=True, text=True)
            (folder / "output.txt").write_text(done.stdout + done.stderr)
            shown = " ".join(line[1:]).replace(str(kit.ROOT) + "/", "")
            if done.returncode != 0:
                failed.append(f"{bench} at {crossing}")
                print(f"{bench} {crossing}: FAILED ({shown}): {done.stderr.strip().splitlines()[-1:]}")
                continue
            values = ", ".join(f"{name}={value:.5g}" for name, value in figures(done.stdout).items())
            print(f"{bench} {crossing} ({shown}): {values}", flush=True)
    if failed:
        print(f"crossed: {len(failed)} runs failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

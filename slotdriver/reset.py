"""Reset bench: tx_logic in Icarus from power-up, counting output bits still unknown after reset."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import calibrate, kit

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "reset_tb.sv"

# Output bits of tx_logic: RDATA at each of 16 addresses, then SER, WCLK, SIGN, DCCT, DCCB, CHOP, TSIGN, TMAG,
# POSTS, DRVEN
WIDTHS = {"SER": 8, "WCLK": 1, "SIGN": 1, "DCCT": 7, "DCCB": 4, "CHOP": 1, "TSIGN": 1, "TMAG": 4, "POSTS": 4, "DRVEN": 1}
WIDTHS.update({f"RDATA{index}": 8 for index in range(16)})
MOMENTS = ("released", "running")
LINE = re.compile(r"^(released|running) (\w+) ([01xz]+)$", re.MULTILINE)


class ResetError(RuntimeError):
    pass


def _tool(name):
    path = shutil.which(name)
    if not path:
        raise ResetError(f"{name} is not on PATH")
    return path


def simulate(folder, rtl_folder=None):
    """Compile and run the reset testbench; return its output text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rtl_folder = Path(rtl_folder or ROOT / "rtl")
    sources = [TESTBENCH] + [rtl_folder / name for name in calibrate.RTL]
    target = folder / "reset_tb.vvp"
    target.unlink(missing_ok=True)
    done = subprocess.run([_tool("iverilog"), "-g2012", "-s", "reset_tb", "-o", str(target)] + [str(path) for path in sources],
                          capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or not target.is_file():
        raise ResetError(f"iverilog failed on the reset testbench:\n{(done.stdout + done.stderr).strip()}")
    done = subprocess.run([_tool("vvp"), "-n", target.name], cwd=folder, capture_output=True, text=True, timeout=120)
    text = done.stdout + done.stderr
    (folder / "reset_tb.log").write_text(text)
    if done.returncode != 0 or not re.search(r"^end$", done.stdout, re.MULTILINE):
        raise ResetError(f"vvp failed on the reset testbench (exit code {done.returncode})")
    return done.stdout


def unknown_outputs(text):
    """Output bits that read x or z at either moment after reset, each bit counted once; and their names."""
    seen = {}
    for moment, name, bits in LINE.findall(text):
        if name not in WIDTHS or len(bits) != WIDTHS[name]:
            raise ResetError(f"unexpected line for {name}: {bits}")
        seen.setdefault(name, {})[moment] = bits
    missing = [f"{name} {moment}" for name in WIDTHS for moment in MOMENTS if moment not in seen.get(name, {})]
    if missing:
        raise ResetError(f"reset testbench printed no value for {', '.join(missing)}")

    unknown = []
    for name, width in WIDTHS.items():
        for position in range(width):
            # Printed most significant bit first
            if any(seen[name][moment][width - 1 - position] in "xz" for moment in MOMENTS):
                unknown.append(f"{name}[{position}]")
    return len(unknown), unknown


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", help="folder of the logic's sources (default rtl/)")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR/reset or build/run/reset)")
    options = parser.parse_args(argv)

    folder = kit.run_folder("reset", options.out)
    try:
        count, names = unknown_outputs(simulate(folder, options.rtl))
    except (ResetError, subprocess.TimeoutExpired) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    if names:
        print(f"reset: unknown after reset: {' '.join(names)}", file=sys.stderr)
    print(f"unknown_outputs = {count}")
    print(f"output_bits = {sum(WIDTHS.values())}")
    print(f"cpu_s = {kit.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""CPU time of a deck run from the timings that `rusage everything` leaves in its ngspice log."""

import os
import re
import sys
from pathlib import Path

# ngspice takes each of these from getrusage, so together they are the run's CPU time
PARTS = ("Netlist loading time", "Subckt and Param expansion time", "Netlist parsing time",
         "Total analysis time (seconds)")


class CpuTimeError(RuntimeError):
    pass


def cpu_seconds(log):
    """Sum of the four timings of the last `rusage everything` in a log text."""
    found = {}
    for part in PARTS:
        values = re.findall(rf"^{re.escape(part)} = (\S+)\s*$", log, flags=re.MULTILINE)
        if not values:
            raise CpuTimeError(f"no '{part}' line in the log; the deck must end with 'rusage everything'")
        try:
            found[part] = float(values[-1])
        except ValueError:
            raise CpuTimeError(f"unparsed timing: {part} = {values[-1]}") from None
    return sum(found.values())


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if arguments:
        path = Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("cputime: give a log, or run as a deck's post under signoff", file=sys.stderr)
        return 1
    try:
        seconds = cpu_seconds(path.read_text())
    except (OSError, CpuTimeError) as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

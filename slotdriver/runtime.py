"""Each bench's CPU and each row's figure of two sign-off runs side by side, for doc/runtime.rst.

python3 -m slotdriver.runtime BEFORE AFTER --before-run "..." --after-run "..." rewrites the blocks
between the markers of doc/runtime.rst. BEFORE and AFTER are the build/signoff folders of the two
runs, each holding tx/ and clkmux/.
"""

import argparse
import csv
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

from . import datasheet, kit

DOCUMENT = kit.ROOT / "doc" / "runtime.rst"
CONFIGURATIONS = ("tx", "clkmux")
CORNERS = ("typ", "slow", "cold", "fast")
CPU = re.compile(r"^cpu_s\s*=\s*(\S+)\s*$", re.MULTILINE)
MARKERS = {"cpu": (".. cpu begin", ".. cpu end"), "rows": (".. rows begin", ".. rows end")}


class RuntimeTableError(RuntimeError):
    pass


def _cpu_of_log(path):
    """The last cpu_s a bench printed in one run's log."""
    found = CPU.findall(Path(path).read_text(errors="replace"))
    if not found:
        raise RuntimeTableError(f"{path}: the run printed no cpu_s")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise RuntimeTableError(f"{path}: unparsed cpu_s {found[-1]!r}") from None
    if not math.isfinite(seconds) or seconds < 0:
        raise RuntimeTableError(f"{path}: cpu_s {found[-1]} is not a CPU time")
    return seconds


def bench_cpu(folder):
    """{(bench, point): CPU seconds} of every bench run under folder/spec (point: corner or typ_sample_N)."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise RuntimeTableError(f"{folder}: no spec folder, so the run made no bench runs")
    found = {}
    for point in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        logs = [point / name for name in ("command.log", "post.log") if (point / name).is_file()]
        if not logs:
            raise RuntimeTableError(f"{point}: no command.log, or post.log of a deck")
        found[(point.parent.name, point.name)] = _cpu_of_log(logs[0])
    if not found:
        raise RuntimeTableError(f"{spec}: no bench runs")
    return found


def fault_cpu(folder):
    """{fault: CPU seconds of its reruns} under folder/faults; a fault without bench runs counts 0."""
    faults = Path(folder) / "faults"
    if not faults.is_dir():
        raise RuntimeTableError(f"{folder}: no faults folder, so the run planted no fault")
    found = {}
    for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
        spec = fault / "run" / "spec"
        found[fault.name] = sum(bench_cpu(fault / "run").values()) if spec.is_dir() else 0.0
    return found


def row_values(folder):
    """{(row, where): value} from the values file of a run's spec table."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise RuntimeTableError(f"{path}: no such values file")
    values = {}
    with path.open(newline="") as stream:
        for number, entry in enumerate(csv.DictReader(stream), start=2):
            try:
                values[(entry["row"], entry["where"])] = float(entry["value"])
            except (KeyError, TypeError, ValueError):
                raise RuntimeTableError(f"{path}:{number}: unparsed line {entry!r}") from None
    if not values:
        raise RuntimeTableError(f"{path}: no rows")
    return values


def _point_order(point):
    corner, _, sample = point.partition("_sample_")
    rank = CORNERS.index(corner) if corner in CORNERS else len(CORNERS)
    return rank, int(sample) if sample.isdigit() else 0, point


def _list_table(headings, lines, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for line in [headings, *lines]:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text)


def _seconds(value):
    return "" if value is None else f"{value:.0f}"


def cpu_table(before, after):
    """List table of each bench's CPU seconds at each corner or sample, the mismatch samples summed."""
    grouped = defaultdict(lambda: [0.0, 0.0, 0, 0])
    for side, runs in enumerate((before, after)):
        for (configuration, bench, point), seconds in runs.items():
            label = "samples" if "_sample_" in point else point
            entry = grouped[(configuration, bench, label)]
            entry[side] += seconds
            entry[side + 2] += 1
    keys = sorted(grouped, key=lambda key: (CONFIGURATIONS.index(key[0]) if key[0] in CONFIGURATIONS else 9,
                                             key[1], _point_order(key[2])))
    lines = []
    for configuration, bench, label in keys:
        first, second, first_count, second_count = grouped[(configuration, bench, label)]
        if label == "samples":
            label = f"{max(first_count, second_count)} samples"
        lines.append((f"{configuration}: {bench}", label, _seconds(first if first_count else None),
                      _seconds(second if second_count else None)))
    totals = [sum(runs.values()) / 60 for runs in (before, after)]
    lines.append(("every bench run", "", f"{totals[0]:.1f} min", f"{totals[1]:.1f} min"))
    return _list_table(("Bench", "Corner", "Before (CPU s)", "After (CPU s)"), lines, (30, 20, 25, 25))


def _figure(value):
    return "" if value is None else f"{value:.6g}"


def rows_table(before, after):
    """List table of every row's figure at each corner of both runs, with their difference."""
    keys = sorted(set(before) | set(after), key=lambda key: (key[0], _point_order(key[1])))
    lines = []
    for row, where in keys:
        first, second = before.get((row, where)), after.get((row, where))
        change = "" if first is None or second is None else f"{second - first:+.4g}"
        lines.append((row, where, _figure(first), _figure(second), change))
    return _list_table(("Row", "Where", "Before", "After", "Change"), lines, (30, 18, 17, 17, 18))


def collect(folder):
    """Bench CPU, fault CPU and row values of both configurations of one run."""
    cpu, faults, rows = {}, {}, {}
    for configuration in CONFIGURATIONS:
        where = Path(folder) / configuration
        cpu |= {(configuration, bench, point): seconds for (bench, point), seconds in bench_cpu(where).items()}
        faults |= {(configuration, name): seconds for name, seconds in fault_cpu(where).items()}
        rows |= {(f"{configuration}: {row}", point): value for (row, point), value in row_values(where).items()}
    return cpu, faults, rows


def fault_lines(before, after):
    lines = [(f"{configuration}: {name}", _seconds(before.get((configuration, name))), _seconds(after.get((configuration, name))))
             for configuration, name in sorted(set(before) | set(after))]
    return _list_table(("Fault", "Before (CPU s)", "After (CPU s)"), lines, (40, 30, 30))


def replace_block(text, name, body, source):
    try:
        return datasheet.between(text, f".. generated by {source}\n\n{body}", *MARKERS[name])
    except datasheet.DatasheetError as problem:
        raise RuntimeTableError(f"the document {problem}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("before", help="build/signoff folder of the earlier run")
    parser.add_argument("after", help="build/signoff folder of the later run")
    parser.add_argument("--document", default=str(DOCUMENT))
    options = parser.parse_args(argv)
    try:
        before_cpu, before_faults, before_rows = collect(options.before)
        after_cpu, after_faults, after_rows = collect(options.after)
        document = Path(options.document)
        text = document.read_text()
        source = "python3 -m slotdriver.runtime from the two runs named above"
        text = replace_block(text, "cpu", cpu_table(before_cpu, after_cpu) + "\n\n" +
                             fault_lines(before_faults, after_faults), source)
        text = replace_block(text, "rows", rows_table(before_rows, after_rows), source)
    except (OSError, RuntimeTableError) as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    document.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The datasheet's table of specification rows, from the values file of a sign-off run.

python3 -m slotdriver.datasheet build/signoff/tx/.../values.csv --run "clean-clone sign-off run of 1234abc"
rewrites the block between the two markers of doc/datasheet.rst.
"""

import argparse
import csv
import math
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

from . import kit

DATASHEET = kit.ROOT / "doc" / "datasheet.rst"
CONFIGURATION = kit.ROOT / "signoff" / "tx.toml"
BEGIN = ".. rows begin"
END = ".. rows end"
CORNERS = ("typ", "slow", "cold", "fast")
HEADINGS = ("Row", "Limit", "Typical", "Slow", "Cold", "Fast", "From", "Bench")

# What each bench simulates; every bench that holds clkmux takes its extracted netlist
EXTRACTED = "schematic, clkmux extracted"
MODEL = "model, parameters from the schematic with clkmux extracted"
SOURCES = {"lane": EXTRACTED, "lane20": EXTRACTED, "handoff": EXTRACTED, "trim": EXTRACTED, "dccmc": EXTRACTED,
           "deemph": "schematic", "rloss": "schematic",
           "logic": "RTL on the model", "reset": "RTL", "flow": "routed layout, the flow's extraction"}
# Figures of the lane bench's model part, and the comparison of its eye with the transistors'
MODEL_FIGURES = {"lane.cal_cycles", "lane.margin_ui", "lane.drift_evenodd_ps"}
AGAINST_MODEL = "model against the schematic, clkmux extracted"


class DatasheetError(RuntimeError):
    pass


def rows(configuration=CONFIGURATION):
    """Every [[spec]] row of the configuration and the files it includes, in their order."""
    found = []

    def read(path):
        data = tomllib.loads(Path(path).read_text())
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            read(kit.ROOT / name)
        found.extend(data.get("spec", []))

    read(configuration)
    return found


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    text = " and ".join(parts) or "printed"
    if row.get("statistic"):
        text = f"{row['statistic']} {text}"
    return f"{text} (stretch)" if row.get("stretch") else text


def values(path):
    """Values of each row at each corner from the run's values.csv: {row: {corner: [(value, source)]}}."""
    table = defaultdict(lambda: defaultdict(list))
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "netlist"} - set(reader.fieldnames or ())
        if missing:
            raise DatasheetError(f"{path}: no column {', '.join(sorted(missing))}")
        for number, line in enumerate(reader, start=2):
            corner = (line["where"] or "").replace(",", " ").split()[0] if line["where"] else ""
            if corner not in CORNERS:
                raise DatasheetError(f"{path}, line {number}: unknown corner in {line['where']!r}")
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}, line {number}: value {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}, line {number}: value {line['value']!r} is not finite")
            statistic = "sigma" in line["where"]
            table[line["row"]][corner].append((value, "sigma" if statistic else line["netlist"]))
    return table


def cell(row, found):
    """One corner's figure: the worst sample against the limit where the row holds several."""
    if not found:
        return ""
    numbers = [value for value, _ in found]
    if found[0][1] == "sigma":
        return f"{numbers[0]:.3g} (sigma of {row.get('samples', 'the')} samples)"
    if row.get("statistic") == "sigma" and len(numbers) > 1:
        mean = sum(numbers) / len(numbers)
        worst = math.sqrt(sum((value - mean) ** 2 for value in numbers) / (len(numbers) - 1))
        return f"{worst:.3g} (sigma of {len(numbers)})"
    if "min" not in row and "max" not in row and len(numbers) > 1:
        return f"{min(numbers):.4g} to {max(numbers):.4g} ({len(numbers)} samples)"
    worst = min(numbers) if "min" in row else max(numbers)
    text = f"{worst:.4g}"
    return f"{text} (worst of {len(numbers)})" if len(numbers) > 1 else text


def table(spec_rows, found):
    lines = []
    for row in spec_rows:
        measured = found.get(row["name"], {})
        bench = row["figure"].split(".")[0]
        if row["figure"].endswith(".model_eye_error_pct"):
            source = AGAINST_MODEL
        else:
            source = MODEL if row["figure"] in MODEL_FIGURES else SOURCES.get(bench, bench)
        name = f"{row['name']}: {row['about']}" if row.get("about") else row["name"]
        lines.append((name, limit_text(row), *(cell(row, measured.get(corner, [])) for corner in CORNERS),
                      source if measured else "not measured, signoff/pending", bench))
    return lines


def rst_table(lines, run):
    body = [f".. generated by python3 -m slotdriver.datasheet from the values of the {run}; not edited by hand",
            "", ".. list-table::", "   :header-rows: 1", ""]
    for line in [HEADINGS, *lines]:
        body.append(f"   * - {line[0]}")
        body.extend(f"     - {text}".rstrip() for text in line[1:])
    return "\n".join(body)


def between(text, block, begin=BEGIN, end=END):
    """The text with what lies between its one begin marker and its one end marker replaced by block."""
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DatasheetError(f"needs one '{begin}' line and one '{end}' line after it")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{begin}\n\n{block}\n\n{end}{tail}"


def rewrite(datasheet, block):
    try:
        text = between(Path(datasheet).read_text(), block)
    except DatasheetError as problem:
        raise DatasheetError(f"{datasheet}: {problem}") from None
    Path(datasheet).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", help="values.csv of a whole sign-off run of signoff/tx.toml")
    parser.add_argument("--run", required=True, help="name of the run, as the table's note gives it")
    parser.add_argument("--datasheet", default=str(DATASHEET))
    options = parser.parse_args(argv)
    try:
        spec_rows = rows()
        found = values(options.values)
        unknown = sorted(set(found) - {row["name"] for row in spec_rows})
        if unknown:
            raise DatasheetError(f"the values name rows that no configuration holds: {', '.join(unknown)}")
        rewrite(options.datasheet, rst_table(table(spec_rows, found), options.run))
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as problem:
        print(f"datasheet: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Logic bench: tx_logic's duty calibration closed around the real-number model, self-checking."""

import argparse
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from . import calibrate, kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Comparator offsets that must calibrate, and the one that must not
OFFSETS_MV = (0.0, 1.4, -1.4, 5.0, -5.0, 10.0, -10.0)
LARGE_OFFSET_MV = 25.0
DUTIES = (0.42, 0.50, 0.58)

# Incoming clocks tried for a null past a rail, from 25 % down in 1 % steps, and how far past it must lie
PAST_RAIL_DUTIES = tuple(round(0.25 - 0.01 * step, 2) for step in range(16))
RAIL_MARGIN = 20

# Calibrated code within one code of the model's null
TOLERANCE = 1.0


@dataclass
class Case:
    name: str
    duty: float
    offset_mv: float
    succeeds: bool
    past_rail: bool = False


def rail_distance(null):
    """Codes from the null to the nearer rail, negative when the null lies past a rail."""
    return min(null - calibrate.LOWEST, calibrate.HIGHEST - null)


def past_rail_duty(table42, table58, sensor):
    """Highest incoming duty, 25 % or below, whose null lies RAIL_MARGIN codes past a rail (else 25 %)."""
    for duty in PAST_RAIL_DUTIES:
        table = calibrate.table_for_duty(table42, table58, duty)
        if -rail_distance(calibrate.null_code(table, sensor)) >= RAIL_MARGIN:
            return duty
    return PAST_RAIL_DUTIES[0]


def cases(past_rail=PAST_RAIL_DUTIES[0]):
    found = []
    for duty in DUTIES:
        for offset in OFFSETS_MV:
            found.append(Case(f"duty{duty * 100:.0f}-offset{offset:+g}", duty, offset, True))
    for duty in DUTIES:
        for offset in (LARGE_OFFSET_MV, -LARGE_OFFSET_MV):
            found.append(Case(f"duty{duty * 100:.0f}-offset{offset:+g}", duty, offset, False))
    found.append(Case(f"duty{past_rail * 100:.0f}-offset+0", past_rail, 0.0, False, True))
    return found


def judge(case, result, null):
    """Reasons a case failed, empty when it held."""
    problems = []
    if case.succeeds:
        if not result.done or result.fail:
            problems.append("no DCC_DONE")
        if result.cycles > calibrate.TIMEOUT:
            problems.append(f"{result.cycles} word clocks")
        if abs(result.code - null) > TOLERANCE:
            problems.append(f"code {result.code} is {result.code - null:+.2f} from the null {null:.2f}")
        return problems

    if result.done or not result.fail:
        problems.append(f"calibrated at code {result.code} where DCC_FAIL was expected")
    if result.cycles != calibrate.FAILED_CYCLES:
        problems.append(f"{result.cycles} word clocks where {calibrate.FAILED_CYCLES} was expected")
    if null < calibrate.LOWEST:
        parked = 1
    elif null > calibrate.HIGHEST:
        parked = calibrate.HIGHEST
    else:
        parked = None
    if parked is not None and result.code != parked:
        problems.append(f"code parked at {result.code}, not at the rail code {parked}")
    if parked is None and abs(result.code - null) > TOLERANCE:
        problems.append(f"code parked at {result.code}, {result.code - null:+.2f} from the null {null:.2f}")
    return problems


def run_cases(folder, table42, table58, sensor, selected=None):
    """Run every case; return (case, result, null, problems) for each, result None where the run failed."""
    folder = Path(folder)
    outcome = []
    for case in selected or cases(past_rail_duty(table42, table58, sensor)):
        table = calibrate.table_for_duty(table42, table58, case.duty)
        null = calibrate.null_code(table, sensor)
        problems = []
        if case.past_rail and -rail_distance(null) < RAIL_MARGIN:
            problems.append(f"null {null:.1f} lies less than {RAIL_MARGIN} codes past a rail")
        try:
            result = calibrate.run(folder, table, sensor, sensor["offset_mv"] + case.offset_mv)
        except calibrate.CalibrationError as error:
            result = None
            problems.append(str(error))
        if (folder / "dcc_top.log").is_file():
            shutil.move(folder / "dcc_top.log", folder / f"{case.name}.log")
        if result is not None:
            problems += judge(case, result, null)
        outcome.append((case, result, null, problems))
    return outcome


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", default=str(CASES), help="folder of the typical tables and sensor file")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR/logic or build/run/logic)")
    options = parser.parse_args(argv)

    folder = kit.run_folder("logic", options.out)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    try:
        cases_folder = Path(options.cases)
        table42 = calibrate.load_table(cases_folder / "dcc_table_42.txt")
        table58 = calibrate.load_table(cases_folder / "dcc_table_58.txt")
        sensor = calibrate.load_sensor(cases_folder / "dcc_sensor_typ.txt")
        outcome = run_cases(folder, table42, table58, sensor)
    except (calibrate.CalibrationError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    failures = 0
    for case, result, null, problems in outcome:
        verdict = "FAIL" if problems else "ok"
        if result is None:
            print(f"{case.name:22s} null {null:7.2f}  no result  {verdict}")
        else:
            print(f"{case.name:22s} null {null:7.2f}  code {result.code:3d}  cycles {result.cycles:4d}  "
                  f"done {int(result.done)} fail {int(result.fail)}  evenodd {result.evenodd_ps:7.2f} ps  {verdict}")
        if problems:
            failures += 1
            print(f"logic: case {case.name} failed: {'; '.join(problems)}", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"cases = {len(outcome)}")
    print(f"cpu_s = {kit.cpu_seconds():.1f}")

    # A model that did not run is a failed simulation, not only a failed case
    return 1 if any(result is None for _, result, _, _ in outcome) else 0


if __name__ == "__main__":
    sys.exit(main())

"""Logic bench: tx_logic's duty calibration closed around the real-number model, self-checking."""

import argparse
import re
import shutil
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from scipy.stats import beta

from . import calibrate, comparator, kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SEARCH_RTL = ROOT / "rtl" / "dccsearch.sv"
TRACK_RTL = ROOT / "rtl" / "dcctrack.sv"
TOP_RTL = ROOT / "rtl" / "tx_logic.sv"

# Corners whose tables the bench runs, and the duties at each
CORNERS = ("typ", "fast")
DUTIES = (0.42, 0.50, 0.58)

# Comparator offsets that must calibrate
OFFSETS_MV = (0.0, 1.4, -1.4, 5.0, -5.0, 10.0, -10.0)

# Noisy runs: each condition that must calibrate gets RUNS, the three worst get WORST_RUNS, and the
# upper end of the two-sided 95 % interval of their false-fail rate must stay under BOUND (at most 3
# of 1000). A 40-run condition may hold one false DCC_FAIL.
RUNS = 40
WORST_RUNS = 1000
WORST = (("fast", 0.42), ("fast", 0.58), ("typ", 0.50))
BOUND = 0.01
CONFIDENCE = 0.95
FEW_RUNS_FAILS = 1
# Seeds of one condition lie in a block of their own
SEED_BLOCK = 10000

# The must-fail offset spreads the two searches this many codes past the logic's spread limit
SPREAD_MARGIN = 4
OFFSET_GRID_MV = 0.5

# Incoming clocks tried for a null past a rail, from 25 % down in 1 % steps, and how far past it must lie
PAST_RAIL_DUTIES = tuple(round(0.25 - 0.01 * step, 2) for step in range(16))
RAIL_MARGIN = 20

# Calibrated code within one code of the model's null; noisy codes further than FAR are counted
TOLERANCE = 1.0
FAR = 1.5

# A comparator stuck low decides the CHOP-low search to code 0 and the CHOP-high one to 255
STUCK_PARK = 128

# Tracking cases, on the lane's 42 % clock. The code must stay within NULL_LIMIT codes of the null for
# TRACK_CYCLES word clocks at the bench's noise, and the even/odd within the evenodd_drift row's 16 ps
# through a ramp of RAMP_CYCLES word clocks each way.
TRACK_DUTY = 0.42
TRACK_CYCLES = 100_000
RAMP_CYCLES = 50_000
NULL_LIMIT = 1.0
EVENODD_LIMIT_PS = 16.0
# Hot and cold ends of the ramp: the slow corner's process and supply at 105 C and at -40 C
RAMP_ENDS = (("slow", "cold"),)
# A stuck comparator walks one step an interval (256 word clocks) to the reach of 27 codes and stops;
# with the threshold search it fails that search about 250 word clocks after DCC_DONE
STUCK_CYCLES = 12_000
STUCK_SEARCH_CYCLES = 1_000
# A restart 2000 word clocks into tracking, and 2000 more after its fresh DCC_DONE
RESTART_AFTER = 2_000
RESTART_CYCLES = 2_000
# Tracking load three codes off the null, then 16 intervals for three steps
LOAD_DISTANCE = 3
LOAD_CYCLES = 4_096

# Mode changes: register writes at given word clocks. Each case runs MODE_CYCLES word clocks after its
# first result, long enough for a restart's whole calibration and a walk of three codes after it.
MODE_CYCLES = 6_000
MODE_OFFSET_MV = 10.0
# Tracking off for 1100 word clocks while the null moves 5 codes, then 20,000 word clocks on (DR34)
OFF_CYCLES = 1_100
OFF_AFTER = 500
NULL_MOVE = 5
OFF_RUN_CYCLES = 20_000
# A DCC override held 300 word clocks, 50 codes from the null (DR35)
OVERRIDE_CYCLES = 300
OVERRIDE_AWAY = 50
# The threshold override of the DR36 sequence, cleared 2000 word clocks after DCC_DONE
THRESHOLD_OVERRIDE_CODE = 8
CLEAR_AFTER = 2_000
# Writes during the settle count, and a tracking load well after the threshold search
SETTLE_WRITE = 20
LOAD_AFTER = 1_000
# The interval the walk writes, in units of 4 word clocks
WALK_INTERVAL = 16
WALK_CORNER = "typ"
# Word clocks into a state at which the walk's first write lands
WALK_INTO = 2
# A restart this many word clocks before an undisturbed DCC_DONE starts a settle count that ends on
# the edge where the abandoned search would finish
RESTART_LEAD = 258
# State numbers in the trace, in the order of each state machine's enum
SEQUENCER_SETTLING = 0
SEARCH_STAGES = {"search": (1,), "confirm": (2, 3)}
TRACKER_STATES = {"threshold-settle": 1, "threshold-search": 2, "waiting": 3, "asking-up": 4, "asking-down": 5}


@dataclass
class Case:
    name: str
    duty: float
    offset_mv: float
    succeeds: bool
    past_rail: bool = False
    corner: str = "typ"
    stuck: int | None = None


@dataclass
class Condition:
    """A case run many times with comparator noise, each run with its own seed."""
    case: Case
    runs: int
    seed: int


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


def rtl_parameter(name, source):
    found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", Path(source).read_text())
    if len(found) != 1:
        raise calibrate.CalibrationError(f"{source}: {name} is given {len(found)} times, once is expected")
    return int(found[0])


def spread_limit(source=SEARCH_RTL):
    """The search's LARGEST_SPREAD, read from its RTL so that the bench and the logic share one value."""
    return rtl_parameter("LARGEST_SPREAD", source)


def track_reach(source=TRACK_RTL):
    """The tracking's TRACK_REACH, read from its RTL."""
    return rtl_parameter("TRACK_REACH", source)


def step_wait(source=TOP_RTL):
    """The settle before a decision, STEP_WAIT of tx_logic, read from its RTL."""
    return rtl_parameter("STEP_WAIT", source)


def search_nulls(table, sensor, offset_mv):
    """Nulls of the CHOP-low and CHOP-high searches with this total comparator offset."""
    return (calibrate.null_code(table, dict(sensor, zero_mv=sensor["zero_mv"] + offset_mv)),
            calibrate.null_code(table, dict(sensor, zero_mv=sensor["zero_mv"] - offset_mv)))


def chopped_spread(table, sensor, offset_mv):
    """Codes between the nulls of the CHOP-low and CHOP-high searches with this total comparator offset."""
    low, high = search_nulls(table, sensor, offset_mv)
    return abs(high - low)


def must_fail_offset(tables, limit, margin=SPREAD_MARGIN):
    """Least offset on a 0.5 mV grid, added to each sensor's own, whose spread exceeds the limit by
    `margin` codes, of either sign, on every (table, sensor) pair given."""
    steps = 0
    while steps * OFFSET_GRID_MV <= 200.0:
        offset = steps * OFFSET_GRID_MV
        if all(chopped_spread(table, sensor, sensor["offset_mv"] + sign * offset) >= limit + margin
               for table, sensor in tables for sign in (1, -1)):
            return offset
        steps += 1
    raise calibrate.CalibrationError(f"no offset up to 200 mV spreads the searches {limit + margin} codes")


def upper_bound(failures, runs, confidence=CONFIDENCE):
    """Upper end of the two-sided Clopper-Pearson interval of a rate seen `failures` times in `runs`."""
    if runs < 1 or not 0 <= failures <= runs:
        raise ValueError(f"{failures} failures in {runs} runs")
    if failures == runs:
        return 1.0
    return float(beta.ppf(1 - (1 - confidence) / 2, failures + 1, runs - failures))


def cases(past_rail=None, fail_offset=None, corner="typ"):
    """Every noiseless case of one corner's tables."""
    past_rail = PAST_RAIL_DUTIES[0] if past_rail is None else past_rail
    fail_offset = 25.0 if fail_offset is None else fail_offset
    found = []
    for duty in DUTIES:
        for offset in OFFSETS_MV:
            found.append(Case(f"{corner}-duty{duty * 100:.0f}-offset{offset:+g}", duty, offset, True, corner=corner))
    for duty in DUTIES:
        for offset in (fail_offset, -fail_offset):
            found.append(Case(f"{corner}-duty{duty * 100:.0f}-offset{offset:+g}", duty, offset, False, corner=corner))
    found.append(Case(f"{corner}-duty{past_rail * 100:.0f}-offset+0", past_rail, 0.0, False, True, corner=corner))
    for level in (0, 1):
        found.append(Case(f"{corner}-stuck{'high' if level else 'low'}", DUTIES[0], 0.0, False, corner=corner,
                          stuck=level))
    return found


def conditions(noiseless):
    """The noisy conditions: every case but the stuck ones, run RUNS or WORST_RUNS times."""
    found = []
    for index, case in enumerate(noiseless):
        if case.stuck is not None:
            continue
        worst = case.succeeds and case.offset_mv == 0 and (case.corner, case.duty) in WORST
        found.append(Condition(case, WORST_RUNS if worst else RUNS, (index + 1) * SEED_BLOCK + 1))
    return found


def parked_mean(result):
    """The code the logic parks at: the rounded mean of the last attempt's two search codes, never 0."""
    return max(1, (result.low + result.high + 1) // 2)


def judge(case, result, null, nulls=None):
    """Reasons a case failed, empty when it held.

    `nulls` are the two searches' own nulls. A case that must fail with its null inside the range
    parks at the mean of its last two codes, each within a code of its own null. The mean itself can
    lie over a code from the null, since the chopped mean on a bent code law is off by up to a code at
    the must-fail offset.
    """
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
    if case.stuck is not None:
        parked = STUCK_PARK
    elif null < calibrate.LOWEST:
        parked = 1
    elif null > calibrate.HIGHEST:
        parked = calibrate.HIGHEST
    else:
        parked = None
    if parked is not None and result.code != parked:
        problems.append(f"code parked at {result.code}, not at {parked}")
    if parked is None:
        if result.code != parked_mean(result):
            problems.append(f"code parked at {result.code}, not at the mean of the last codes {result.low} and "
                            f"{result.high}")
        for name, code, own in zip(("CHOP-low", "CHOP-high"), (result.low, result.high), nulls or ()):
            if abs(code + 0.5 - own) > TOLERANCE:
                problems.append(f"{name} search ended at {code}, its null is {own:.2f}")
    return problems


@dataclass
class Tally:
    runs: int
    false_fails: int
    rejected: int
    far: int
    most_cycles: int
    mean_cycles: float
    bound: float
    problems: list


def tally(condition, results, null):
    """Counts of a noisy condition and the reasons it failed, empty when it held."""
    case = condition.case
    runs = len(results)
    problems = []
    if runs != condition.runs:
        problems.append(f"{runs} results of {condition.runs} runs")
    rejected = sum(result.rejected for result in results)
    cycles = [result.cycles for result in results]
    if case.succeeds:
        false_fails = sum(1 for result in results if not result.done)
        far = sum(1 for result in results if result.done and abs(result.code - null) > FAR)
        bound = upper_bound(false_fails, runs) if runs else 1.0
        if runs >= WORST_RUNS and bound >= BOUND:
            problems.append(f"{false_fails} false DCC_FAIL in {runs} runs, bound {100 * bound:.2f} %")
        if runs < WORST_RUNS and false_fails > FEW_RUNS_FAILS:
            problems.append(f"{false_fails} false DCC_FAIL in {runs} runs")
    else:
        false_fails, far, bound = 0, 0, 0.0
        calibrated = [result for result in results if result.done or result.cycles != calibrate.FAILED_CYCLES]
        if calibrated:
            problems.append(f"{len(calibrated)} of {runs} runs calibrated where DCC_FAIL was expected")
        if case.past_rail:
            parked = 1 if null < calibrate.LOWEST else calibrate.HIGHEST
            if any(result.code != parked for result in results):
                problems.append(f"a run parked off the rail code {parked}")
        elif any(result.code != parked_mean(result) for result in results):
            problems.append("a run parked off the mean of its last two codes")
    return Tally(runs, false_fails, rejected, far, max(cycles, default=0),
                 sum(cycles) / runs if runs else 0.0, bound, problems)


def load_corner(folder, corner):
    names = calibrate.case_files(corner)
    return (calibrate.load_table(Path(folder) / names["table42"]), calibrate.load_table(Path(folder) / names["table58"]),
            calibrate.load_sensor(Path(folder) / names["sensor"]))


def plan(cases_folder, limit):
    """Tables and sensor of each corner, the must-fail offset and every noiseless case."""
    loaded = {corner: load_corner(cases_folder, corner) for corner in CORNERS}
    tables = [(calibrate.table_for_duty(table42, table58, duty), sensor)
              for table42, table58, sensor in loaded.values() for duty in DUTIES]
    fail_offset = must_fail_offset(tables, limit)
    noiseless = []
    for corner, (table42, table58, sensor) in loaded.items():
        noiseless += cases(past_rail_duty(table42, table58, sensor), fail_offset, corner)
    return loaded, fail_offset, noiseless


def case_table(loaded, case):
    table42, table58, sensor = loaded[case.corner]
    table = calibrate.table_for_duty(table42, table58, case.duty)
    return table, sensor, calibrate.null_code(table, sensor)


def run_case(folder, loaded, case, simulator):
    """One noiseless run of a case; returns (result, null, problems), result None where the run failed."""
    table, sensor, null = case_table(loaded, case)
    problems = []
    if case.past_rail and -rail_distance(null) < RAIL_MARGIN:
        problems.append(f"null {null:.1f} lies less than {RAIL_MARGIN} codes past a rail")
    try:
        result = calibrate.run(folder, table, sensor, sensor["offset_mv"] + case.offset_mv, simulator=simulator,
                               stuck=case.stuck)
    except calibrate.CalibrationError as error:
        return None, null, problems + [str(error)]
    if (Path(folder) / "dcc_top.log").is_file():
        shutil.move(Path(folder) / "dcc_top.log", Path(folder) / f"{case.name}-{simulator}.log")
    nulls = search_nulls(table, sensor, sensor["offset_mv"] + case.offset_mv)
    return result, null, problems + judge(case, result, null, nulls)


def run_cases(folder, loaded, noiseless):
    """Every noiseless case in Icarus and in Verilator, which must agree; (case, result, null, problems)."""
    outcome = []
    for case in noiseless:
        icarus, null, problems = run_case(Path(folder) / "icarus", loaded, case, "icarus")
        verilator, _, other = run_case(Path(folder) / "verilator", loaded, case, "verilator")
        problems += [f"Verilator: {problem}" for problem in other if problem not in problems]
        if icarus is not None and verilator is not None and \
                (icarus.code, icarus.cycles, icarus.done) != (verilator.code, verilator.cycles, verilator.done):
            problems.append(f"Icarus gives code {icarus.code} in {icarus.cycles} word clocks, Verilator code "
                            f"{verilator.code} in {verilator.cycles}")
        outcome.append((case, icarus if icarus is not None else verilator, null, problems))
    return outcome


def run_conditions(folder, loaded, noisy, noise_mv, slow_noise_mv=0.0):
    """Every noisy condition in Verilator; (condition, tally, null)."""
    outcome = []
    for condition in noisy:
        case = condition.case
        table, sensor, null = case_table(loaded, case)
        try:
            results = calibrate.run_many(Path(folder) / "verilator", table, sensor, sensor["offset_mv"] + case.offset_mv,
                                         condition.runs, condition.seed, noise_mv, simulator="verilator",
                                         slow_noise_mv=slow_noise_mv)
        except calibrate.CalibrationError as error:
            outcome.append((condition, None, null, [str(error)]))
            continue
        counts = tally(condition, results, null)
        outcome.append((condition, counts, null, counts.problems))
    return outcome


# Tracking cases

@dataclass
class TrackCase:
    """A run that goes on tracking after DCC_DONE. `kind` is hold, ramp, stuck, restart or load; noisy
    cases run at the bench's noise in Verilator, the others without noise in Icarus and Verilator."""
    name: str
    kind: str
    corner: str
    offset_mv: float
    noisy: bool
    cold: str | None = None
    stuck: int | None = None
    override: bool = False
    distance: int = 0
    seed: int = 1


def track_cases(reach_offset=None):
    reach_offset = comparator.offset_reach_mv() if reach_offset is None else reach_offset
    offsets = (0.0, reach_offset, -reach_offset)
    found = []
    for corner in CORNERS:
        for offset in offsets:
            found.append(TrackCase(f"hold-{corner}-offset{offset:+g}", "hold", corner, offset, True))
    for hot, cold in RAMP_ENDS:
        for offset in offsets:
            found.append(TrackCase(f"ramp-{hot}-{cold}-offset{offset:+g}", "ramp", hot, offset, True, cold=cold))
    for level in (0, 1):
        for override in (False, True):
            name = f"stuck{'high' if level else 'low'}-{'threshold-override' if override else 'threshold-search'}"
            found.append(TrackCase(name, "stuck", "typ", 0.0, False, stuck=level, override=override))
    for corner in CORNERS:
        found.append(TrackCase(f"restart-{corner}-offset{reach_offset:+g}", "restart", corner, reach_offset, False))
    for corner in CORNERS:
        for offset, distance in zip(offsets, (LOAD_DISTANCE, -LOAD_DISTANCE, LOAD_DISTANCE)):
            found.append(TrackCase(f"load{distance:+d}-{corner}-offset{offset:+g}", "load", corner, offset, False,
                                   distance=distance))
    # Each noisy case draws its own seeds, away from the calibration conditions' blocks
    for index, case in enumerate(found):
        case.seed = (100 + index) * SEED_BLOCK + 1
    return found


def track_corners():
    """Corners the tracking cases run on: the search's own and both ends of each ramp."""
    return tuple(dict.fromkeys([*CORNERS, *(corner for ends in RAMP_ENDS for corner in ends)]))


def load_thresholds(folder, corners=CORNERS):
    return {corner: calibrate.load_threshold(Path(folder) / calibrate.case_files(corner)["threshold"])
            for corner in corners}


def track_setup(loaded, thresholds, case):
    """(table, sensor, total offset, Tracking, null) of a tracking case."""
    table42, table58, sensor = loaded[case.corner]
    table = calibrate.table_for_duty(table42, table58, TRACK_DUTY)
    offset = sensor["offset_mv"] + case.offset_mv
    null = calibrate.null_code(table, sensor)
    rows = thresholds[case.corner]
    options = {"threshold": rows}
    if case.kind == "hold":
        options["cycles"] = TRACK_CYCLES
    elif case.kind == "ramp":
        cold42, cold58, cold_sensor = loaded[case.cold]
        options.update(cold_table=calibrate.table_for_duty(cold42, cold58, TRACK_DUTY), cold_sensor=cold_sensor,
                       ramp=RAMP_CYCLES)
    elif case.kind == "stuck":
        options.update(cycles=STUCK_CYCLES if case.override else STUCK_SEARCH_CYCLES, stuck_after=case.stuck)
        if case.override:
            options["threshold_override"] = calibrate.cancelling_threshold(rows, offset)
    elif case.kind == "restart":
        options.update(cycles=RESTART_CYCLES, restart_after=RESTART_AFTER)
    elif case.kind == "load":
        options.update(cycles=LOAD_CYCLES, load=round(null) + case.distance,
                       threshold_override=calibrate.cancelling_threshold(rows, offset))
    else:
        raise calibrate.CalibrationError(f"unknown tracking case kind {case.kind!r}")
    return table, sensor, offset, calibrate.Tracking(**options), null


def judge_track(case, result, null, reach):
    """Reasons a tracking case missed, empty when it held."""
    track = result.track
    if track is None:
        return ["no DCC_DONE, so no tracking"]
    problems = []
    if case.kind in ("hold", "ramp", "restart", "load"):
        if track.fail or not track.done:
            problems.append("DCC_FAIL raised while tracking")
        if not track.tracking:
            problems.append("tracking stopped")
    if case.kind == "hold" and track.null_distance > NULL_LIMIT:
        problems.append(f"code {track.null_distance:.2f} from the null")
    if case.kind == "hold" and 0 <= track.least_gap < 4 * track.interval:
        problems.append(f"two steps {track.least_gap} word clocks apart, the interval is {4 * track.interval}")
    if case.kind == "ramp" and track.worst_evenodd_ps > EVENODD_LIMIT_PS:
        problems.append(f"even/odd reached {track.worst_evenodd_ps:.2f} ps")
    if case.kind == "stuck":
        if not track.fail or track.done:
            problems.append("no DCC_FAIL")
        if track.code != track.accepted:
            problems.append(f"code {track.code} not parked at the accepted {track.accepted}")
        if track.excursion > reach + 1 or track.highest - track.lowest > reach + 1:
            problems.append(f"walked {track.excursion} codes, {track.lowest} to {track.highest}")
    if case.kind == "restart" and track.accepted != result.code:
        problems.append(f"the restart's search gave {track.accepted}, the first search {result.code}")
    if case.kind == "restart" and track.recalibration < 0:
        problems.append("no result after the restart")
    if case.kind == "load" and abs(track.code - track.null) > NULL_LIMIT:
        problems.append(f"settled at {track.code}, {track.code - track.null:+.2f} from the null")
    return problems


def run_track_case(folder, loaded, thresholds, case, noise_mv, slow_noise_mv, reach):
    """(result, null, misses, errors) of one tracking case; a tool or model error leaves result None."""
    table, sensor, offset, tracking, null = track_setup(loaded, thresholds, case)
    simulators = ("verilator",) if case.noisy else ("icarus", "verilator")
    results = {}
    for simulator in simulators:
        try:
            results[simulator] = calibrate.run(Path(folder) / simulator, table, sensor, offset, simulator=simulator,
                                               noise_mv=noise_mv if case.noisy else 0.0,
                                               slow_noise_mv=slow_noise_mv if case.noisy else 0.0,
                                               seed=case.seed, tracking=tracking)
        except calibrate.CalibrationError as error:
            return None, null, [], [f"{simulator}: {error}"]
    result = results["verilator"]
    misses = judge_track(case, result, null, reach)
    if "icarus" in results and results["icarus"].track != result.track:
        misses.append(f"Icarus tracks to {results['icarus'].track}, Verilator to {result.track}")
    return result, null, misses, []


def run_track_cases(folder, loaded, thresholds, noise_mv, slow_noise_mv, reach):
    return [(case,) + run_track_case(folder, loaded, thresholds, case, noise_mv, slow_noise_mv, reach)
            for case in track_cases()]



# Mode changes

@dataclass
class ModeCase:
    """Register writes at given word clocks. `recipe` names the writes, `expect` the end: tracking within
    a code of the null ("track"), DCC_FAIL with the code parked ("fail"), or either ("either"). A walk
    case's first write lands at reset-anchored word clock `at`, in the state `state`. A noisy case runs
    at the bench's comparator noise with its own seed, in Verilator alone."""
    name: str
    finding: str
    corner: str
    offset_mv: float
    recipe: str
    expect: str
    state: str = ""
    at: int = 0
    cycles: int = MODE_CYCLES
    stuck: int | None = None
    noisy: bool = False
    seed: int = 1


def mode_cases():
    """The mode-change cases of the design review's findings, each as written there."""
    found = []
    for corner in CORNERS:
        found += [
            ModeCase(f"off-window-{corner}", "DR34", corner, 0.0, "off-window", "track", cycles=OFF_RUN_CYCLES),
            ModeCase(f"override-after-done-{corner}", "DR35", corner, 0.0, "override-after-done", "track"),
            ModeCase(f"override-window-{corner}", "DR35", corner, 0.0, "override-window", "track"),
            ModeCase(f"threshold-override-cleared-{corner}", "DR36", corner, MODE_OFFSET_MV,
                     "threshold-override-cleared", "track", cycles=CLEAR_AFTER + MODE_CYCLES),
            ModeCase(f"reach-on-disable-{corner}", "DR38", corner, 0.0, "reach-on-disable", "fail",
                     cycles=STUCK_CYCLES, stuck=1),
            ModeCase(f"load-trim-found-{corner}", "DR40", corner, MODE_OFFSET_MV, "load-trim-found", "track"),
            ModeCase(f"load-none-null-{corner}", "DR40", corner, MODE_OFFSET_MV, "load-none-null", "track"),
            ModeCase(f"load-none-off-{corner}", "DR40", corner, 0.0, "load-none-off", "fail"),
        ]
    # The same sequences again at the bench's noise, each with seeds away from the other cases' blocks
    found += [replace(case, name=f"{case.name}-noisy", noisy=True, seed=(200 + index) * SEED_BLOCK + 1)
              for index, case in enumerate(found)]
    return found


WALK_WRITES = ("track-off", "dcc-override", "threshold-override", "threshold-override-window", "restart",
               "load-null", "load-off", "interval", "read-only")


def walk_cases(points, first_done=None):
    """A case for every write of WALK_WRITES landing in every state of `points` ({state: word clock}),
    and a restart RESTART_LEAD word clocks before the undisturbed run's DCC_DONE."""
    found = []
    for state, cycle in points.items():
        for recipe in WALK_WRITES:
            before_trim = state not in ("waiting", "asking-up", "asking-down")
            expect = "either" if recipe == "load-off" and before_trim else "track"
            found.append(ModeCase(f"{recipe}-in-{state}", "walk", WALK_CORNER, MODE_OFFSET_MV, recipe, expect,
                                  state=state, at=cycle))
    if first_done is not None:
        found.append(ModeCase("restart-at-search-end", "walk", WALK_CORNER, MODE_OFFSET_MV, "restart", "track",
                              state="search-end", at=first_done - RESTART_LEAD))
    return found


TRACE_ROW = re.compile(r"^trace (\d+) code \d+ evenodd \S+ chop ([01]) cmp [01xz] sequencer (\d+) search (\d+) "
                       r"tracker (\d+)\s*$", re.MULTILINE)


class WalkMiss(Exception):
    """The undisturbed run that places the walk's writes did not show every state: a failure of the
    logic, listed as a miss, where CalibrationError is a failure of the tools or the model."""


def walk_points(trace_text):
    """First word clock of each state of calibration and tracking in a traced run, plus WALK_INTO."""
    rows = [tuple(map(int, row)) for row in TRACE_ROW.findall(trace_text)]
    if not rows:
        raise calibrate.CalibrationError("the walk's traced run printed no trace lines")
    tests = {"settle": lambda chop, sequencer, search, tracker: sequencer == SEQUENCER_SETTLING}
    for chop, label in ((0, "low"), (1, "high")):
        for stage, numbers in SEARCH_STAGES.items():
            tests[f"{stage}-{label}"] = (lambda chop_wanted, numbers: lambda chop, sequencer, search, tracker:
                                         chop == chop_wanted and search in numbers and tracker == 0)(chop, numbers)
    for state, number in TRACKER_STATES.items():
        tests[state] = (lambda wanted: lambda chop, sequencer, search, tracker: tracker == wanted)(number)
    points = {}
    for state, test in tests.items():
        first = next((cycle for cycle, *rest in rows if test(*rest)), None)
        if first is None:
            raise WalkMiss(f"the undisturbed run never shows the state {state}, so no write was placed in it")
        points[state] = first + WALK_INTO
    return points


def far_code(null):
    return min(254, max(1, round(null) + OVERRIDE_AWAY))


def null_move_ps(table, sensor, codes):
    """Shift of every code's even/odd that moves the null by `codes`, from the table's local slope."""
    here = round(calibrate.null_code(table, sensor))
    return -(calibrate.evenodd_at(table, here + codes) - calibrate.evenodd_at(table, here))


def mode_schedule(case, table, sensor, rows, offset, first_fail=None):
    """The case's register writes and duty steps."""
    write, step = calibrate.write, calibrate.duty_step
    running, null = calibrate.CONTROL_RUNNING, calibrate.null_code(table, sensor)
    cancel = calibrate.cancelling_threshold(rows, offset)
    recipe, at = case.recipe, case.at
    if recipe == "off-window":
        return (write("done", OFF_AFTER, calibrate.CONTROL, calibrate.DRIVER_BIT),
                step("done", OFF_AFTER + OFF_CYCLES // 2, null_move_ps(table, sensor, NULL_MOVE)),
                write("done", OFF_AFTER + OFF_CYCLES, calibrate.CONTROL, running))
    if recipe == "override-after-done":
        return (write("done", 1, calibrate.CONTROL, running | calibrate.OVERRIDE_BIT),
                write("done", 1 + OVERRIDE_CYCLES, calibrate.CONTROL, running))
    if recipe == "override-window":
        return (write("done", LOAD_AFTER, calibrate.OVERRIDE, far_code(null)),
                write("done", LOAD_AFTER + 1, calibrate.CONTROL, running | calibrate.OVERRIDE_BIT),
                write("done", LOAD_AFTER + 1 + OVERRIDE_CYCLES, calibrate.CONTROL, running))
    if recipe == "threshold-override-cleared":
        return (write("reset", SETTLE_WRITE, calibrate.THRESHOLD_OVERRIDE, THRESHOLD_OVERRIDE_CODE),
                write("reset", SETTLE_WRITE + 1, calibrate.CONTROL, running | calibrate.THRESHOLD_OVERRIDE_BIT),
                write("done", CLEAR_AFTER, calibrate.CONTROL, running))
    if recipe == "reach-on-disable":
        held = running | calibrate.THRESHOLD_OVERRIDE_BIT
        events = (write("reset", SETTLE_WRITE, calibrate.THRESHOLD_OVERRIDE, cancel),
                  write("reset", SETTLE_WRITE + 1, calibrate.CONTROL, held))
        if first_fail is None:
            return events
        # Tracking off on the edge before the reach step's vote decides, on again 1000 word clocks later
        return events + (write("reset", first_fail - 1, calibrate.CONTROL, held & ~calibrate.TRACK_BIT),
                         write("reset", first_fail + 999, calibrate.CONTROL, held))
    if recipe == "load-trim-found":
        return (write("done", LOAD_AFTER, calibrate.OVERRIDE, round(null) + LOAD_DISTANCE),
                write("done", LOAD_AFTER + 1, calibrate.CONTROL, running | calibrate.LOAD_BIT))
    if recipe in ("load-none-null", "load-none-off"):
        code = round(null) + (LOAD_DISTANCE if recipe == "load-none-off" else 0)
        return (write("reset", SETTLE_WRITE, calibrate.OVERRIDE, code),
                write("reset", SETTLE_WRITE + 1, calibrate.CONTROL, running | calibrate.LOAD_BIT))
    # The walk's writes, from word clock `at`
    if recipe == "track-off":
        return (write("reset", at, calibrate.CONTROL, calibrate.DRIVER_BIT),
                write("reset", at + OFF_CYCLES, calibrate.CONTROL, running))
    if recipe == "dcc-override":
        return (write("reset", at, calibrate.OVERRIDE, far_code(null)),
                write("reset", at + 1, calibrate.CONTROL, running | calibrate.OVERRIDE_BIT),
                write("reset", at + 1 + OVERRIDE_CYCLES, calibrate.CONTROL, running))
    if recipe in ("threshold-override", "threshold-override-window"):
        events = (write("reset", at, calibrate.THRESHOLD_OVERRIDE, cancel),
                  write("reset", at + 1, calibrate.CONTROL, running | calibrate.THRESHOLD_OVERRIDE_BIT))
        if recipe == "threshold-override":
            return events
        return events + (write("reset", at + 1 + CLEAR_AFTER // 4, calibrate.CONTROL, running),)
    if recipe == "restart":
        return (write("reset", at, calibrate.CONTROL, running | calibrate.RESTART_BIT),)
    if recipe in ("load-null", "load-off"):
        code = round(null) + (LOAD_DISTANCE if recipe == "load-off" else 0)
        return (write("reset", at, calibrate.OVERRIDE, code),
                write("reset", at + 1, calibrate.CONTROL, running | calibrate.LOAD_BIT))
    if recipe == "interval":
        return (write("reset", at, calibrate.INTERVAL, WALK_INTERVAL),)
    if recipe == "read-only":
        return tuple(write("reset", at + index, address, value) for index, (address, value) in
                     enumerate(((calibrate.STATUS, 0xFF), (calibrate.CODE, 0x5A), (calibrate.STEPS, 0x33),
                                (calibrate.THRESHOLD, 0x07))))
    raise calibrate.CalibrationError(f"unknown mode-change recipe {recipe!r}")


def judge_mode(case, result, rows, offset, settle):
    """Reasons a mode-change case missed, empty when it held."""
    track = result.track
    if track is None:
        return ["no DCC_DONE and no track line"]
    problems = []
    if track.judged_held:
        problems.append(f"{track.judged_held} votes taken while the DCC override held the code")
    if 0 <= track.least_settle < settle:
        problems.append(f"a vote {track.least_settle} word clocks after the applied code changed")
    if track.unparked:
        problems.append(f"DCC_FAIL with the code off the accepted one for {track.unparked} word clocks")
    # TRACK_INTERVAL as the run ends, the shortest in force, since the walk only ever shortens it
    if 0 <= track.least_gap < 4 * track.interval:
        problems.append(f"two steps {track.least_gap} word clocks apart, the interval is {4 * track.interval}")
    tracked = track.done and not track.fail and track.tracking and abs(track.code - track.null) <= NULL_LIMIT
    parked = track.fail and not track.done and track.code == track.accepted
    if case.expect == "track" and not tracked:
        problems.append(f"ends with DCC_DONE {int(track.done)}, DCC_FAIL {int(track.fail)}, tracking "
                        f"{int(track.tracking)}, code {track.code} {track.code - track.null:+.2f} from the null")
    if case.expect == "fail" and not parked:
        problems.append(f"ends with DCC_DONE {int(track.done)}, DCC_FAIL {int(track.fail)}, code {track.code} and "
                        f"accepted {track.accepted}, where DCC_FAIL with the code parked was expected")
    if case.expect == "either" and not (tracked or parked):
        problems.append(f"ends neither tracking near the null nor parked: code {track.code}, DCC_DONE "
                        f"{int(track.done)}, DCC_FAIL {int(track.fail)}")
    if case.finding == "walk" and case.recipe != "load-off" and tracked and abs(track.accepted - track.null) > NULL_LIMIT:
        problems.append(f"accepted code {track.accepted} is {track.accepted - track.null:+.2f} from the null")
    if case.recipe == "off-window" and track.steps < NULL_MOVE - 1:
        problems.append(f"{track.steps} steps after the null moved {NULL_MOVE} codes")
    if case.recipe == "threshold-override-cleared" and track.dones < 2:
        problems.append("clearing the threshold override did not restart calibration")
    if case.recipe == "load-none-null" and abs(track.threshold - calibrate.cancelling_threshold(rows, offset)) > 1:
        problems.append(f"threshold {track.threshold}, where the search would find "
                        f"{calibrate.cancelling_threshold(rows, offset)}")
    return problems


def mode_setup(loaded, thresholds, case):
    table42, table58, sensor = loaded[case.corner]
    table = calibrate.table_for_duty(table42, table58, TRACK_DUTY)
    return table, sensor, sensor["offset_mv"] + case.offset_mv, thresholds[case.corner]


def run_mode_case(folder, loaded, thresholds, case, settle, simulators=("icarus", "verilator"), noise=(0.0, 0.0)):
    """(result, misses, errors) of one mode-change case, `settle` the least word clocks allowed from a
    change of the applied code to a vote, `noise` the strobe's and the filter's noise (mV rms) of a
    noisy case; a tool or model error leaves result None."""
    table, sensor, offset, rows = mode_setup(loaded, thresholds, case)
    if case.noisy:
        simulators = ("verilator",)
    noise_mv, slow_noise_mv = noise if case.noisy else (0.0, 0.0)
    results = {}
    for simulator in simulators:
        def run(schedule):
            tracking = calibrate.Tracking(threshold=rows, cycles=case.cycles, schedule=schedule,
                                          stuck_after=case.stuck)
            return calibrate.run(Path(folder) / simulator, table, sensor, offset, simulator=simulator,
                                 noise_mv=noise_mv, slow_noise_mv=slow_noise_mv, seed=case.seed, tracking=tracking)
        try:
            result = run(mode_schedule(case, table, sensor, rows, offset))
            if case.recipe == "reach-on-disable":
                if result.track is None or result.track.first_fail < 2:
                    return None, [f"{simulator}: the stuck comparator never reached DCC_FAIL"], []
                result = run(mode_schedule(case, table, sensor, rows, offset, result.track.first_fail))
        except calibrate.CalibrationError as error:
            return None, [], [f"{simulator}: {error}"]
        results[simulator] = result
    result = results[simulators[-1]]
    misses = judge_mode(case, result, rows, offset, settle)
    if len(results) == 2 and results["icarus"].track != result.track:
        misses.append(f"Icarus tracks to {results['icarus'].track}, Verilator to {result.track}")
    return result, misses, []


def walk_trace(folder, loaded, thresholds):
    """Trace of an undisturbed run at the walk's corner and offset, as the walk's cases start, and the
    word clock of its DCC_DONE."""
    case = ModeCase("walk-trace", "walk", WALK_CORNER, MODE_OFFSET_MV, "", "track")
    table, sensor, offset, rows = mode_setup(loaded, thresholds, case)
    result = calibrate.run(Path(folder), table, sensor, offset, simulator="icarus", trace=True,
                           tracking=calibrate.Tracking(threshold=rows, cycles=MODE_CYCLES))
    if result.track is None or result.track.first_done < 0:
        raise WalkMiss("the undisturbed run never reached DCC_DONE, so no write was placed")
    return (Path(folder) / "dcc_top.log").read_text(), result.track.first_done


def run_mode_cases(folder, loaded, thresholds, noise_mv, slow_noise_mv):
    """The findings' cases without noise in Icarus and Verilator and at the bench's noise in Verilator,
    then the walk in Verilator; (case, result, misses, errors)."""
    settle = step_wait()
    outcome = [(case,) + run_mode_case(Path(folder) / "mode", loaded, thresholds, case, settle,
                                       noise=(noise_mv, slow_noise_mv)) for case in mode_cases()]
    try:
        text, first_done = walk_trace(Path(folder) / "walk-trace", loaded, thresholds)
        points = walk_points(text)
    except WalkMiss as miss:
        walk = ModeCase("walk", "walk", WALK_CORNER, MODE_OFFSET_MV, "", "track")
        return outcome + [(walk, None, [str(miss)], [])], {}
    outcome += [(case,) + run_mode_case(Path(folder) / "walk", loaded, thresholds, case, settle, ("verilator",))
                for case in walk_cases(points, first_done)]
    return outcome, points


def listed(kind, case, problems, errors):
    """Say on stderr why a listed case did not run or missed; 1 for a miss."""
    if errors:
        print(f"logic: {kind} case {case.name} did not run: {'; '.join(errors)}", file=sys.stderr)
        return 0
    if problems:
        print(f"logic: {kind} case {case.name} missed: {'; '.join(problems)}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", default=str(CASES), help="folder of the case tables, sensor files and threshold tables")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR/logic or build/run/logic)")
    options = parser.parse_args(argv)

    folder = kit.run_folder("logic", options.out)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    try:
        limit = spread_limit()
        noise_mv, slow_noise_mv = comparator.bench_noise_mv(), comparator.bench_slow_noise_mv()
        reach = track_reach()
        loaded, fail_offset, noiseless = plan(options.cases, limit)
        thresholds = load_thresholds(options.cases, track_corners())
        track_loaded = {corner: loaded[corner] if corner in loaded else load_corner(options.cases, corner)
                        for corner in track_corners()}
        outcome = run_cases(folder, loaded, noiseless)
        noisy = run_conditions(folder, loaded, conditions(noiseless), noise_mv, slow_noise_mv)
        tracked = run_track_cases(folder, track_loaded, thresholds, noise_mv, slow_noise_mv, reach)
        changed, points = run_mode_cases(folder, track_loaded, thresholds, noise_mv, slow_noise_mv)
    except (calibrate.CalibrationError, OSError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"Noiseless cases, Icarus and Verilator (spread limit {limit} codes, must-fail offset {fail_offset:g} mV)")
    failures = 0
    for case, result, null, problems in outcome:
        verdict = "FAIL" if problems else "ok"
        if result is None:
            print(f"{case.name:24s} null {null:7.2f}  no result  {verdict}")
        else:
            print(f"{case.name:24s} null {null:7.2f}  code {result.code:3d}  cycles {result.cycles:4d}  "
                  f"done {int(result.done)} fail {int(result.fail)}  codes {result.low:3d} {result.high:3d}  "
                  f"evenodd {result.evenodd_ps:7.2f} ps  {verdict}")
        if problems:
            failures += 1
            print(f"logic: case {case.name} failed: {'; '.join(problems)}", file=sys.stderr)

    print()
    print(f"Noisy runs, Verilator, {noise_mv:g} mV rms drawn at every strobe and {slow_noise_mv:.3g} mV rms held by "
          f"the filter, each run with its own seed")
    print(f"{'condition':24s} {'null':>7s} {'runs':>5s} {'false':>5s} {'bound %':>7s} {'rejected':>8s} "
          f"{'far':>4s} {'cycles':>11s}")
    worst_bound = 0.0
    far_total = 0
    for condition, counts, null, problems in noisy:
        case = condition.case
        verdict = "FAIL" if problems else "ok"
        if counts is None:
            print(f"{case.name:24s} {null:7.2f}  no result  {verdict}")
        else:
            bound = f"{100 * counts.bound:7.2f}" if case.succeeds else f"{'':7s}"
            print(f"{case.name:24s} {null:7.2f} {counts.runs:5d} {counts.false_fails:5d} {bound} {counts.rejected:8d} "
                  f"{counts.far:4d} {counts.mean_cycles:5.0f} {counts.most_cycles:5d}  {verdict}")
            far_total += counts.far
            if condition.runs >= WORST_RUNS:
                worst_bound = max(worst_bound, counts.bound)
        if problems:
            failures += 1
            print(f"logic: noisy {case.name} failed: {'; '.join(problems)}", file=sys.stderr)

    print()
    print(f"Tracking on the {TRACK_DUTY * 100:.0f} % clock's tables after DCC_DONE (reach {reach} codes); noisy "
          f"cases in Verilator at the noise above, the others without noise in Icarus and Verilator. Missed cases "
          f"are listed and do not count as failures.")
    print(f"{'case':40s} {'null':>7s} {'code':>4s} {'acc':>4s} {'excursion':>9s} {'range':>9s} {'distance':>8s} "
          f"{'evenodd':>7s} {'thr':>3s} {'steps':>5s} {'gap':>5s} {'fail':>4s}")
    misses = 0
    for case, result, null, problems, errors in tracked:
        if result is None or result.track is None:
            print(f"{case.name:40s} {null:7.2f}  no tracking  {'ERROR' if errors else 'miss'}")
        else:
            track = result.track
            print(f"{case.name:40s} {track.null:7.2f} {track.code:4d} {track.accepted:4d} {track.excursion:9d} "
                  f"{track.lowest:4d}-{track.highest:<4d} {track.null_distance:8.2f} {track.worst_evenodd_ps:7.2f} "
                  f"{track.threshold:3d} {track.steps:5d} {track.least_gap:5d} {int(track.fail):4d}  "
                  f"{'miss' if problems else 'ok'}")
        misses += listed("tracking", case, problems, errors)
    held = [result.track.excursion for case, result, _, _, _ in tracked
            if result is not None and result.track is not None and case.kind in ("hold", "ramp")]
    gaps = [result.track.least_gap for case, result, _, _, _ in tracked
            if result is not None and result.track is not None and case.kind == "hold" and result.track.least_gap >= 0]

    print()
    print(f"Mode changes: register writes at given word clocks, the findings' cases without noise in Icarus and "
          f"Verilator and at the noise above in Verilator, then "
          f"each write of the walk landing in each state of an undisturbed run at {WALK_CORNER} in Verilator "
          f"(first word clocks {', '.join(f'{state} {cycle}' for state, cycle in points.items()) or 'none'}). A vote under the "
          f"DCC override, a vote within {step_wait()} word clocks of a change of the "
          f"applied code, DCC_FAIL with the code unparked and steps closer than an interval are misses, listed "
          f"and not counted as failures.")
    print(f"{'case':44s} {'found':>5s} {'null':>7s} {'code':>4s} {'acc':>4s} {'thr':>3s} {'steps':>5s} {'gap':>5s} "
          f"{'held':>4s} {'settle':>6s} {'unpark':>6s} {'dones':>5s} {'done':>4s} {'fail':>4s} {'trk':>3s}")
    mode_misses = 0
    for case, result, problems, errors in changed:
        if result is None or result.track is None:
            print(f"{case.name:44s} {case.finding:>5s}  no track line  {'ERROR' if errors else 'miss'}")
        else:
            track = result.track
            print(f"{case.name:44s} {case.finding:>5s} {track.null:7.2f} {track.code:4d} {track.accepted:4d} "
                  f"{track.threshold:3d} {track.steps:5d} {track.least_gap:5d} {track.judged_held:4d} "
                  f"{track.least_settle:6d} {track.unparked:6d} {track.dones:5d} {int(track.done):4d} "
                  f"{int(track.fail):4d} {int(track.tracking):3d}  {'miss' if problems else 'ok'}")
        mode_misses += listed("mode", case, problems, errors)

    print(f"failures = {failures}")
    print(f"cases = {len(outcome) + len(noisy)}")
    print(f"tracking_cases = {len(tracked)}")
    print(f"tracking_misses = {misses}")
    print(f"tracking_excursion_max = {max(held, default=-1)}")
    print(f"tracking_least_gap = {min(gaps, default=-1)}")
    print(f"mode_cases = {len(changed)}")
    print(f"mode_misses = {mode_misses}")
    print(f"noise_mv = {noise_mv:g}")
    print(f"slow_noise_mv = {slow_noise_mv:.4g}")
    print(f"spread_limit = {limit}")
    print(f"must_fail_offset_mv = {fail_offset:g}")
    print(f"worst_false_fail_bound_pct = {100 * worst_bound:.3f}")
    print(f"far_codes = {far_total}")
    print(f"cpu_s = {kit.cpu_seconds():.1f}")

    # A model that did not run is a failed simulation, not only a failed case
    return 1 if any(result is None for _, result, _, _ in outcome) or any(c is None for _, c, _, _ in noisy) \
        or any(errors for _, _, _, _, errors in tracked) or any(errors for _, _, _, errors in changed) else 0


if __name__ == "__main__":
    sys.exit(main())

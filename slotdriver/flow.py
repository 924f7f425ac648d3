"""Stock OpenROAD flow on tx_logic, then one timing session a Liberty corner, and the flow's figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import kit

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "tx_logic.sdc"
CORNER_SCRIPT = FLOW / "corner.tcl"
TABLE = FLOW / "clock_to_output.txt"
COMMAND = "python3 -m slotdriver.flow --write-table (make flow)"

PLATFORM = "ihp-sg13g2"
DESIGN = "tx_logic"
# The routed database is the same whatever the thread count (its checksum matched with 3 and with 8
# threads). We cap it at 4 threads because OpenROAD's idle threads still burn CPU: on 8 cores the flow
# took 907 CPU s on 8 threads and 790 on 4, in 455 and 470 s of wall time, every figure the same.
CORES = min(len(os.sched_getaffinity(0)), 4)
FLOW_MINUTES = 30
SESSION_MINUTES = 5

# Liberty of each session, from the kit's standard-cell library
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}

SESSION_FIGURES = ("setup_slack_ns", "hold_slack_ns", "clock_to_ser_min_ps", "clock_to_ser_max_ps",
                   "clock_to_wclk_min_ps", "clock_to_wclk_max_ps")
SIZE_FIGURES = ("cells", "flops", "core_area_um2", "power_mw")
DELAYS = ("ser_min", "ser_max", "wclk_min", "wclk_max")

# A fresh clock-to-output may stray this far from the committed table
TOLERANCE_PS = 10.0


class FlowError(RuntimeError):
    pass


def liberty(corner):
    path = kit.pdk_root() / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / LIBERTY[corner]
    if not path.is_file():
        raise FlowError(f"no Liberty {path}")
    return path


def folders(work):
    """Results, logs and reports of the flow in its WORK_HOME."""
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: Path(work) / name / tail for name in ("results", "logs", "reports")}


def flow_environment(environment=None):
    """The environment of the flow's make, without the make variables of a make that runs the bench.

    The stock flow's Makefile is not safe under -j from a clean start (the floorplan's SDC has no rule
    yet), so a -j inherited through MAKEFLAGS from make test stops it at once.
    """
    environment = dict(os.environ if environment is None else environment)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return environment


def run_flow(work, cores=CORES, minutes=FLOW_MINUTES):
    """The stock flow from synthesis to finish in WORK_HOME `work`; its make log is work/flow.log."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={cores}",
               "finish"]
    log = Path(work) / "flow.log"
    with open(log, "w") as stream:
        try:
            done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, timeout=minutes * 60,
                                  env=flow_environment())
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow had not finished after {minutes} minutes") from None
    if done.returncode != 0:
        tail = log.read_text().splitlines()[-15:]
        raise FlowError(f"the flow failed (exit {done.returncode}); {log}:\n" + "\n".join(tail))
    return log


def route_violations(route_log, drc_report):
    """Violations left by the detailed router: the last DRT-0199 count of its log, which its DRC
    report must agree with (one 'violation type' entry a violation, an empty file when clean)."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", route_log, re.M)
    if not counts:
        raise FlowError("no 'Number of violations' line (DRT-0199) in the routing log")
    last = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if listed != last:
        raise FlowError(f"the routing log leaves {last} violations and its DRC report lists {listed}")
    return last


def session_figures(text, names):
    """'figure NAME VALUE' lines of a corner session; every name must come exactly once."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("figure"):
            continue
        match = re.fullmatch(r"figure (\w+) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)", line.strip())
        if not match:
            raise FlowError(f"unparsed figure line: {line!r}")
        name, value = match.groups()
        if name in found:
            raise FlowError(f"figure {name} is printed twice")
        found[name] = float(value)
    if missing := [name for name in names if name not in found]:
        raise FlowError(f"the session printed no {', '.join(missing)}")
    return found


def run_session(corner, results, folder, minutes=SESSION_MINUTES):
    """One openroad session on 6_final.odb and its SPEF with this corner's Liberty alone."""
    power = corner == "typ"
    inputs = {"TX_ODB": results / "6_final.odb", "TX_SPEF": results / "6_final.spef"}
    for path in inputs.values():
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")
    environment = dict(os.environ, TX_LIBERTY=str(liberty(corner)), TX_SDC=str(SDC), TX_FLOW=str(FLOW),
                       TX_POWER="1" if power else "0", **{name: str(path) for name, path in inputs.items()})
    command = [shutil.which("openroad") or "openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
               str(CORNER_SCRIPT)]
    try:
        done = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=minutes * 60,
                              cwd=folder)
    except subprocess.TimeoutExpired:
        raise FlowError(f"the {corner} session had not finished after {minutes} minutes") from None
    log = done.stdout + done.stderr
    (Path(folder) / f"corner_{corner}.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\[ERROR|^Error", log, re.M):
        raise FlowError(f"the {corner} session failed (exit {done.returncode}); see corner_{corner}.log")
    return session_figures(log, SESSION_FIGURES + (SIZE_FIGURES if power else ()))


def delays(sessions):
    """Clock-to-output rows of the table, ps, for each Liberty corner."""
    return {corner: {name: sessions[corner][f"clock_to_{name}_ps"] for name in DELAYS} for corner in LIBERTY}


def table_text(rows):
    lines = [f"# Generated by {COMMAND}: CK312 port to SER[7:0] and WCLK ports of the routed tx_logic, ps,",
             "# earliest and latest over the bits and both edges, with each Liberty corner alone",
             "liberty " + " ".join(DELAYS)]
    lines += [f"{corner} " + " ".join(f"{rows[corner][name]:.1f}" for name in DELAYS) for corner in LIBERTY]
    return "\n".join(lines) + "\n"


def read_table(path=TABLE):
    """Rows of a clock-to-output table, {liberty corner: {ser_min: ps, ...}}."""
    text = Path(path).read_text()
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split() != ["liberty", *DELAYS]:
        raise FlowError(f"{path}: no 'liberty {' '.join(DELAYS)}' heading")
    rows = {}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(DELAYS) + 1:
            raise FlowError(f"{path}: unparsed row {line!r}")
        try:
            rows[fields[0]] = dict(zip(DELAYS, map(float, fields[1:])))
        except ValueError:
            raise FlowError(f"{path}: unparsed row {line!r}") from None
    if missing := [corner for corner in LIBERTY if corner not in rows]:
        raise FlowError(f"{path}: no row for {', '.join(missing)}")
    return rows


def stale(fresh, committed, tolerance=TOLERANCE_PS):
    """Entries where the fresh clock-to-output and the committed table differ by more than tolerance."""
    return [f"{corner} {name}: {fresh[corner][name]:.1f} ps here, {committed[corner][name]:.1f} ps in the table"
            for corner in fresh for name in DELAYS if abs(fresh[corner][name] - committed[corner][name]) > tolerance]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR/flow or build/run/flow)")
    parser.add_argument("--write-table", action="store_true",
                        help=f"write the clock-to-output table {TABLE.relative_to(ROOT)} instead of comparing")
    parser.add_argument("--work", help="judge the finished flow in this WORK_HOME instead of running it (hand runs)")
    options = parser.parse_args(argv)

    folder = kit.run_folder("flow", options.out).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    work = Path(options.work).resolve() if options.work else folder / "work"

    try:
        if not options.work:
            work.mkdir()
            run_flow(work)
        paths = folders(work)
        route_log = paths["logs"] / "5_2_route.log"
        drc_report = paths["reports"] / "5_route_drc.rpt"
        for path in (route_log, drc_report):
            if not path.is_file():
                raise FlowError(f"the flow left no {path}")
        violations = route_violations(route_log.read_text(), drc_report.read_text())
        sessions = {corner: run_session(corner, paths["results"], folder) for corner in LIBERTY}
        fresh = delays(sessions)
        if options.write_table:
            TABLE.write_text(table_text(fresh))
            problems = []
        else:
            problems = stale(fresh, read_table())
    except (FlowError, kit.SimulationError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    values = {}
    for corner in ("slow", "fast", "typ"):
        values[f"setup_slack_{corner}_ns"] = sessions[corner]["setup_slack_ns"]
        values[f"hold_slack_{corner}_ns"] = sessions[corner]["hold_slack_ns"]
    values["route_violations"] = violations
    values["power_typ_mw"] = sessions["typ"]["power_mw"]
    values |= {name: sessions["typ"][name] for name in ("cells", "flops", "core_area_um2")}
    for corner in LIBERTY:
        values |= {f"clock_to_{name}_{corner}_ps": fresh[corner][name] for name in DELAYS}
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {kit.cpu_seconds():.1f}")

    for problem in problems:
        print(f"flow: clock-to-output table {TABLE.relative_to(ROOT)} is stale: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())

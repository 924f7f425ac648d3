"""Trimmed and untrimmed even/odd at the main mux output of one mismatch sample, 42 % clock."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import calibrate, kit, sensor, trim

DUTY = 0.42

# The code law: a coarse transient from the untrimmed code down, then one stepping a code at a time
# around both nulls. The untrimmed code is held from the operating point, so its slot gives the
# untrimmed even/odd. Coarse steps of 16 codes keep the step's settling tail, and so the guessed
# nulls, within a code or two. The model holds the end values beyond the table, so the table reaches
# code 0, past where a chopped search with a large offset can end.
COARSE = [128, 112, 96, 80, 64, 48, 32, 0]
NEAR = 2
# A found code outside the fine run is held for two slots of its own transient, and their even/odd
# averaged
FINAL_SLOTS = 2

KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "rsil", "cap_cmim")

# Mismatch held to some devices (subcircuit: instances); None leaves it everywhere
SPLITS = {
    "select": {"mux2cml": {"XSA", "XSB"}},
    "loads": {"clkbuf": {"XR2P", "XR2N"}},
    "all": None,
}

FORCED_DEVICE = ("clkbuf", "XR2P")


# Netlist edits

def _logical_lines(text):
    """Netlist lines with '+' continuations joined onto the line they continue."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _instance(line):
    """Instance name and model of a subcircuit call, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    model = next((word for word in reversed(words[1:]) if "=" not in word), None)
    return words[0], model


def restrict(netlist, keep):
    """The netlist with the kit's mismatch switched off (mm_ok=0) in every device but those in `keep`.

    `keep` maps a subcircuit name to the instance names that keep their mismatch. Note that the kit draws
    its random numbers in instance order and a device with mm_ok=0 draws none, so the kept devices of a
    seed get other values than in a run with mismatch everywhere.
    """
    wanted = {(cell.lower(), name.lower()) for cell, names in keep.items() for name in names}
    found = set()
    cell = None
    result = []
    for line in _logical_lines(netlist):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower()
        elif words and words[0].lower() == ".ends":
            cell = None
        elif (call := _instance(line)) and call[1].lower() in KIT_DEVICES:
            if (cell, call[0].lower()) in wanted:
                found.add((cell, call[0].lower()))
            elif not re.search(r"\bmm_ok\s*=", line, re.IGNORECASE):
                line = line.rstrip() + " mm_ok=0"
        result.append(line)
    if missing := wanted - found:
        raise ValueError("no such device in the netlist: " + ", ".join(f"{name} in {cell}" for cell, name in sorted(missing)))
    return "\n".join(result)


def forced_load(netlist, percent=1.0, device=FORCED_DEVICE):
    """The netlist with one resistor of a subcircuit made `percent` higher, by dividing its multiplier."""
    cell, name = (part.lower() for part in device)
    inside = False
    hits = 0
    result = []
    for line in _logical_lines(netlist):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() == cell
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0].lower() == name:
            multiplier = re.search(r"\bm\s*=\s*([0-9.eE+-]+)\b", line)
            if not multiplier:
                raise ValueError(f"{device[1]} in {device[0]} has no m= to scale")
            scaled = float(multiplier.group(1)) / (1 + percent / 100)
            line = line[:multiplier.start()] + f"m={scaled:.9g}" + line[multiplier.end():]
            hits += 1
        result.append(line)
    if hits != 1:
        raise ValueError(f"{device[1]} found {hits} times in subcircuit {device[0]}, once is needed")
    return "\n".join(result)


# One sample

def nulls(rows):
    """Fractional codes where the even/odd and the CK minus CKB average cross zero."""
    return (trim.null_code(rows),
            trim.null_code([(code, vdiff, evenodd) for code, evenodd, vdiff in rows]))


def near(values, width=NEAR):
    low = max(0, math.floor(min(values)) - width)
    high = min(255, math.ceil(max(values)) + width)
    return list(range(low, high + 1))


def sample(header_text, netlist_text, folder):
    """Code law, sensor and comparator of one sample, its code from the search on the model, and its
    even/odd at that code and at the untrimmed code (ps, signed)."""
    folder = Path(folder)
    coarse = trim.code_table(header_text, netlist_text, folder / "coarse", DUTY, COARSE, trim.COARSE_STEP)

    # The fine run takes 10 ps steps too, which lowers every code's even/odd by 0.15 to 0.3 ps while
    # the CK minus CKB average moves by under 0.04 mV. The zero fitted below takes up that shift, so
    # the null moves by a few hundredths of a code and the search ends where it did at 5 ps.
    fine = trim.code_table(header_text, netlist_text, folder / "fine", DUTY, near(nulls(coarse)), trim.COARSE_STEP)
    merged = {row[0]: row for row in coarse} | {row[0]: row for row in fine}
    table = [merged[code] for code in sorted(merged)]

    gain, zero = sensor.fit(table)
    figures = sensor.measure(header_text, netlist_text, folder / "comparator")
    parameters = {"gain_mv_per_ps": gain, "zero_mv": zero, "tau1_ns": figures["tau1_ns"],
                  "tau2_ns": figures["tau2_ns"], "offset_mv": figures["offset_mv"]}
    found = calibrate.run(folder / "model", table, parameters, figures["offset_mv"])
    if not found.done:
        raise RuntimeError(f"the search on the model ended in DCC_FAIL at code {found.code} with offset_mv "
                           f"{figures['offset_mv']:.4g}, CHOP-low code {found.low}, CHOP-high code {found.high}")
    if found.spread is None:
        raise RuntimeError(f"the search on the model reached DCC_DONE without a code from each chop state "
                           f"(low {found.low}, high {found.high})")
    null = calibrate.null_code(table, parameters)

    # The trimmed figure is the fine run's row at the found code. A transient of its own, holding the
    # code from the operating point, read it 0.27 ps higher to 1.66 ps lower on the 20 samples, and
    # further from the value the code settles to (doc/dccmc.rst, Final transient and settling).
    rows = {row[0]: row for row in fine}
    if found.code in rows:
        trimmed = rows[found.code][1]
    else:
        final = trim.code_table(header_text, netlist_text, folder / "final", DUTY, [found.code] * FINAL_SLOTS)
        trimmed = sum(row[1] for row in final) / len(final)
    return {"trimmed": trimmed, "untrimmed": coarse[0][1], "trimmed_from_fine": int(found.code in rows),
            "code": found.code, "low": found.low, "high": found.high, "spread": found.spread,
            "cycles": found.cycles, "offset_mv": figures["offset_mv"], "zero_mv": zero,
            "gain_mv_per_ps": gain, "predicted_ps": found.evenodd_ps, "null_code": null,
            "null_evenodd_ps": calibrate.evenodd_at(table, null)}



# Split of the mismatch, and the forced stage-2 load

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


def one_run(arguments, folder):
    """Figures of one hand run of this bench in its own process; raises when it fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "slotdriver.dccmc", *arguments, "--out", str(folder)]
    done = subprocess.run(command, cwd=kit.ROOT, capture_output=True, text=True)
    (folder / "dccmc.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{' '.join(arguments)} failed: {(done.stderr.strip() or 'no message')[-300:]}")
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}


def spread(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else 0.0
    return mean, sigma


def study(corner, samples, jobs, folder):
    """Each split over seeds 1 to `samples`, and the nominal circuit with and without the +1 % load."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Every run takes the cells as they stand now, so an edit meanwhile can't split the study
    netlist = folder / "cells.spice"
    netlist.write_text(kit.circuits())
    common = ["--corner", corner, "--netlist", str(netlist)]
    runs = {(split, seed): [*common, "--seed", str(seed), "--split", split]
            for split in ("select", "loads", "all") for seed in range(1, samples + 1)}
    runs[("nominal", 0)] = common
    runs[("forced", 0)] = [*common, "--forced-load", "1"]
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = {key: pool.submit(one_run, arguments, folder / f"{key[0]}-{key[1]}")
                   for key, arguments in runs.items()}
    results, failed = {}, {}
    for key, future in futures.items():
        try:
            results[key] = future.result()
        except RuntimeError as error:
            failed[key] = str(error)

    print(f"{'run':10s} {'seed':>4s} {'code':>5s} {'trimmed':>8s} {'untrimmed':>9s} {'zero_mv':>8s} {'offset_mv':>9s}")
    for (split, seed), values in results.items():
        print(f"{split:10s} {seed:4d} {values['code']:5.0f} {values['trimmed_signed_ps']:8.2f} "
              f"{values['untrimmed_signed_ps']:9.2f} {values['zero_mv']:8.2f} {values['offset_mv']:9.2f}")
    for (split, seed), reason in failed.items():
        print(f"{split:10s} {seed:4d} failed: {reason}")
    print()
    print("Even/odd at the main mux output (ps): mean, sigma and worst magnitude over the samples")
    for split in ("select", "loads", "all"):
        done = [results[(split, seed)] for seed in range(1, samples + 1) if (split, seed) in results]
        if not done:
            print(f"{split:8s} no sample ran")
            continue
        trimmed = [values["trimmed_signed_ps"] for values in done]
        untrimmed = [values["untrimmed_signed_ps"] for values in done]
        print(f"{split:8s} trimmed {spread(trimmed)[0]:7.2f} {spread(trimmed)[1]:6.2f} "
              f"{max(map(abs, trimmed)):6.2f}   untrimmed {spread(untrimmed)[0]:8.2f} {spread(untrimmed)[1]:6.2f} "
              f"{max(map(abs, untrimmed)):7.2f}   {len(done)} of {samples} samples")
    if ("nominal", 0) in results and ("forced", 0) in results:
        nominal, forced = results[("nominal", 0)], results[("forced", 0)]
        print(f"forced +1 % XR2P: trimmed {forced['trimmed_signed_ps']:.2f} ps against "
              f"{nominal['trimmed_signed_ps']:.2f}, sensor zero {forced['zero_mv']:.2f} mV against "
              f"{nominal['zero_mv']:.2f}, null {forced['null_evenodd_ps']:.2f} ps against "
              f"{nominal['null_evenodd_ps']:.2f}")
    if failed:
        raise RuntimeError(f"{len(failed)} of {len(runs)} runs failed, listed above")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="hand run at this corner (default: the sign-off inputs)")
    parser.add_argument("--seed", type=int, help="mismatch sample of a hand run (none: no mismatch)")
    parser.add_argument("--split", choices=sorted(SPLITS), default="all", help="devices that keep their mismatch")
    parser.add_argument("--forced-load", type=float, metavar="PERCENT",
                        help="stage-2 load XR2P of clkbuf this much higher, in a copy of the netlist")
    parser.add_argument("--out", help="run folder of a hand run")
    parser.add_argument("--netlist", help="cells of a hand run from this file (default: every leaf cell)")
    parser.add_argument("--extracted", metavar="NETLIST", help="clkmux from this extracted netlist in a hand run")
    parser.add_argument("--study", type=int, metavar="SAMPLES",
                        help="run each split over this many seeds, and the forced load, at --corner")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once in a study")
    options = parser.parse_args(argv)
    if (options.seed or options.netlist or options.study or options.extracted) and not options.corner:
        parser.error("--seed, --netlist, --extracted and --study are for hand runs, which need --corner")
    if options.extracted and (options.netlist or options.study):
        parser.error("--extracted replaces clkmux in the leaf cells of one hand run, not with --netlist or --study")

    if options.study:
        folder = Path(options.out or kit.ROOT / "build" / "run" / f"dccmc-study-{options.corner}")
        try:
            study(options.corner, options.study, options.jobs, folder)
        except (kit.SimulationError, RuntimeError, KeyError) as error:
            print(f"dccmc: {error}", file=sys.stderr)
            return 1
        print(f"cpu_s = {kit.cpu_seconds():.1f}")
        return 0

    try:
        header_text, netlist_text, folder, _ = kit.bench_inputs("dccmc", options.corner, options.out,
                                                                 options.extracted)
        if options.corner and options.seed:
            header_text = kit.header(options.corner, options.seed)
        if options.corner and options.netlist:
            netlist_text = Path(options.netlist).read_text()
        if SPLITS[options.split] is not None:
            netlist_text = restrict(netlist_text, SPLITS[options.split])
        if options.forced_load is not None:
            netlist_text = forced_load(netlist_text, options.forced_load)
        values = sample(header_text, netlist_text, folder)
        trimmed, untrimmed = values.pop("trimmed"), values.pop("untrimmed")
    except (kit.SimulationError, ValueError, RuntimeError, OSError) as error:
        print(f"dccmc: {error}", file=sys.stderr)
        return 1

    print(f"seed = {os.environ.get('SIGNOFF_SEED') or options.seed or 0}")
    print(f"evenodd_trimmed_ps = {abs(trimmed):.3f}")
    print(f"evenodd_untrimmed_ps = {abs(untrimmed):.3f}")
    print(f"trimmed_signed_ps = {trimmed:.3f}")
    print(f"untrimmed_signed_ps = {untrimmed:.3f}")
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {kit.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Bench lane: the model part (block benches, the logic's search on the model, the predicted eye) at one
corner, then the whole transistor lane at the code the search found."""

import argparse
import os
import shutil
import subprocess
import sys

import numpy

from . import dcc, kit, measure, prbs, rtl, waves
from .trim import edge_20_80

DECK = kit.ROOT / "benches" / "lane.spice"
UNIT_INTERVAL = 400e-12
BIT_RATE = 1 / UNIT_INTERVAL
# The code reaches the DCC lines by 20.4 ns at every corner, but the CK duty then follows the trim
# DAC's slow tail. At slow the window's figures agree with those of the same window one PRBS7
# double period (254 bits) later only from about 58 ns on.
CHECK_START = 60e-9
# PRBS7 repeats every 127 bits, so 128 bits hold every pattern once
CHECKED_BITS = 128
POST_CODE = 12

# tx_logic's own settle count: the search does not start within the run, so CHOP stays low and the
# DCC lines carry only the override code
LOGIC_SETTLE = 256

# NBIAS is averaged over five clock periods at each end of the check window
DRIFT_SPAN = 4e-9

# Block supplies of circuits/lane.spice, in the order of the power table
SUPPLIES = {
    "bias": "vddbias", "clkbuf+dccdac": "vddclk", "mux2cml x2": "vddmux", "dutysense": "vddsns",
    "div2cml": "vdddiv", "cml2cmos": "vddc2c", "div2cmos": "vdddvc", "mux2cmos x6": "vddtree",
    "latchcml x5": "vddlat", "predriver": "vddpre", "driver": "vdddrv", "padesd x2": "vddpad",
}
CLOCK_NETS = {"ck": ("xlane.ck", "xlane.ckb"), "d625": ("xlane.d625", "xlane.d625b"),
              "ck625": ("xlane.ck625", None), "ck312": ("ck312", None), "wclk": ("wclk", None)}
DCC_LINES = ["sign", *(f"dcct{index}" for index in range(7)), *(f"dccb{index}" for index in range(4))]
# The comparator's threshold trim stays at its reset code in the lane: 16, sign high and no magnitude
THRESHOLD_LINES = ["tsign", *(f"tmag{index}" for index in range(4))]
DRIVER_LINES = [*(f"posts{index}" for index in range(4)), "drven"]
# Units in the driver's post segments, on POSTS0 to POSTS3
SEGMENT_UNITS = (1, 2, 4, 6)


def check_stop(start=CHECK_START, bits=CHECKED_BITS):
    return start + bits * UNIT_INTERVAL


def deck(header, netlist):
    return kit.assemble(DECK.read_text(), header, netlist)


def stop_time(text):
    """Stop time in s of the deck's tran line, which gives it in ns."""
    return kit.stop_ns(text, "lane")


def lengthened(text, bits):
    """The deck with its transient stretched to a window of `bits`, keeping the deck's margin after it."""
    if bits < prbs.PERIOD + 1:
        raise ValueError(f"a window of {bits} bits misses some PRBS7 patterns; at least {prbs.PERIOD + 1} are needed")
    return kit.with_stop(text, check_stop(bits=bits) + stop_time(text) - check_stop())


def average(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if numpy.count_nonzero(keep) < 2:
        raise ValueError(f"fewer than 2 samples from {start:.4g} s to {stop:.4g} s")
    return float(numpy.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def drift(time, value, start, stop, span):
    """Mean over the last `span` of the window less the mean over its first `span`."""
    time, value = measure._arrays(time, value)
    if not 0 < span <= (stop - start) / 2:
        raise ValueError(f"span {span:.4g} s does not fit twice in the window {start:.4g} s to {stop:.4g} s")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:.4g} s to {stop:.4g} s lies outside the waveform")
    return average(time, value, stop - span, stop) - average(time, value, start, start + span)


def ck_duty_pct(time, ck, ckb, start, stop):
    """Share of whole periods in which CK lies above CKB, in percent."""
    return 100 * measure.duty(time, numpy.asarray(ck) - numpy.asarray(ckb), 0.0, start, stop)


def settled_at(time, value, threshold, high):
    """Time from which a logic line stays on its expected side of `threshold` to the end of the run.

    Raises when the line ends on the wrong side.
    """
    time, value = measure._arrays(time, value)
    wrong = (value > threshold) != bool(high)
    if wrong[-1]:
        raise ValueError(f"ends {'low' if high else 'high'}")
    index = numpy.flatnonzero(wrong)
    return float(time[index[-1] + 1]) if len(index) else float(time[0])


def post_segments(post):
    """Segment enables of a post code, as the logic decodes it: codes up to 7 in binary on the 1, 2
    and 4 segments, and from 8 on the 6-segment with the rest in binary. Codes above 13 are held at 13."""
    held = min(int(post), 13)
    if held < 0:
        raise ValueError(f"post code {post} is negative")
    six = int(held >= 8)
    rest = held - 6 * six
    return [(rest >> bit) & 1 for bit in range(3)] + [six]


def expected_levels(code, post):
    bits = dcc.decode(code)
    levels = {"sign": bits["sign"]}
    levels |= {f"dcct{index}": bit for index, bit in enumerate(bits["thermometer"])}
    levels |= {f"dccb{index}": bit for index, bit in enumerate(bits["binary"])}
    levels |= {f"posts{index}": bit for index, bit in enumerate(post_segments(post))}
    levels |= {"drven": 1}
    levels |= {name: int(name == "tsign") for name in THRESHOLD_LINES}
    return levels


def lines_settled(vectors, vdd, code, post, names):
    """Latest time at which the named register lines reach the levels of the code and post code."""
    levels = expected_levels(code, post)
    latest = 0.0
    for name in names:
        try:
            latest = max(latest, settled_at(vectors["time"], vectors[f"v({name})"], vdd / 2, levels[name]))
        except ValueError as problem:
            raise ValueError(f"{name.upper()} {problem}, code {code} and post code {post} need it "
                             f"{'high' if levels[name] else 'low'}") from None
    return latest


def model_error_pct(model, transistor):
    if not transistor > 0:
        raise ValueError(f"the transistor eye is closed ({transistor * 1e3:.1f} mV), so the model can't be compared")
    return 100 * abs(model - transistor) / transistor


def figures(vectors, vdd, code, folder, predicted=None, start=CHECK_START, bits=CHECKED_BITS):
    time = vectors["time"]
    far = vectors["v(farp)"] - vectors["v(farn)"]
    stop = check_stop(start, bits)
    if time[-1] < stop + 2 * UNIT_INTERVAL:
        raise ValueError(f"the run ends at {time[-1] * 1e9:.1f} ns, before the check window and its margin")

    # The logic must hold the code and the driver lines before the window opens
    dcc_settled = lines_settled(vectors, vdd, code, POST_CODE, DCC_LINES + THRESHOLD_LINES)
    driver_settled = lines_settled(vectors, vdd, code, POST_CODE, DRIVER_LINES)
    if max(dcc_settled, driver_settled) > start:
        raise ValueError(f"the register lines reach their levels at {max(dcc_settled, driver_settled) * 1e9:.1f} ns, "
                         f"after the check window opens at {start * 1e9:.1f} ns")

    # Slice at the sign-based eye's best phase, line the bits up with PRBS7, then measure the eye
    # against the bits sent, so that a wrong bit closes it
    sliced = measure.eye(time, far, UNIT_INTERVAL, start, stop)
    received = measure.sample(time, far, UNIT_INTERVAL, sliced.phase, start, bits)
    match = prbs.align(received)
    sent = numpy.roll(prbs.prbs7(prbs.PERIOD), -match.offset)[numpy.arange(bits) % prbs.PERIOD]
    eye = measure.eye_known(time, far, UNIT_INTERVAL, start, sent, sliced.phase)

    power = {name: -vdd * average(time, vectors[f"i(v{net})"], start, stop) for name, net in SUPPLIES.items()}
    total = sum(power.values())

    clock_wave = vectors["v(xlane.ck)"] - vectors["v(xlane.ckb)"]
    mux = vectors["v(xlane.mainp)"] - vectors["v(xlane.mainn)"]
    evenodd = measure.evenodd_data_ps(time, mux, clock_wave, start, stop)

    frequencies = {}
    for name, (plus, minus) in CLOCK_NETS.items():
        wave = vectors[f"v({plus})"] - (vectors[f"v({minus})"] if minus else vdd / 2)
        frequencies[name] = measure.frequency(time, wave, 0.0, start, stop)

    values = {
        "bit_errors": match.errors, "bits_checked": match.checked,
        "eye_height_mv": eye.height * 1e3, "eye_width_ui": eye.width_ui,
        "energy_pj": total / BIT_RATE * 1e12, "power_mw": total * 1e3,
    }
    if predicted is not None:
        values |= {"model_eye_error_pct": model_error_pct(predicted["eye_height_mv"] * 1e-3, eye.height)}
    values |= {"evenodd_ps": evenodd}
    values |= {
        "ck_duty_pct": ck_duty_pct(time, vectors["v(xlane.ck)"], vectors["v(xlane.ckb)"], start, stop),
        "ck_edge_ps": max(edge_20_80(time, clock_wave, start, stop)) * 1e12,
        "nbias_drift_mv": drift(time, vectors["v(xlane.nbias)"], start, stop, DRIFT_SPAN) * 1e3,
        "dcc_code": code, "dcc_settled_ns": dcc_settled * 1e9,
        "max_clock_ghz": max(frequencies.values()) / 1e9,
    }
    values |= {f"power_{name.split()[0].split('+')[0]}_mw": watts * 1e3 for name, watts in power.items()}
    values |= {f"clock_{name}_ghz": hertz / 1e9 for name, hertz in frequencies.items()}

    table = ["| Block | Supply | Power (mW) |", "|---|---|---|"]
    table += [f"| {name} | {SUPPLIES[name]} | {watts * 1e3:.2f} |" for name, watts in power.items()]
    table += [f"| total | | {total * 1e3:.2f} |"]
    (folder / "power.md").write_text("\n".join(table) + "\n")
    return values, eye



# The model part's figures that share a name with a transistor figure, and the names the lane prints
# them under. signoff judges every value printed under a row's name, so a model figure under a
# transistor name would stand in an extracted row.
MODEL_NAMES = {"eye_height_mv": "model_eye_height_mv", "eye_width_ui": "model_eye_width_ui",
               "evenodd_ps": "evenodd_predicted_ps", "code": "model_code"}


def model_figures(predicted):
    """The model part's figures under the names the lane prints them."""
    return {MODEL_NAMES.get(name, name): value for name, value in predicted.items()}


def figure_lines(*groups):
    """"name = value" lines of every group of figures; a name in two groups raises."""
    seen = {}
    lines = []
    for number, group in enumerate(groups):
        for name, value in group.items():
            if name in seen:
                raise ValueError(f"figure {name} would be printed twice (groups {seen[name]} and {number})")
            seen[name] = number
            lines.append(f"{name} = {value:.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="hand run at this corner, outside sign-off")
    parser.add_argument("--out", help="run folder of a hand run")
    parser.add_argument("--code", type=int, help="hand run at this trim code, without the model")
    parser.add_argument("--plot", help="also copy the far-end eye PNG here")
    parser.add_argument("--extracted", metavar="NETLIST", help="clkmux from this extracted netlist in a hand run")
    parser.add_argument("--bits", type=int, default=CHECKED_BITS,
                        help=f"hand run with this many bits checked, the transient lengthened to match "
                             f"(sign-off checks {CHECKED_BITS})")
    kit.add_crossing_options(parser)
    options = parser.parse_args(argv)
    if options.code is not None and not options.corner:
        parser.error("--code is for hand runs and needs --corner")
    if options.bits != CHECKED_BITS and not options.corner:
        parser.error("--bits is for hand runs and needs --corner")

    # Stage and progress lines go to stderr, which sign-off keeps as the bench's log, because every
    # "name = number" line on stdout is a figure
    corner = options.corner or os.environ.get("SIGNOFF_CORNER")
    saved = kit.progress_label, kit.progress_root
    kit.progress_label = "lane"
    try:
        # A crossed corner keeps its --corner name for the logic's clock-to-output table and the model's drift
        chosen = kit.chosen_corner(options)
        header, netlist, folder, vdd = kit.bench_inputs("lane", chosen, options.out, options.extracted)
        folder.mkdir(parents=True, exist_ok=True)
        kit.progress_root = folder

        predicted = None
        code = options.code
        if code is None:
            from . import model
            kit.say(f"lane: model part at {corner}")
            predicted = model.run_model(header, netlist, folder / "model", vdd, drift=corner in model.DRIFT_CORNERS)
            code = int(predicted["code"])
        model_part = {} if predicted is None else model_figures(predicted) | {"model_cpu_s": kit.cpu_seconds()}

        # With no code from the search there is nothing to run the lane at, so the bench ends here
        # with the model's figures, calibration_time among them, and exits 0 so that signoff keeps them
        if predicted is not None and not predicted["dcc_done"]:
            kit.say(f"lane: the search ended in DCC_FAIL with the code parked at {code}, so no transistor lane runs")
            for line in figure_lines(model_part, {"cpu_s": kit.cpu_seconds()}):
                print(line)
            return 0

        kit.say("lane: compiling the logic")
        rtl.compile_tx(folder, code, LOGIC_SETTLE, corner)
        (folder / "lane.raw").unlink(missing_ok=True)
        text = deck(header, netlist)
        if options.bits != CHECKED_BITS:
            text = lengthened(text, options.bits)
        stop = stop_time(text)
        kit.say(f"lane: transistor lane, {stop * 1e9:g} ns")
        kit.run(text, folder, "lane", minutes=40, stop=stop)
        vectors = waves.read_raw(folder / "lane.raw")
        values, eye = figures(vectors, vdd, code, folder, predicted, bits=options.bits)
    except (RuntimeError, OSError, ValueError, KeyError, ImportError, subprocess.SubprocessError) as problem:
        print(f"lane: {problem}", file=sys.stderr)
        return 1
    finally:
        kit.progress_label, kit.progress_root = saved

    from . import plot
    title = f"Far-end eye, lane at {kit.corner_label(chosen) if chosen else corner}, {kit.drawn_source(netlist)}"
    plot.eye_png(vectors["time"], vectors["v(farp)"] - vectors["v(farn)"], UNIT_INTERVAL, CHECK_START,
                 check_stop(bits=options.bits), folder / "eye.png", title)
    if options.plot:
        shutil.copyfile(folder / "eye.png", options.plot)
    sys.stderr.write((folder / "power.md").read_text())
    try:
        lines = figure_lines(model_part, values, {"cpu_s": kit.cpu_seconds()})
    except ValueError as problem:
        print(f"lane: {problem}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The whole transistor lane at one corner: PRBS7 from the RTL through pads and channel, bits compared."""

import argparse
import os
import shutil
import sys

import numpy

from . import dcc, dccsweep, kit, measure, prbs, rtl, waves

UNIT_INTERVAL = 400e-12
CLOCK_PERIOD = 2 * UNIT_INTERVAL
BIT_RATE = 1 / UNIT_INTERVAL
BENCH_DUTY = 0.42
EDGE = 50e-12 / 0.6  # 0-100 % ramp of a 50 ps 20-80 % edge, as the trim sweep uses
RESET_RELEASE = 12e-9
CHECK_START = 45e-9
CHECKED_BITS = 140
POST_CODE = 12

# Block supplies of circuits/lane.spice, in the order of the power table
SUPPLIES = {
    "bias": "vddbias", "clkbuf+dccdac": "vddclk", "mux2cml x2": "vddmux", "dutysense": "vddsns",
    "div2cml": "vdddiv", "cml2cmos": "vddc2c", "div2cmos": "vdddvc", "mux2cmos x6": "vddtree",
    "latchcml x5": "vddlat", "predriver": "vddpre", "driver": "vdddrv", "padesd x2": "vddpad",
}
CLOCK_NETS = {"ck": ("xlane.ck", "xlane.ckb"), "d625": ("xlane.d625", "xlane.d625b"),
              "ck625": ("xlane.ck625", None), "ck312": ("ck312", None), "wclk": ("wclk", None)}


def stop_time():
    return CHECK_START + (CHECKED_BITS + 8) * UNIT_INTERVAL


def bench_lines(code, vvp):
    """Sources, loads, codes and the logic around the lane subcircuit."""
    bits = dcc.decode(code)
    high_time = BENCH_DUTY * CLOCK_PERIOD - EDGE
    low_level, high_level = "{vdd-0.6}", "{vdd}"
    lines = ["* block supplies"]
    lines += [f"v{net} {net} 0 {{vdd}}" for net in SUPPLIES.values()]

    lines += ["* bench clock, 42 % duty, through 50 ohm",
              f"vckp ckps 0 pulse({low_level} {high_level} 1n {EDGE} {EDGE} {high_time} {CLOCK_PERIOD})",
              f"vckn ckns 0 pulse({high_level} {low_level} 1n {EDGE} {EDGE} {high_time} {CLOCK_PERIOD})",
              "rckp ckps ckp 50", "rckn ckns ckn 50"]

    lines += ["* reference current and reset, through 50 ohm",
              "iiref 0 irefs pwl(0 0 2n 100u)", "riref irefs iref 50",
              f"vrst rsts 0 pwl(0 {{vdd}} {RESET_RELEASE} {{vdd}} {RESET_RELEASE + 100e-12} 0)", "rrst rsts rst 50"]

    static = {f"dcct{index}": bit for index, bit in enumerate(bits["thermometer"])}
    static |= {f"dccb{index}": bit for index, bit in enumerate(bits["binary"])}
    static |= {"sign": bits["sign"], "drven": 1, "chop": 0}
    static |= {f"postt{index}": int(index < POST_CODE) for index in range(13)}
    lines += ["* register levels"] + [f"vs{net} {net} 0 {'{vdd}' if level else 0}" for net, level in static.items()]

    ports = ["ckp", "ckn", "iref", "rst", *(f"ser{index}" for index in range(8)), "ck312", "wclk", "chop", "cmp",
             *(f"dcct{index}" for index in range(7)), *(f"dccb{index}" for index in range(4)), "sign",
             *(f"postt{index}" for index in range(13)), "drven", "padp", "padn", *SUPPLIES.values(), "0"]
    lines += ["* the slice", "xlane " + " ".join(ports) + " lane"]

    lines += ["* channel and far-end receiver", "xchannel padp padn farp farn channel",
              "rfar farp farn 100", "cfarp farp 0 200f", "cfarn farn 0 200f"]

    lines += ["* logic", rtl.spice_lines(vvp, "ck312", "rst", [f"ser{index}" for index in range(8)], "wclk")]
    return "\n".join(lines)


def saved_vectors():
    nets = ["padp", "padn", "farp", "farn", "ck312", "wclk", "xlane.ck", "xlane.ckb", "xlane.mainp", "xlane.mainn",
            "xlane.d625", "xlane.d625b", "xlane.ck625", "xlane.e", "xlane.o", "cmp", "xlane.nbias"]
    return [f"v({net})" for net in nets] + [f"i(v{net})" for net in SUPPLIES.values()]


def deck(header, netlist, code, vvp):
    channel = kit.ROOT / "channel" / "channel.spice"
    lane = kit.ROOT / "circuits" / "lane.spice"
    control = [".control", "set filetype=binary", f"tran 10p {stop_time():.4g}",
               "write lane.raw " + " ".join(saved_vectors()), ".endc"]
    return "\n".join(["* slotdriver lane at one corner", header, netlist, lane.read_text(), channel.read_text(),
                      bench_lines(code, vvp), ".save " + " ".join(saved_vectors()),
                      ".options method=gear reltol=1e-3", *control, ".end"])


def average(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    return float(numpy.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def figures(vectors, vdd, code, folder):
    time = vectors["time"]
    far = vectors["v(farp)"] - vectors["v(farn)"]
    start, stop = CHECK_START, CHECK_START + CHECKED_BITS * UNIT_INTERVAL

    # Slice at the sign-based eye's best phase, line the bits up with PRBS7, then measure the eye
    # against the bits sent, so that a wrong bit closes it
    sliced = measure.eye(time, far, UNIT_INTERVAL, start, stop)
    received = measure.sample(time, far, UNIT_INTERVAL, sliced.phase, start, CHECKED_BITS)
    match = prbs.align(received)
    sent = numpy.roll(prbs.prbs7(prbs.PERIOD), -match.offset)[numpy.arange(CHECKED_BITS) % prbs.PERIOD]
    eye = measure.eye_known(time, far, UNIT_INTERVAL, start, sent, sliced.phase)

    power = {name: -vdd * average(time, vectors[f"i(v{net})"], start, stop) for name, net in SUPPLIES.items()}
    total = sum(power.values())

    clock = vectors["v(xlane.ck)"] - vectors["v(xlane.ckb)"]
    mux = vectors["v(xlane.mainp)"] - vectors["v(xlane.mainn)"]
    evenodd = measure.evenodd_data_ps(time, mux, clock, start, stop)

    frequencies = {}
    for name, (plus, minus) in CLOCK_NETS.items():
        wave = vectors[f"v({plus})"] - (vectors[f"v({minus})"] if minus else vdd / 2)
        frequencies[name] = measure.frequency(time, wave, 0.0, start, stop)

    values = {
        "bit_errors": match.errors, "bits_checked": match.checked,
        "eye_height_mv": eye.height * 1e3, "eye_width_ui": eye.width_ui,
        "energy_pj": total / BIT_RATE * 1e12, "power_mw": total * 1e3,
        "evenodd_ps": evenodd, "dcc_code": code,
        "max_clock_ghz": max(frequencies.values()) / 1e9,
    }
    values |= {f"power_{name.split()[0].split('+')[0]}_mw": watts * 1e3 for name, watts in power.items()}
    values |= {f"clock_{name}_ghz": hertz / 1e9 for name, hertz in frequencies.items()}

    table = ["| Block | Supply | Power (mW) |", "|---|---|---|"]
    table += [f"| {name} | {SUPPLIES[name]} | {watts * 1e3:.2f} |" for name, watts in power.items()]
    table += [f"| total | | {total * 1e3:.2f} |"]
    (folder / "power.md").write_text("\n".join(table) + "\n")
    return values, eye


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="hand run at this corner, outside sign-off")
    parser.add_argument("--out", help="run folder of a hand run")
    parser.add_argument("--plot", help="also copy the far-end eye PNG here")
    options = parser.parse_args(argv)

    try:
        header, netlist, folder, vdd = kit.bench_inputs("lane", options.corner, options.out)
        folder.mkdir(parents=True, exist_ok=True)

        code = dccsweep.best_code(header, netlist, folder / "dcc", duty=BENCH_DUTY)[0]
        vvp = rtl.compile_cosim(folder)
        kit.run(deck(header, netlist, code, vvp), folder, "lane", minutes=35)
        vectors = waves.read_raw(folder / "lane.raw")
        values, eye = figures(vectors, vdd, code, folder)
    except (kit.SimulationError, OSError, ValueError, KeyError) as problem:
        print(f"lane: {problem}", file=sys.stderr)
        return 1

    from . import plot
    title = f"Far-end eye, lane at {options.corner or os.environ.get('SIGNOFF_CORNER')}, schematic"
    plot.eye_png(vectors["time"], vectors["v(farp)"] - vectors["v(farn)"], UNIT_INTERVAL, CHECK_START,
                 CHECK_START + CHECKED_BITS * UNIT_INTERVAL, folder / "eye.png", title)
    if options.plot:
        shutil.copyfile(folder / "eye.png", options.plot)
    sys.stderr.write((folder / "power.md").read_text())
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Board channel model: ladder fit, netlist, S21, pulse response and its FFT check."""

import argparse
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from . import kit, waves

NETLIST = kit.ROOT / "channel" / "channel.spice"
LOSS_BENCH = kit.ROOT / "benches" / "channel_loss.spice"
PLOT = kit.ROOT / "doc" / "img" / "channel_loss.png"
RUN_FOLDER = kit.ROOT / "build" / "run" / "channel"

# Trace, per metre and per line of the pair
LIGHT = 2.998e8
PERMITTIVITY = 4.0
ODD_IMPEDANCE = 50.0
COUPLING = 0.1
DC_RESISTANCE = 4.9
SKIN_COEFFICIENT = 3.0e-3
LOSS_TANGENT = 0.02

# Package, each end and each side
BOND_WIRE = 1e-9
BALL = 0.3e-12

# Ladder
SECTIONS = 40
DELAY_FRACTION = 0.1
BRANCHES = 6
CORNER_LOW, CORNER_HIGH = 2e6, 40e9
FIT_LOW, FIT_HIGH = 3e6, 30e9
TARGET_LOSS_DB = 14.0
REFERENCE_FREQUENCY = 1.25e9

# Pulse checks
UNIT_INTERVAL = 400e-12
EDGE = 40e-12
PULSE_START = 100e-12
REFERENCE = 50.0


class ChannelError(kit.SimulationError):
    pass


# Branch fit

def branch_fit():
    """Corner time constants and weights of the R-L and R-C branches.

    Each branch's real part rises as (w tau)^2 / (1 + (w tau)^2), so R ~ sqrt(f) and G ~ f are both linear
    fits in the branch weights. Returns the time constants, the skin weights (ohm per unit of
    SKIN_COEFFICIENT) and the dielectric weights (siemens per farad per unit of loss tangent), with the
    worst relative error of each fit from 10 MHz to 10 GHz.
    """
    frequency = np.logspace(math.log10(FIT_LOW), math.log10(FIT_HIGH), 400)
    omega = 2 * np.pi * frequency
    tau = 1 / (2 * np.pi * np.logspace(math.log10(CORNER_LOW), math.log10(CORNER_HIGH), BRANCHES))
    shape = (omega[:, None] * tau) ** 2 / (1 + (omega[:, None] * tau) ** 2)

    skin = nnls(shape / np.sqrt(frequency)[:, None], np.ones_like(frequency))[0]
    dielectric = nnls(shape / omega[:, None], np.ones_like(frequency))[0]

    band = (frequency >= 1e7) & (frequency <= 1e10)
    skin_error = np.abs(shape[band] @ skin / np.sqrt(frequency[band]) - 1).max()
    dielectric_error = np.abs(shape[band] @ dielectric / omega[band] - 1).max()
    return tau, skin, dielectric, float(skin_error), float(dielectric_error)


def _significant(value, digits=4):
    return float(f"{value:.{digits - 1}e}")


def design(length=None):
    """Per-section element values of the ladder, the T line delay and the fit figures."""
    tau, skin, dielectric, skin_error, dielectric_error = branch_fit()
    delay = math.sqrt(PERMITTIVITY) / LIGHT
    odd_inductance = ODD_IMPEDANCE * delay
    odd_capacitance = delay / ODD_IMPEDANCE
    ground_capacitance = odd_capacitance * (1 - COUPLING) / (1 + COUPLING)
    mutual_capacitance = (odd_capacitance - ground_capacitance) / 2

    # Skin and dielectric branches add inductance and capacitance of their own, so the lossless L and C
    # are trimmed to keep the ladder at 50 ohm and at DELAY_FRACTION of the delay at 1.25 GHz.
    omega = 2 * np.pi * REFERENCE_FREQUENCY
    internal = float(np.sum(SKIN_COEFFICIENT * skin * tau / (1 + (omega * tau) ** 2)))
    dispersion = float(np.sum(LOSS_TANGENT * dielectric * tau / (1 + (omega * tau) ** 2)))
    if DELAY_FRACTION * odd_inductance <= internal or DELAY_FRACTION <= dispersion:
        raise ChannelError("delay fraction too small for the branch inductance or capacitance")

    if length is None:
        length = solve_length()
    piece = length / SECTIONS

    values = {
        "length": length, "sections": SECTIONS, "tau": tau, "skin_error": skin_error,
        "dielectric_error": dielectric_error,
        "inductance": _significant((DELAY_FRACTION * odd_inductance - internal) / (1 - COUPLING) * piece),
        "coupling": COUPLING,
        "resistance": _significant(DC_RESISTANCE * piece),
        "skin_r": [_significant(SKIN_COEFFICIENT * weight * piece) for weight in skin],
        "ground_c": _significant((DELAY_FRACTION - dispersion) * ground_capacitance * piece),
        "mutual_c": _significant((DELAY_FRACTION - dispersion) * mutual_capacitance * piece),
        "delay": _significant((1 - DELAY_FRACTION) * delay * length),
    }
    values["skin_l"] = [_significant(r * t) for r, t in zip(values["skin_r"], tau)]
    for name, capacitance in (("ground", ground_capacitance), ("mutual", mutual_capacitance)):
        conductance = [LOSS_TANGENT * weight * capacitance * piece for weight in dielectric]
        values[f"{name}_branch_r"] = [_significant(1 / g) for g in conductance]
        values[f"{name}_branch_c"] = [_significant(g * t) for g, t in zip(conductance, tau)]
    return values


# Odd-mode model in numpy, the same elements as the netlist

def _cascade(*matrices):
    result = matrices[0]
    for matrix in matrices[1:]:
        result = np.einsum("ijf,jkf->ikf", result, matrix)
    return result


def _series(impedance):
    one = np.ones_like(impedance)
    return np.array([[one, impedance], [0 * one, one]])


def _shunt(admittance):
    one = np.ones_like(admittance)
    return np.array([[one, 0 * one], [admittance, one]])


def model_s21(frequency, values):
    """Differential S21 (100 ohm reference) of the netlist, from its odd-mode half circuit."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    s = 2j * np.pi * frequency
    skin = sum(r * s * l / (r + s * l) for r, l in zip(values["skin_r"], values["skin_l"]))
    impedance = values["resistance"] + s * values["inductance"] * (1 - values["coupling"]) + skin

    def lossy(c0, resistors, capacitors):
        return s * c0 + sum(s * c / (1 + s * r * c) for r, c in zip(resistors, capacitors))

    admittance = lossy(values["ground_c"], values["ground_branch_r"], values["ground_branch_c"])
    admittance = admittance + 2 * lossy(values["mutual_c"], values["mutual_branch_r"], values["mutual_branch_c"])
    section = _cascade(_series(impedance), _shunt(admittance))
    ladder = section
    for _ in range(values["sections"] - 1):
        ladder = _cascade(ladder, section)

    phase = s * values["delay"]
    line = np.array([[np.cosh(phase), REFERENCE * np.sinh(phase)], [np.sinh(phase) / REFERENCE, np.cosh(phase)]])
    near = _cascade(_series(s * BOND_WIRE), _shunt(s * BALL))
    far = _cascade(_shunt(s * BALL), _series(s * BOND_WIRE))
    total = _cascade(near, ladder, line, far)
    a, b, c, d = total[0, 0], total[0, 1], total[1, 0], total[1, 1]
    return 2 / (a + b / REFERENCE + c * REFERENCE + d)


def solve_length():
    """Trace length that gives TARGET_LOSS_DB at 1.25 GHz, to the nearest millimetre."""
    low, high = 0.1, 3.0
    for _ in range(40):
        middle = (low + high) / 2
        loss = -20 * math.log10(abs(model_s21(REFERENCE_FREQUENCY, design(middle))[0]))
        low, high = (middle, high) if loss < TARGET_LOSS_DB else (low, middle)
    return round(middle, 3)


# Netlist

def _value(number):
    return f"{number:.4g}"


def netlist(values=None):
    values = values or design()
    lines = [
        "* Coupled differential board trace with package, the bench's own channel model",
        "* Generated by python3 -m slotdriver.channel --netlist, edit the generator and not this file.",
        f"* {values['length']:.3f} m of stripline, 100 ohm differential, er {PERMITTIVITY:g}, coupling {COUPLING:g},"
        f" Rdc {DC_RESISTANCE:g} ohm/m, skin {SKIN_COEFFICIENT:g} ohm/m/sqrt(Hz), tan delta {LOSS_TANGENT:g}",
        f"* {values['sections']} ladder sections of {1e3 * values['length'] / values['sections']:.1f} mm carry the loss"
        f" at {DELAY_FRACTION:g} of the delay, and the T lines carry the rest",
        f"* Skin fit within {100 * values['skin_error']:.1f} %, dielectric fit within"
        f" {100 * values['dielectric_error']:.1f} %, from 10 MHz to 10 GHz",
        "",
        ".subckt channel_section ap an bp bn",
    ]
    for side in ("p", "n"):
        lines += [f"* conductor, {side.upper()} side",
                  f"l0{side} a{side} {side}1 {_value(values['inductance'])}",
                  f"r0{side} {side}1 {side}2 {_value(values['resistance'])}"]
        for index, (r, l) in enumerate(zip(values["skin_r"], values["skin_l"]), start=1):
            last = f"b{side}" if index == len(values["skin_r"]) else f"{side}{index + 2}"
            lines += [f"rs{index}{side} {side}{index + 1} {last} {_value(r)}",
                      f"ls{index}{side} {side}{index + 1} {last} {_value(l)}"]
    lines += ["kl l0p l0n {:g}".format(values["coupling"])]

    for side in ("p", "n"):
        lines += [f"* dielectric to ground, {side.upper()} side", f"cg{side} b{side} 0 {_value(values['ground_c'])}"]
        for index, (r, c) in enumerate(zip(values["ground_branch_r"], values["ground_branch_c"]), start=1):
            lines += [f"rg{index}{side} b{side} g{index}{side} {_value(r)}", f"cg{index}{side} g{index}{side} 0 {_value(c)}"]
    lines += ["* dielectric between the lines", f"cm bp bn {_value(values['mutual_c'])}"]
    for index, (r, c) in enumerate(zip(values["mutual_branch_r"], values["mutual_branch_c"]), start=1):
        lines += [f"rm{index} bp m{index} {_value(r)}", f"cm{index} m{index} bn {_value(c)}"]
    lines += [".ends channel_section", ""]

    count = values["sections"]
    lines += [".subckt channel IP IN OP ON", "* package, near end",
              "lwp IP p0 1n", "cballp p0 0 0.3p", "lwn IN n0 1n", "cballn n0 0 0.3p", "* lossy ladder"]
    lines += [f"xs{index} p{index - 1} n{index - 1} p{index} n{index} channel_section" for index in range(1, count + 1)]
    lines += ["* delay, one T line a side",
              f"tdp p{count} 0 pd 0 z0=50 td={values['delay']:.4g} rel=10",
              f"tdn n{count} 0 nd 0 z0=50 td={values['delay']:.4g} rel=10",
              "* package, far end", "cballfp pd 0 0.3p", "lwfp pd OP 1n", "cballfn nd 0 0.3p", "lwfn nd ON 1n",
              ".ends channel", ""]
    return "\n".join(lines)


def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    lowered = text.lower()
    for suffix in sorted(scales, key=len, reverse=True):
        if lowered.endswith(suffix):
            lowered, scale = lowered[:-len(suffix)], scales[suffix]
            break
    else:
        scale = 1.0
    try:
        return float(lowered) * scale
    except ValueError:
        raise ChannelError(f"not a number: {text!r}") from None


def netlist_delay(text):
    """The T line delay written in a channel netlist; raises if the two sides differ or none is found."""
    delays = set()
    for line in text.lower().splitlines():
        if line.startswith("t"):
            for word in line.split():
                if word.startswith("td="):
                    delays.add(spice_number(word[3:]))
    if len(delays) != 1:
        raise ChannelError(f"channel netlist holds T line delays {sorted(delays)}, one is expected")
    return delays.pop()


# ngspice runs

def ngspice(deck_text, folder, name):
    """Run one deck with ngspice in its own folder, one thread; return the log or raise."""
    if shutil.which("ngspice") is None:
        raise ChannelError("ngspice is not on the path")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise ChannelError(f"ngspice had not finished {name} after 10 minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line for line in log.splitlines() if kit._fatal(line)]
    if done.returncode != 0 or problems:
        raise ChannelError(f"ngspice failed on {name}: {(problems or ['exit code %d' % done.returncode])[0]}")
    return log


def _source_lines(kind):
    if kind == "ac":
        return ["vsp sp 0 dc 0 ac 0.5", "vsn sn 0 dc 0 ac 0.5 180"]
    rise, fall = PULSE_START + EDGE, PULSE_START + UNIT_INTERVAL
    shape = f"0 0 {PULSE_START:g} 0 {rise:g} {{a}} {fall:g} {{a}} {fall + EDGE:g} 0"
    return [f"vsp sp 0 pwl({shape.format(a=0.5)})", f"vsn sn 0 pwl({shape.format(a=-0.5)})"]


def bench_deck(kind, analysis, vectors):
    """Deck around the channel: 1 V differential source and 100 ohm at each end."""
    lines = ["* channel bench", f".include {NETLIST}", *_source_lines(kind),
             "rsp sp ip 50", "rsn sn in 50", "xchannel ip in op on channel", "rlp op 0 50", "rln on 0 50",
             ".control", "set filetype=binary", analysis, f"write result.raw {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_s21(raw):
    vectors = waves.read_raw(raw)
    for name in ("frequency", "v(op)", "v(on)"):
        if name not in vectors:
            raise ValueError(f"{raw}: no vector {name}")
    frequency = np.real(vectors["frequency"])
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{raw}: frequency is not increasing")
    return frequency, 2 * (vectors["v(op)"] - vectors["v(on)"])


def read_pulse(raw):
    vectors = waves.read_raw(raw)
    for name in ("time", "v(op)", "v(on)"):
        if name not in vectors:
            raise ValueError(f"{raw}: no vector {name}")
    time = np.real(vectors["time"])
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise ValueError(f"{raw}: time is not monotonic")
    return time, np.real(vectors["v(op)"] - vectors["v(on)"])


def s21(folder=None):
    """Differential S21 from ngspice, 100 points a decade from 100 kHz to 25 GHz, 100 ohm reference."""
    folder = Path(folder or RUN_FOLDER / "s21")
    ngspice(bench_deck("ac", "ac dec 100 100k 25g", ["v(op)", "v(on)"]), folder, "s21")
    return read_s21(folder / "result.raw")


def pulse_transient(stop=12e-9, step=2e-12, folder=None):
    """Far-end differential response to one 1 V, 400 ps pulse with 40 ps linear edges, through 100 ohm."""
    folder = Path(folder or RUN_FOLDER / "pulse")
    analysis = f"tran {step:g} {stop:g} 0 {step:g}"
    ngspice(bench_deck("tran", analysis, ["v(op)", "v(on)"]).replace(".control", ".options method=gear\n.control"),
            folder, "pulse")
    return read_pulse(folder / "result.raw")


# Pulse from S21

def pulse_spectrum(frequency, width=UNIT_INTERVAL, edge=EDGE, start=PULSE_START):
    """Spectrum of the source pulse (1 V open circuit, linear edges); edge 0 gives a rectangle."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    spectrum = np.empty(omega.shape, dtype=complex)
    zero = omega == 0
    w = omega[~zero]
    ramp = np.sinc(w * edge / (2 * np.pi)) if edge > 0 else np.ones_like(w)
    centre = start + (width + edge) / 2
    spectrum[~zero] = (width * np.sinc(w * width / (2 * np.pi)) * ramp * np.exp(-1j * w * centre))
    spectrum[zero] = width
    return spectrum


def pulse_from_s21(frequency, response, delay, width=UNIT_INTERVAL, edge=EDGE, step=1e6, time_step=1e-12,
                   span=40e-9):
    """Far-end pulse from S21 by inverse FFT.

    The T line delay is a pure linear phase. We take it off before the magnitude and the unwrapped phase
    are interpolated onto the fine linear grid (step apart), because with it the phase turns by more than
    a radian between log points above 1 GHz. It is put back on the time axis. Below the first point S21
    is held at its first magnitude with zero phase, and above the last it is zero. The source drives 1 V
    through 100 ohm, so the far-end voltage is S21 / 2 of it.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 2:
        raise ValueError("frequency and S21 must be 1-D and of one length")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency must be positive and increasing")

    flat = response * np.exp(2j * np.pi * frequency * delay)
    magnitude = np.abs(flat)
    phase = np.unwrap(np.angle(flat))
    grid = np.arange(int(round(frequency[-1] / step)) + 1) * step
    inside = grid <= frequency[-1]
    transfer = np.zeros(len(grid), dtype=complex)
    transfer[inside] = (np.interp(grid[inside], frequency, magnitude)
                        * np.exp(1j * np.interp(grid[inside], frequency, phase, left=0.0)))
    spectrum = 0.5 * transfer * pulse_spectrum(grid, width, edge)

    count = int(round(1 / (step * time_step)))
    padded = np.zeros(count // 2 + 1, dtype=complex)
    padded[:len(grid)] = spectrum
    value = np.fft.irfft(padded, n=count) / time_step
    keep = int(round(span / time_step))
    return delay + np.arange(keep) * time_step, value[:keep]


def compare(reference_time, reference, time, value):
    """Peak and RMS difference relative to the reference peak, and the peak timing difference."""
    value_on_grid = np.interp(reference_time, time, value)
    peak = np.max(np.abs(reference))
    difference = value_on_grid - reference

    def peak_time(t, v):
        index = int(np.argmax(v))
        if index == 0 or index == len(v) - 1:
            return t[index]
        y0, y1, y2 = v[index - 1:index + 2]
        offset = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
        return t[index] + offset * (t[index + 1] - t[index])

    return {"peak_difference": float(abs(np.max(value) - np.max(reference)) / peak),
            "rms_difference": float(np.sqrt(np.mean(difference ** 2)) / peak),
            "worst_difference": float(np.max(np.abs(difference)) / peak),
            "timing_ps": float((peak_time(time, value) - peak_time(reference_time, reference)) * 1e12)}


def cursors(time, value, unit_interval=UNIT_INTERVAL, before=1, after=4):
    """Samples one UI apart around the pulse peak, peak first in the middle."""
    time = np.asarray(time)
    peak = time[int(np.argmax(value))]
    offsets = np.arange(-before, after + 1)
    return offsets, np.interp(peak + offsets * unit_interval, time, value)


# Loss bench

def loss_bench(folder=None):
    """Run benches/channel_loss.spice without the PDK; return its printed figures."""
    folder = Path(folder or RUN_FOLDER / "loss")
    title, _, body = LOSS_BENCH.read_text().partition("\n")
    log = ngspice("\n".join([title, f".include {NETLIST}", body]), folder, "channel_loss")
    return parse_figures(log)


def parse_figures(log):
    figures = {}
    for line in log.splitlines():
        name, equals, rest = line.partition("=")
        words = rest.split()
        if equals and name.strip().startswith("loss_db") and words:
            try:
                figures[name.strip()] = float(words[0])
            except ValueError:
                raise ChannelError(f"unparsed figure line: {line.strip()!r}") from None
    if "loss_db" not in figures:
        raise ChannelError("the loss bench printed no loss_db")
    return figures


# Plot

def plot(frequency, response, path=PLOT, command="python3 -m slotdriver.channel --plot"):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    loss = 20 * np.log10(np.abs(response))
    at_reference = float(np.interp(REFERENCE_FREQUENCY, frequency, loss))
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.semilogx(frequency / 1e9, loss)
    axes.plot([REFERENCE_FREQUENCY / 1e9], [at_reference], "o", color="tab:red")
    axes.annotate(f"{at_reference:.2f} dB at 1.25 GHz", (REFERENCE_FREQUENCY / 1e9, at_reference),
                  textcoords="offset points", xytext=(8, 8))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential S21 (dB)")
    axes.set_ylim(max(-60, loss.min() - 2), 2)
    axes.set_title(f"channel S21, 100 ohm reference\nmade by {command}", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    return path


# Command line

def check(folder=None):
    """Every figure the command prints, as a dict."""
    folder = Path(folder or RUN_FOLDER)
    figures = dict(loss_bench(folder / "loss"))
    delay = netlist_delay(NETLIST.read_text())

    frequency, response = s21(folder=folder / "s21")
    time, value = pulse_from_s21(frequency, response, delay)
    transient_time, transient = pulse_transient(folder=folder / "pulse")
    figures.update(compare(transient_time, transient, time, value))
    figures["pulse_peak"] = float(np.max(transient))
    figures["pulse_peak_time_ns"] = float(transient_time[np.argmax(transient)] * 1e9)
    figures["t_line_delay_ns"] = delay * 1e9
    offsets, samples = cursors(transient_time, transient)
    for offset, sample in zip(offsets, samples):
        name = "main" if offset == 0 else f"pre{-offset}" if offset < 0 else f"post{offset}"
        figures[f"cursor_{name}"] = float(sample)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Channel loss, pulse and FFT check")
    parser.add_argument("--plot", action="store_true", help="write doc/img/channel_loss.png")
    parser.add_argument("--netlist", action="store_true", help="rewrite channel/channel.spice from the fit")
    options = parser.parse_args(argv)

    if options.netlist:
        NETLIST.write_text(netlist())
        print(f"wrote {NETLIST.relative_to(kit.ROOT)}")
    try:
        figures = check()
        if options.plot:
            frequency, response = read_s21(RUN_FOLDER / "s21" / "result.raw")
            print(f"wrote {plot(frequency, response).relative_to(kit.ROOT)}")
    except (kit.SimulationError, ValueError) as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""README and datasheet figures: the duty training trace and far-end bathtub on the model at typical, and
de-emphasis against post code on transistors at the four corners."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import budget, calibrate, kit, model  # noqa: E402

COMMAND = "make figures"
SIZE = (6, 3.5)
DPI = 100
TRAINING_OFFSET_MV = 5.0
CASES = kit.ROOT / "tests" / "cases"
MODEL_RUN = kit.ROOT / "build" / "run" / "model-typ"

# Bit error ratios of the bathtub walls, from just inside the Diracs down past the 1e-12 target
BATHTUB_BERS = np.logspace(math.log10(0.49), -16, 200)

TRACE = re.compile(r"trace (\d+) code (\d+) evenodd (\S+) chop ([01]) cmp ([01]) sequencer \d+ search \d+ tracker \d+")


class FigureError(RuntimeError):
    pass


@dataclass
class Training:
    cycles: np.ndarray
    code: np.ndarray
    evenodd_ps: np.ndarray
    chop: np.ndarray
    cmp: np.ndarray
    final_code: int
    final_cycles: int
    null_code: float


# Training trace

def parse_trace(text):
    """Columns of the model's 'trace' lines: word clock, code, even/odd (ps), CHOP and CMP."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("trace"):
            continue
        match = TRACE.fullmatch(line.strip())
        if not match:
            raise FigureError(f"line {number}: unreadable trace line {line!r}")
        try:
            evenodd = float(match.group(3))
        except ValueError:
            raise FigureError(f"line {number}: unreadable even/odd in {line!r}") from None
        if not math.isfinite(evenodd):
            raise FigureError(f"line {number}: even/odd not finite in {line!r}")
        rows.append((int(match.group(1)), int(match.group(2)), evenodd, int(match.group(4)), int(match.group(5))))
    if not rows:
        raise FigureError("no trace lines: was the model run with +trace?")
    cycles = np.array([row[0] for row in rows])
    if cycles[0] != 1 or np.any(np.diff(cycles) != 1):
        raise FigureError("trace lines must count the word clocks 1, 2, 3 ... without a gap")
    return tuple(np.array([row[column] for row in rows]) for column in range(5))


def training_run(folder, table, sensor, offset_mv=TRAINING_OFFSET_MV):
    """The logic's calibration on the model with its trace on; raises unless it ends with DCC_DONE."""
    folder = Path(folder)
    vvp = calibrate.compile_model(folder)
    arguments = calibrate.model_arguments(folder, table, sensor, offset_mv, 0.0)
    simulator = shutil.which("vvp")
    if not simulator:
        raise FigureError("vvp is not on PATH")
    try:
        done = subprocess.run([simulator, "-n", vvp.name, *arguments, "+trace"], cwd=folder, capture_output=True,
                              text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise FigureError(f"vvp had not finished the DCC model in {folder} after 2 minutes") from None
    log = done.stdout + done.stderr
    (folder / "training.log").write_text(log)
    problems = [line for line in log.splitlines() if re.search(r"\b(error|fatal|sorry)\b", line, re.IGNORECASE)]
    found = calibrate.LINE.findall(done.stdout)
    if done.returncode != 0 or problems or len(found) != 1:
        reason = problems[0] if problems else f"exit code {done.returncode}, {len(found)} result lines"
        raise FigureError(f"traced DCC model run in {folder} failed: {reason}")
    _, _, cycles, code, done_flag, fail_flag, *_ = (int(value) for value in found[0])
    if not done_flag or fail_flag:
        raise FigureError(f"traced calibration in {folder} ended with DCC_FAIL, there is no training to plot")

    columns = parse_trace(done.stdout)
    if columns[0][-1] != cycles or columns[1][-1] != code:
        raise FigureError(f"trace ends at word clock {columns[0][-1]} code {columns[1][-1]}, "
                          f"the result line reads {cycles} and {code}")
    return Training(*columns, final_code=code, final_cycles=cycles, null_code=calibrate.null_code(table, sensor))


def training_png(training, path, title):
    """Trial code against word clocks, one colour a CHOP state, with the null and the final code, and
    below it the comparator's decision at each word clock."""
    figure, (axes, decisions) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] + 1.2), sharex=True,
                                              gridspec_kw={"height_ratios": [3, 1]})
    for chop, colour in ((0, "tab:blue"), (1, "tab:orange")):
        shown = np.where(training.chop == chop, training.code.astype(float), np.nan)
        if np.any(training.chop == chop):
            axes.step(training.cycles, shown, where="post", color=colour, linewidth=1.2, label=f"search, CHOP {chop}")
            decisions.plot(training.cycles[training.chop == chop], training.cmp[training.chop == chop], "|",
                           color=colour, markersize=4)
    axes.axhline(training.null_code, color="gray", linestyle="--", linewidth=0.9,
                 label=f"null, code {training.null_code:.1f}")
    axes.plot([training.final_cycles], [training.final_code], "o", color="tab:red",
              label=f"mean, code {training.final_code} at {training.final_cycles} WCLK")
    axes.set_xlim(0, training.final_cycles * 1.03)
    axes.set_ylim(0, max(200, int(training.code.max()) + 70))
    axes.set_ylabel("trial code")
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small", loc="upper right")
    decisions.set_ylim(-0.4, 1.4)
    decisions.set_yticks([0, 1])
    decisions.set_ylabel("CMP")
    decisions.set_xlabel("word clocks after reset (WCLK)")
    decisions.grid(True, alpha=0.3)
    _save(figure, path)


# De-emphasis against post code

DEEMPH_CODE = re.compile(r"^db_code(\d+)\s*=\s*(\S+)", re.MULTILINE)
DEEMPH_CORNERS = ("typ", "slow", "cold", "fast")


def deemph_codes(text):
    """De-emphasis (dB) of each post code from the deemph deck's printout, codes 0 to 13 in order."""
    values = {int(code): float(value) for code, value in DEEMPH_CODE.findall(text)}
    if sorted(values) != list(budget.POST_CODES):
        raise FigureError(f"the deemph log gives post codes {sorted(values)}, not 0 to {budget.POST_CODES[-1]}")
    if not all(math.isfinite(value) for value in values.values()):
        raise FigureError("the deemph log holds a value that is not a number")
    return np.array([values[code] for code in budget.POST_CODES])


def deemph_run(folder, corner):
    """benches/deemph.spice at one corner, as sign-off runs it; the de-emphasis of each code."""
    deck = (kit.ROOT / "benches" / "deemph.spice").read_text()
    log = kit.run(kit.assemble(deck, kit.header(corner), kit.circuits()), Path(folder) / corner, "deemph", minutes=10)
    return deemph_codes(log)


def deemph_png(measured, path, title):
    """Measured de-emphasis of every post code at each corner, beside the budget's ideal taps."""
    codes = np.array(budget.POST_CODES)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(codes, [budget.deemphasis_db(code) for code in codes], "k--", linewidth=1.0, label="budget, ideal taps")
    for corner, values in measured.items():
        axes.plot(codes, values, "o-", markersize=3, linewidth=1.0, label=corner)
    axes.axhline(6.0, color="gray", linestyle=":", linewidth=0.9)
    axes.text(0.2, 6.15, "6 dB, the least at the top code", fontsize=8, color="gray")
    axes.set_xlabel("post code")
    axes.set_ylabel("de-emphasis at the near-end pad (dB)")
    axes.set_xticks(codes)
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small", loc="lower right")
    _save(figure, path)


# Bathtub

def bathtub_walls(opening_ui, jitter_rms_ps, bers=BATHTUB_BERS):
    """Left and right wall of the dual-Dirac bathtub, in UI from the eye centre, at each bit error ratio."""
    half = np.array([model.bathtub_margin_ui(opening_ui, jitter_rms_ps, ber=ber) for ber in bers]) / 2
    return -half, half


def opening_ui(figures):
    """Zero-crossing opening that the model's margin was taken from.

    eye_figures reports the margin and the eye width against the bits sent, but not the crossing
    opening itself, so it is recovered here from margin = opening - 2 Q sigma.
    """
    opening = figures["margin_ui"] - model.bathtub_margin_ui(0.0, figures["jitter_rms_ps"])
    if not -1e-9 <= opening <= 1 + 1e-9:
        raise FigureError(f"margin {figures['margin_ui']:.4g} UI gives an opening of {opening:.4g} UI, outside 0..1")
    return float(min(max(opening, 0.0), 1.0))


def farend_figures(run):
    """The model's far-end eye figures at typical, again from the code table, sensor and pulse of a model run."""
    run = Path(run)
    table = calibrate.load_table(run / "dcc_table_42.txt")
    values = calibrate.load_sensor(run / "sensor.txt")
    pulse = run / "pulse" / "pulse.txt"
    if not pulse.is_file():
        raise FigureError(f"{pulse}: no such pulse file, run python3 -m slotdriver.model --corner typ --out {run}")
    work = run / "figures"
    nominal = model.search(work, table, values)[values["offset_mv"]]
    time, far, bits, start = model.farend(work / "farend", pulse, nominal.evenodd_ps)
    return {"code": nominal.code, "evenodd_ps": nominal.evenodd_ps} | model.eye_figures(time, far, bits, start)


def bathtub_png(figures, path, title):
    """Both walls of the bathtub on a log BER axis, with the 1e-12 target and the margin there."""
    opening = opening_ui(figures)
    left, right = bathtub_walls(opening, figures["jitter_rms_ps"])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogy(left, BATHTUB_BERS, color="tab:blue")
    axes.semilogy(right, BATHTUB_BERS, color="tab:blue")
    axes.axhline(model.BER, color="gray", linestyle="--", linewidth=0.9)
    margin = figures["margin_ui"]
    if margin > 0:
        axes.annotate("", xy=(margin / 2, model.BER), xytext=(-margin / 2, model.BER),
                      arrowprops={"arrowstyle": "<->", "color": "tab:red"})
    axes.text(0.0, model.BER * 30, f"margin {margin:.3f} UI at BER {model.BER:g}", ha="center", fontsize=8,
              color="tab:red")
    axes.text(-0.48, 1e-15, f"opening {opening:.3f} UI, {figures['jitter_rms_ps']:g} ps rms, code {figures['code']:.0f}",
              fontsize=8)
    axes.set_xlim(-0.5, 0.5)
    axes.set_ylim(1e-16, 1)
    axes.set_xlabel("sampling phase from eye centre (UI)")
    axes.set_ylabel("bit error ratio")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="major", alpha=0.3)
    _save(figure, path)


def _save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Description": f"generated by {COMMAND} (python3 -m slotdriver.figures)"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", default=str(MODEL_RUN), help="folder of a model run at typical")
    parser.add_argument("--cases", default=str(CASES), help="folder of the typical code tables")
    parser.add_argument("--work", default=str(kit.ROOT / "build" / "run" / "figures"), help="folder of the traced run")
    parser.add_argument("--img", default=str(kit.ROOT / "doc" / "img"), help="folder of the PNG files")
    parser.add_argument("--deemph", action="store_true",
                        help="only the de-emphasis plot, from benches/deemph.spice at the four corners")
    options = parser.parse_args(argv)

    if options.deemph:
        try:
            measured = {corner: deemph_run(Path(options.work) / "deemph", corner) for corner in DEEMPH_CORNERS}
        except (FigureError, kit.SimulationError, OSError) as problem:
            print(f"figures: {problem}", file=sys.stderr)
            return 1
        deemph_png(measured, Path(options.img) / "deemph.png",
                   "De-emphasis at the near-end pad against post code\n"
                   "(make deemph-plot, benches/deemph.spice, schematic)")
        for corner, values in measured.items():
            print(f"deemph {corner}: " + " ".join(f"{value:.2f}" for value in values))
        return 0

    try:
        cases = Path(options.cases)
        table = calibrate.load_table(cases / "dcc_table_42_typ.txt")
        sensor = calibrate.load_sensor(cases / "dcc_sensor_typ.txt")
        training = training_run(Path(options.work) / "training", table, sensor)
        training_png(training, Path(options.img) / "training_typ.png",
                     f"Duty training on the real-number model at typical, 42 % clock, {TRAINING_OFFSET_MV:+g} mV offset\n({COMMAND})")
        print(f"training: code = {training.final_code} cycles = {training.final_cycles} "
              f"null_code = {training.null_code:.2f}")

        figures = farend_figures(options.model)
        bathtub_png(figures, Path(options.img) / "bathtub_typ.png",
                    f"Dual-Dirac bathtub of the model's far-end eye at typical, {figures['jitter_rms_ps']:g} ps rms\n"
                    f"({COMMAND}, from python3 -m slotdriver.model --corner typ)")
        print(" ".join(f"{key} = {value:.4g}" for key, value in figures.items()))
    except (FigureError, calibrate.CalibrationError, model.ModelError, kit.SimulationError, OSError,
            ValueError) as problem:
        print(f"figures: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

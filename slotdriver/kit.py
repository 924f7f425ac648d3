"""Corner model cards and ngspice runs on the SG13G2 kit."""

import locale
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tx.limits.toml"
CONFIG = ROOT / "signoff" / "tx.toml"

# Same sections as the sign-off header, so hand runs and signed runs see one model set
SECTIONS = {"MOSlv": "mos_{process}", "MOShv": "mos_{process}", "RES": "res_{res}", "CAP": "cap_{cap}",
            "HBT": "hbt_{hbt}"}


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise SimulationError("PDK_ROOT does not hold ihp-sg13g2")
    return Path(root)


def corners():
    table = tomllib.loads(LIMITS.read_text())
    found = {}
    for entry in table["corner"]:
        found[entry["name"]] = {"process": entry["process"], "vdd": entry["vdd"], "temp": entry["temp"],
                                "res": entry.get("res", "typ"), "cap": entry.get("cap", "typ"),
                                "hbt": entry.get("hbt", "typ")}
    return found


def corner(name):
    table = corners()
    if name not in table:
        raise SimulationError(f"unknown corner {name!r}; the corners are {', '.join(table)}")
    return table[name]


PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")


def crossed(name, process=None, vdd=None, temp=None, res=None, cap=None):
    """A named corner with some of its values replaced, for hand runs at crossings outside the locked corners."""
    values = dict(corner(name))
    changes = {"process": process, "vdd": vdd, "temp": temp, "res": res, "cap": cap}
    values.update({key: value for key, value in changes.items() if value is not None})
    if values["process"] not in PROCESSES:
        raise SimulationError(f"unknown process {values['process']!r}; the processes are {', '.join(PROCESSES)}")
    for key in ("res", "cap"):
        if values[key] not in PASSIVES:
            raise SimulationError(f"unknown {key} corner {values[key]!r}; they are {', '.join(PASSIVES)}")
    values["name"] = f"{values['process']}-{values['vdd']:g}v-{values['temp']:g}c-{values['res']}-{values['cap']}"
    return values


def add_crossing_options(parser):
    """--process, --vdd, --temp, --res and --cap, each replacing that value of --corner."""
    group = parser.add_argument_group("crossed corner (hand runs only)")
    group.add_argument("--process", choices=PROCESSES)
    group.add_argument("--vdd", type=float)
    group.add_argument("--temp", type=float)
    group.add_argument("--res", choices=PASSIVES)
    group.add_argument("--cap", choices=PASSIVES)


def chosen_corner(options):
    """The --corner name, or the crossed corner's values when any crossing option is given."""
    changes = {key: getattr(options, key, None) for key in ("process", "vdd", "temp", "res", "cap")}
    if all(value is None for value in changes.values()):
        return options.corner
    if not options.corner:
        raise SimulationError("a crossed corner needs --corner for the values it keeps")
    return crossed(options.corner, **changes)


def corner_label(chosen):
    return chosen if isinstance(chosen, str) else chosen["name"]


def spice_options():
    """The [spice] options of the sign-off configuration, which signoff puts on its header's .option line."""
    return tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")


def header(name, seed=None):
    """Model cards, options, temperature and vdd of a corner (a name or crossed values), as signoff's header gives them."""
    values = corner(name) if isinstance(name, str) else name
    folder = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    mismatch = "_mismatch" if seed else ""
    lines = [f".lib {folder}/corner{part}.lib {section.format(**values)}{mismatch}" for part, section in SECTIONS.items()]
    dio = values["process"] if values["process"] in ("ss", "ff") else "tt"
    lines += [f".lib {folder}/cornerDIO.lib dio_{dio}", f".include {folder}/sg13g2_bondpad.lib"]
    lines += [f".option seed={seed or 1} {spice_options()}".rstrip(), f".temp {values['temp']}", f".param vdd={values['vdd']}"]
    return "\n".join(lines) + "\n"


def spiceinit(folder, reference=False):
    """Start-up file of a run folder; with `reference`, ngspice prints the transient's time as it goes."""
    osdi = sorted((pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    # Decks name their includes from the project root (.include circuits/lane.spice)
    lines = ["set num_threads=1", "set ng_nomodcheck", *([] if reference else ["set norefvalue"]), "set numdgt=10",
             f"set sourcepath = ( {ROOT} )"]
    lines += [f"osdi {path}" for path in osdi]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def bench_inputs(bench, corner_name=None, out=None, extracted=None):
    """Header text, netlist text, run folder and vdd of a command bench.

    Under sign-off they come from SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD. A hand run
    at a corner builds them from the kit and every leaf cell, in build/run/BENCH-CORNER unless `out` is given.
    """
    if corner_name:
        values = corner(corner_name) if isinstance(corner_name, str) else corner_name
        folder = Path(out or ROOT / "build" / "run" / f"{bench}-{corner_label(corner_name)}")
        return header(values), circuits(extracted=extracted), folder, values["vdd"]
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    if missing := [name for name in names if not os.environ.get(name)]:
        raise SimulationError(f"{', '.join(missing)} not set: run under signoff, or give --corner")
    return (Path(os.environ["SIGNOFF_HEADER"]).read_text(), Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
            Path(os.environ["SIGNOFF_DIR"]) / bench, float(os.environ["SIGNOFF_VDD"]))


def run_folder(bench, out=None):
    """Run folder of a bench with no corner: the given one, else $SIGNOFF_DIR/BENCH, else build/run/BENCH."""
    if out:
        return Path(out)
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / bench
    return ROOT / "build" / "run" / bench


# Schematic of the drawn block, which an extracted netlist replaces
DRAWN = ("clkmux.spice", "clkbuf.spice", "dccdac.spice", "mux2cml.spice")


def circuits(exclude=("lane.spice",), extracted=None):
    """Every leaf cell netlist, as one text, for runs outside sign-off.

    With `extracted` (make extract writes build/extracted/clkmux_folded.spice) clkmux comes from that
    netlist in place of its schematic.
    """
    if extracted:
        exclude = tuple(exclude) + DRAWN
    files = sorted(path for path in (ROOT / "circuits").glob("*.spice") if path.name not in exclude)
    texts = [path.read_text() for path in files]
    if extracted:
        texts.append(Path(extracted).read_text())
    return "\n".join(texts)


def drawn_source(netlist):
    """Whether the netlist holds clkmux extracted or as its schematic, for figure titles."""
    return "clkmux extracted" if re.search(r"^\*\s*clkmux, extracted by", netlist, re.MULTILINE) else "schematic"


# Label of the progress lines that kit.run writes to stderr, None for none. A bench that runs for
# minutes sets it (python3 -m slotdriver.lane sets "lane"), and progress_root to its run folder, which
# the lines name each deck from.
progress_label = None
progress_root = None
CHANNEL = ROOT / "channel" / "channel.spice"


def assemble(deck_text, header_text, netlist):
    """The deck with the corner's models, the leaf cells and the channel after its title line."""
    title, _, body = deck_text.partition("\n")
    channel = f'.include "{CHANNEL}"' if CHANNEL.exists() else ""
    return "\n".join([title, header_text, netlist, channel, body])


PROGRESS_SECONDS = 60

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
TRANSIENT = re.compile(r"^\s*\.?tran\s+\S+\s+(\d+\.?\d*(?:e[-+]?\d+)?)([fpnum]?)s?(?:\s|$)", re.IGNORECASE | re.MULTILINE)


def transient_stop(text):
    """Stop time in s of a deck's first tran line, None where it has none (a trim deck's is in its stimulus)."""
    found = TRANSIENT.search(text)
    if not found:
        return None
    return float(found.group(1)) * SCALE[found.group(2).lower()]


# A deck's control-block tran line with its stop time in ns, as the lane and handoff decks give it
TRAN_NS = re.compile(r"^(\s*tran\s+\S+\s+)([\d.]+)n\s*$", re.MULTILINE)


def stop_ns(text, deck):
    """Stop time in s of a deck's tran line; a deck without one raises ValueError."""
    stop = transient_stop(text)
    if stop is None:
        raise ValueError(f"the {deck} deck has no tran line with a stop time")
    return stop


def with_stop(text, stop):
    """The deck with the stop time of its tran line in ns set to `stop` in s."""
    changed, count = TRAN_NS.subn(lambda found: f"{found.group(1)}{stop * 1e9:.6g}n", text, count=1)
    if not count:
        raise ValueError("the deck has no tran line with a stop time in ns to set")
    return changed


def deck_label(folder, name):
    """A deck's name in progress lines: its path under progress_root, else its own name."""
    path = Path(folder) / name
    if progress_root is not None:
        try:
            return str(path.resolve().relative_to(Path(progress_root).resolve()))
        except ValueError:
            pass
    return name


def run(deck_text, folder, name="run", minutes=30, stop=None):
    """Run one deck in its own folder with one thread; return the log text or raise on any failure.

    While progress_label is set, a line on stderr names the deck and another gives the deck, the
    transient's time and the run's CPU at least every PROGRESS_SECONDS. `stop`, the transient's stop
    time in s, only completes those lines; without it the deck's own tran line gives it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    label = progress_label
    spiceinit(folder, reference=bool(label))
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text if deck_text.rstrip().lower().endswith(".end") else deck_text + "\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    if label:
        say(f"{label}: {name} deck in {folder}")
        stop = stop if stop is not None else transient_stop(deck_text)

    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE)
    tracker = ReferenceTracker()
    readers = [_Reader(stream, tracker) for stream in (process.stdout, process.stderr)]
    try:
        _wait(process, deck, minutes, label, stop, tracker, deck_label(folder, name) if label else None)
    except BaseException:
        process.kill()
        process.wait()
        raise
    finally:
        for reader in readers:
            reader.join()
    text = "".join(strip_references(reader.text()) for reader in readers)
    log.write_text(text)
    problems = [line for line in text.splitlines() if _fatal(line) and not REVERSAL.search(line)]
    if process.returncode != 0 or problems:
        raise SimulationError(f"ngspice failed on {deck}: {(problems or ['exit code %d' % process.returncode])[0]}")
    late = max((float(ahead) - float(back) for ahead, back in REVERSAL.findall(text)), default=0.0)
    if late > REVERSAL_LIMIT:
        raise SimulationError(f"the logic ran {late * 1e12:.1f} ps ahead of ngspice in {deck}")
    return text


def _wait(process, deck, minutes, label, stop, tracker, shown=None):
    deadline = time.monotonic() + minutes * 60
    while True:
        wait = deadline - time.monotonic()
        if label:
            wait = min(wait, PROGRESS_SECONDS)
        try:
            process.wait(timeout=max(wait, 0))
            return
        except subprocess.TimeoutExpired:
            if time.monotonic() >= deadline:
                raise SimulationError(f"ngspice had not finished {deck} after {minutes} minutes") from None
            if label:
                say(progress_line(label, tracker.latest, stop, _running_cpu(process.pid), shown))


# Decks of one bench run side by side in threads, so each line goes out in one write
_SAY = threading.Lock()


def say(line):
    with _SAY:
        sys.stderr.write(line + "\n")
        sys.stderr.flush()


# Without norefvalue, ngspice in batch mode writes " Reference value :  4.00000e-08" and a carriage
# return a quarter second of CPU apart, so a long transient leaves thousands of them in its output.
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FRAGMENT = re.compile(rf"[ \t]*Reference value[ \t]*:[ \t]*(?:{NUMBER})?\r?")
REFERENCE = re.compile(rf"Reference value[ \t]*:[ \t]*({NUMBER})\r".encode())


def reference_times(data):
    """Transient times in s of the whole Reference value fragments in ngspice's output bytes.

    A fragment counts only when its number ends in the carriage return and reads as a finite time.
    """
    times = [float(match.group(1)) for match in REFERENCE.finditer(data)]
    return [value for value in times if math.isfinite(value) and value >= 0]


def strip_references(text):
    """Log text without the Reference value fragments, with newlines as text-mode reading gives them."""
    return FRAGMENT.sub("", text).replace("\r\n", "\n").replace("\r", "\n")


class ReferenceTracker:
    """Latest transient time in the output chunks fed to it, in whatever pieces they arrive."""

    # longer than a fragment, so one split between two chunks is read whole
    CARRY = 256

    def __init__(self):
        self.latest = None
        self._pending = {}
        self._lock = threading.Lock()

    def feed(self, chunk, stream=0):
        with self._lock:
            data = self._pending.get(stream, b"") + chunk
            end = data.rfind(b"\r") + 1
            times = reference_times(data[:end])
            self._pending[stream] = data[end:][-self.CARRY:]
            if times:
                self.latest = times[-1]


class _Reader(threading.Thread):
    """Reads one output stream of ngspice to its end, passing each chunk on to the tracker."""

    def __init__(self, stream, tracker):
        super().__init__(daemon=True)
        self.stream, self.tracker, self.chunks = stream, tracker, []
        self.start()

    def run(self):
        descriptor = self.stream.fileno()
        while chunk := os.read(descriptor, 65536):
            self.chunks.append(chunk)
            self.tracker.feed(chunk, descriptor)
        self.stream.close()

    def text(self):
        return b"".join(self.chunks).decode(locale.getpreferredencoding(False))


def progress_line(label, reached, stop, cpu, deck=None):
    """One progress line, such as "lane: model/table42/coarse/clkmux_trim transient at 40.2 of 84.0 ns, 3.1 CPU min"."""
    where = "no transient time yet" if reached is None else f"transient at {reached * 1e9:.1f}"
    if reached is not None:
        where += f" of {stop * 1e9:.1f} ns" if stop else " ns"
    return f"{label}: " + (f"{deck} " if deck else "") + where + ("" if cpu is None else f", {cpu / 60:.1f} CPU min")


def _running_cpu(pid):
    """CPU seconds of a running process from /proc, None where that can't be read."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, IndexError, ValueError):
        return None


# The Icarus shim reports it when ngspice rejects a step that the logic has already passed. The logic
# then takes its inputs that much late, which is harmless while it is a few ps against a 3.2 ns cycle.
REVERSAL = re.compile(r"time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI")
REVERSAL_LIMIT = 20e-12


def _fatal(line):
    lowered = line.strip().lower()
    return (lowered.startswith(("error", "fatal")) or "timestep too small" in lowered
            or "simulation(s) aborted" in lowered or "no such command" in lowered
            or "could not find" in lowered or lowered.startswith("unable to open"))


def cpu_seconds():
    """CPU seconds of this process and every finished child, such as ngspice and Icarus."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

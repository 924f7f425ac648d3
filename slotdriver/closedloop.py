"""Closed duty loop of one mismatch sample: tx_logic's own calibration around the transistor blocks."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from . import kit, rtl, waves
from .dccmc import DUTY
from .trim import EDGE_PS

WRAPPER = Path("benches") / "closedloop_cosim.sv"
VVP_NAME = "closedloop_cosim.vvp"
RAW = "closedloop.raw"

WORD_CLOCK = 6.4e-9
RESET = 12e-9
TIMEOUT = 4096
# The model takes 1638 word clocks to DCC_DONE, and every moved bracket adds about 70
CYCLES = 2000
AGREEMENT = 1

# Largest step as in the lane, output grid and the wrapper's clock-to-output
MAX_STEP = 10e-12
OUTPUT_STEP = 50e-12
DELAY_PS = 300

RESULT_NODES = ["done", "fail", *(f"code{bit}" for bit in range(7, -1, -1))]
SAVED = ["done", "fail", *(f"code{bit}" for bit in range(8)), "wclk", "rst", "chop", "cmp", "sign",
         "dcct0", "ck312", "e", "o", "xsense.inp", "xsense.inn"]

LINE = re.compile(r"^closedloop cycles=(\d+) code=(\d+) done=([01]) fail=([01]) low=(-?\d+) high=(-?\d+) "
                  r"time_ps=(\d+)\s*$", re.MULTILINE)


class LoopError(RuntimeError):
    pass


# Deck

BODY = """\
.param duty={duty:g} period=800p edge={edge:g}p
.param ramp={{edge/0.6}}

* block supplies, shared as on the trim bench
VBIAS VDDBIAS 0 {{vdd}}
VCLK VDDCLK 0 {{vdd}}
VMUX VDDMUX 0 {{vdd}}
VDIV VDDDIV 0 {{vdd}}
VLAT VDDLAT 0 {{vdd}}
VPRE VDDPRE 0 {{vdd}}
VDRV VDDDRV 0 {{vdd}}
VC2C VDDC2C 0 {{vdd}}
VDVC VDDDVC 0 {{vdd}}
VTREE VDDTREE 0 {{vdd}}
VLOG VDDLOG 0 {{vdd}}

* reference current through 50 ohm, on from the operating point
IIREF 0 IREFS 100u
RIREF IREFS IREF 50

* bench clock through 50 ohm
VCKP CKPS 0 PULSE({{vdd-0.6}} {{vdd}} 1n {{ramp}} {{ramp}} {{duty*period-ramp}} {{period}})
VCKN CKNS 0 PULSE({{vdd}} {{vdd-0.6}} 1n {{ramp}} {{ramp}} {{duty*period-ramp}} {{period}})
RCKP CKPS CKP 50
RCKN CKNS CKN 50

* reset through 50 ohm
VRST RSTS 0 PWL(0 {{vdd}} {reset:.6g} {{vdd}} {release:.6g} 0)
RRST RSTS RST 50

* comparator threshold trim at zero, as on the trim bench
VTRIM TRIMZERO 0 0

* The kit draws each device's mismatch in instance order, so the trim bench's instances come first and
* in its order. A seed then gives these devices the values of the short method's code tables.
XBIAS IREF NBIAS LINEG VDDBIAS 0 bias
XCLKMUX CKP CKN DCCT0 DCCT1 DCCT2 DCCT3 DCCT4 DCCT5 DCCT6 DCCB0 DCCB1 DCCB2 DCCB3 SIGN
+ MAP MAN MBP MBN PAP PAN PBP PBN MAINP MAINN POSTP POSTN CK CKB NBIAS LINEG VDDCLK VDDMUX 0 clkmux
XSENSE CK CKB CHOP WCLK TRIMZERO TRIMZERO TRIMZERO TRIMZERO TRIMZERO CMP NBIAS VDDLAT 0 dutysense
XDIV CK CKB D625 D625B NBIAS VDDDIV 0 div2cml
XLAT1 E EB CKB CK MAP MAN NBIAS VDDLAT 0 latchcml
XLAT2 O OB CKB CK L2P L2N NBIAS VDDLAT 0 latchcml
XLAT3 L2P L2N CK CKB MBP MBN NBIAS VDDLAT 0 latchcml
XLAT4 MBP MBN CKB CK PAP PAN NBIAS VDDLAT 0 latchcml
XLAT5 MAP MAN CK CKB PBP PBN NBIAS VDDLAT 0 latchcml
XPRE MAINP MAINN POSTP POSTN MOP MON POP PON NBIAS VDDPRE 0 predriver
{driver}
* divider chain and serialiser tree
XC2C D625 D625B CK625 CK625B NBIAS VDDC2C 0 cml2cmos
XDVC CK625 RST CK312 CK312B VDDDVC 0 div2cmos
XM84A SER0 SER4 CK312 S0 S0B VDDTREE 0 mux2cmos
XM84B SER2 SER6 CK312 S1 S1B VDDTREE 0 mux2cmos
XM84C SER1 SER5 CK312 S2 S2B VDDTREE 0 mux2cmos
XM84D SER3 SER7 CK312 S3 S3B VDDTREE 0 mux2cmos
XM42E S0 S1 CK625 E EB VDDTREE 0 mux2cmos
XM42O S2 S3 CK625 O OB VDDTREE 0 mux2cmos

* logic input on CMP, as on the comparator's offset bench
XCMPP CMPL CMP VDDLOG VDDLOG sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XCMPN CMPL CMP 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* estimated wire loads, as in the lane
CWCK CK 0 40f
CWCKB CKB 0 40f
CWD625 D625 0 8f
CWD625B D625B 0 8f
CWCK625 CK625 0 15f
CWCK312 CK312 0 15f
CWSER0 SER0 0 10f
CWSER1 SER1 0 10f
CWSER2 SER2 0 10f
CWSER3 SER3 0 10f
CWSER4 SER4 0 10f
CWSER5 SER5 0 10f
CWSER6 SER6 0 10f
CWSER7 SER7 0 10f
CWS0 S0 0 5f
CWS1 S1 0 5f
CWS2 S2 0 5f
CWS3 S3 0 5f
CWE E 0 10f
CWEB EB 0 10f
CWO O 0 10f
CWOB OB 0 10f
CWMAP MAP 0 8f
CWMAN MAN 0 8f
CWMBP MBP 0 8f
CWMBN MBN 0 8f
CWPAP PAP 0 5f
CWPAN PAN 0 5f
CWPBP PBP 0 5f
CWPBN PBN 0 5f
CWL2P L2P 0 5f
CWL2N L2N 0 5f
CWMAINP MAINP 0 20f
CWMAINN MAINN 0 20f
CWPOSTP POSTP 0 20f
CWPOSTN POSTN 0 20f
CWMOP MOP 0 40f
CWMON MON 0 40f
CWPOP POP 0 30f
CWPON PON 0 30f
CWCMP CMP 0 5f
CWNBIAS NBIAS 0 50f
CWLINEG LINEG 0 20f
{driver_wires}
* logic: tx_logic in d_cosim, calibrating from reset
ALOGIC_IN [CK312 RST CMP] [DCK312 DRST DCMP] LOGIC_ADC
ALOGIC [DCK312 DRST DCMP] [{digital}] LOGIC_SIM
ALOGIC_OUT [{digital}]
+ [{analog}] LOGIC_DAC

* Both thresholds sit at vdd/2 because an unknown level would reach Icarus as x, and 0-x-1 clocks a
* flop twice. Every bridge delay is 1 ps, so that the wrapper's delay is the only clock-to-output.
.model LOGIC_ADC adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model LOGIC_SIM d_cosim simulation="ivlng" sim_args=["./{vvp}"] delay=1p
.model LOGIC_DAC dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1e-15 t_rise=80p t_fall=80p

* the lane's options, and only the 50 ps output grid written
.options method=gear reltol=1e-3 interp
.control
set filetype=binary
save {saved}
stop when v(done) > {half:.4g}
stop when v(fail) > {half:.4g}
tran {output_step:.3g} {stop:.6g} 0 {max_step:.3g}
write {raw} {saved}
rusage everything
.endc
"""

DRIVER = """\
XDRV MOP MON POP PON POSTS0 POSTS1 POSTS2 POSTS3
+ DRVEN TXP TXN NBIAS VDDDRV 0 driver
XPADP PADP TXP VDDDRV 0 padesd
XPADN PADN TXN VDDDRV 0 padesd
* bench receiver in place of the channel
RLOAD PADP PADN 100
"""

DRIVER_WIRES = """\
CWTXP TXP 0 20f
CWTXN TXN 0 20f
"""

LINES = ["ser0", "ser1", "ser2", "ser3", "ser4", "ser5", "ser6", "ser7", "wclk",
         "sign", *(f"dcct{bit}" for bit in range(7)), *(f"dccb{bit}" for bit in range(4)), "chop"]
DRIVER_LINES = [*(f"posts{bit}" for bit in range(4)), "drven"]


def stop_time(cycles):
    return RESET + cycles * WORD_CLOCK


def deck(header, netlist, vdd, cycles=CYCLES, driver=False):
    """The closed-loop deck of one corner or sample.

    Without the driver the predriver is the muxes' last load and its outputs carry their wires only.
    The driver and pads cost a quarter of the CPU and do not load the clock net.
    """
    lines = LINES + DRIVER_LINES + RESULT_NODES
    digital = " ".join(f"D{name.upper()}" for name in lines)
    analog = " ".join(name.upper() for name in lines)
    body = BODY.format(duty=DUTY, edge=EDGE_PS, reset=RESET, release=RESET + 0.1e-9,
                       driver=DRIVER if driver else "", driver_wires=DRIVER_WIRES if driver else "",
                       digital=digital, analog=analog, vvp=VVP_NAME, saved=" ".join(f"v({name})" for name in SAVED),
                       half=vdd / 2, output_step=OUTPUT_STEP, stop=stop_time(cycles), max_step=MAX_STEP, raw=RAW)
    title = "closedloop: tx_logic calibrating the transistor clkmux through dutysense, 42 % bench clock"
    return "\n".join([title, header, netlist, body])


def compile_logic(folder, delay_ps=DELAY_PS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / VVP_NAME
    target.unlink(missing_ok=True)
    command = [rtl._tool("iverilog"), "-g2012", "-s", "closedloop_cosim", f"-Pclosedloop_cosim.DELAY_PS={delay_ps}",
               "-o", str(target), str(kit.ROOT / WRAPPER), *map(str, sorted((kit.ROOT / "rtl").glob("*.sv")))]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or not target.is_file():
        raise LoopError(f"iverilog failed on the closed-loop wrapper:\n{(done.stdout + done.stderr).strip()}")
    return target


# Results

def logic_line(log):
    """Word clocks, code, flags and search codes that the wrapper prints when DONE or FAIL rises."""
    found = LINE.findall(log)
    if not found:
        return None
    if len(found) > 1:
        raise LoopError(f"the logic reported {len(found)} results, one is expected")
    cycles, code, done, fail, low, high, time_ps = map(int, found[0])
    return {"cycles": cycles, "code": code, "done": bool(done), "fail": bool(fail),
            "low": low if low >= 0 else None, "high": high if high >= 0 else None, "time_ns": time_ps / 1e3}


def result_lines(vectors, vdd):
    """DONE, FAIL and CODE as the bridge drives them at the end of the run."""
    missing = [name for name in RESULT_NODES if f"v({name})" not in vectors]
    if missing:
        raise LoopError(f"the raw file holds no {', '.join(missing)}")
    levels = {}
    for name in RESULT_NODES:
        value = float(vectors[f"v({name})"][-1])
        if abs(value - vdd / 2) < 0.3 * vdd:
            raise LoopError(f"{name.upper()} ends at {value:.3f} V, neither low nor high")
        levels[name] = int(value > vdd / 2)
    code = sum(levels[f"code{bit}"] << bit for bit in range(8))
    return {"done": bool(levels["done"]), "fail": bool(levels["fail"]), "code": code}


def outcome(lines, logic, cycles):
    """The loop's result from its output lines and the logic's own report, which must agree."""
    if logic is None:
        if lines["done"] or lines["fail"]:
            raise LoopError("DONE or FAIL is high, but the logic printed no result")
        raise LoopError(f"neither DCC_DONE nor DCC_FAIL within {cycles} word clocks")
    if (lines["done"], lines["fail"], lines["code"]) != (logic["done"], logic["fail"], logic["code"]):
        raise LoopError(f"the output lines (done {lines['done']:d}, fail {lines['fail']:d}, code {lines['code']}) "
                        f"disagree with the logic (done {logic['done']:d}, fail {logic['fail']:d}, "
                        f"code {logic['code']})")
    return logic


SHORT_FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


def short_figures(text):
    """Figures of a dccmc run as printed ('name = value'); code and seed must be among them."""
    values = dict(SHORT_FIGURE.findall(text))
    for name in ("seed", "code"):
        if name not in values:
            raise LoopError(f"the short method's figures hold no {name}")
    try:
        return {name: float(value) for name, value in values.items()}
    except ValueError as error:
        raise LoopError(f"unparsed figure in the short method's output: {error}") from None


def agrees(closed, short, limit=AGREEMENT):
    return abs(closed - short) <= limit


def short_method(corner, seed, extracted, folder):
    """Code of the short method for this sample, from FOLDER/figures.txt or a dccmc run made there."""
    folder = Path(folder)
    figures = folder / "figures.txt"
    if not figures.is_file():
        folder.mkdir(parents=True, exist_ok=True)
        command = [sys.executable, "-m", "slotdriver.dccmc", "--corner", corner, "--seed", str(seed), "--out", str(folder)]
        if extracted:
            command += ["--extracted", str(extracted)]
        done = subprocess.run(command, cwd=kit.ROOT, capture_output=True, text=True)
        (folder / "dccmc.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise LoopError(f"dccmc failed: {(done.stderr.strip() or 'no message')[-300:]}")
        figures.write_text(done.stdout)
    values = short_figures(figures.read_text())
    if int(values["seed"]) != seed:
        raise LoopError(f"{figures} is of seed {int(values['seed'])}, not {seed}")
    return values


# Run

def run(corner, seed, folder, extracted=None, cycles=CYCLES, driver=False):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = kit.corner(corner)
    header = kit.header(corner, seed)
    netlist = kit.circuits(extracted=extracted)
    compile_logic(folder)
    (folder / RAW).unlink(missing_ok=True)
    log = kit.run(deck(header, netlist, values["vdd"], cycles, driver), folder, "closedloop", minutes=24 * 60)
    vectors = waves.read_raw(folder / RAW)
    return outcome(result_lines(vectors, values["vdd"]), logic_line(log), cycles), log


def report(corner, seed, source, loop, short, cpu_s):
    """Printed figures of one sample, and whether it passes."""
    lines = [f"seed = {seed}", f"corner = {corner}", f"source = {source}",
             f"code_closed = {loop['code']}", f"done = {loop['done']:d}", f"fail = {loop['fail']:d}",
             f"cycles = {loop['cycles']}"]
    lines += [f"{name}_closed = {loop[name]}" for name in ("low", "high") if loop[name] is not None]
    lines += [f"cpu_s = {cpu_s:.1f}"]
    passed = loop["done"] and not loop["fail"]
    if short is not None:
        code_short = int(short["code"])
        difference = loop["code"] - code_short
        lines += [f"code_short = {code_short}"]
        lines += [f"{name}_short = {int(short[name])}" for name in ("low", "high") if name in short]
        lines += [f"difference = {difference}"]
        passed = passed and agrees(loop["code"], code_short)
        if not agrees(loop["code"], code_short):
            lines += [f"closedloop: seed {seed} misses, the closed loop is {difference:+d} codes from the short method"]
    if loop["fail"]:
        lines += [f"closedloop: seed {seed} ended in DCC_FAIL after {loop['cycles']} word clocks"]
    return "\n".join(lines), passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--seed", type=int, required=True, help="mismatch sample")
    parser.add_argument("--out", help="run folder (default build/run/closedloop-CORNER-SEED)")
    parser.add_argument("--extracted", metavar="NETLIST", help="clkmux from this extracted netlist")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="word clocks after reset before the run stops")
    parser.add_argument("--driver", action="store_true", help="also the driver and pads past the predriver")
    parser.add_argument("--short", metavar="FOLDER", help="short method's run folder (default OUT/short)")
    options = parser.parse_args(argv)
    if options.seed < 1:
        parser.error("--seed must be 1 or more, since seed 0 means no mismatch")
    if not 1 <= options.cycles <= TIMEOUT + 8:
        parser.error(f"--cycles must lie in 1..{TIMEOUT + 8}")
    folder = Path(options.out or kit.ROOT / "build" / "run" / f"closedloop-{options.corner}-{options.seed}")
    source = "clkmux extracted" if options.extracted else "schematic"

    try:
        short = short_method(options.corner, options.seed, options.extracted, options.short or folder / "short")
        before = kit.cpu_seconds()
        loop, _ = run(options.corner, options.seed, folder, options.extracted, options.cycles, options.driver)
        cpu_s = kit.cpu_seconds() - before
    except (kit.SimulationError, rtl.CosimError, LoopError, ValueError, OSError) as error:
        print(f"closedloop: {error}", file=sys.stderr)
        return 1
    text, passed = report(options.corner, options.seed, source, loop, short, cpu_s)
    print(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

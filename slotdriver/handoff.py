"""Setup and hold of the two CMOS-input retiming latches, 42 % untrimmed clock, loaded as in the lane."""

import argparse
import sys

import numpy as np

from . import kit
from .measure import crossings
from .waves import read_raw

PERIOD = 800e-12
DUTY = 0.42
EDGE = 50e-12
STOP = 56e-9
SETTLED = 24e-9

# The 8:4 cell on S1 takes A=0, B=1, so S1 is the complement of S0 and E changes only when the
# 4:2 cell hands over to B. S2 and S3 are equal, so O changes only when it hands over to A.
# Between them the two streams cover both paths of the 4:2 cell.
BENCH = """
* supplies and bias
VCLK VDDCLK 0 {{vdd}}
VMUX VDDMUX 0 {{vdd}}
VDIV VDDDIV 0 {{vdd}}
VC2C VDDC2C 0 {{vdd}}
VDVC VDDDVC 0 {{vdd}}
VTREE VDDTREE 0 {{vdd}}
VLAT VDDLAT 0 {{vdd}}
VBIAS VDDBIAS 0 {{vdd}}
IIREF 0 IREFS PWL(0 0 2n 100u)
RIREF IREFS IREF 50
XBIAS IREF NBIAS VDDBIAS 0 bias
* estimated wire load
CWNB NBIAS 0 50f

* bench clock through 50 ohm, 20-80 % edge {edge_ps:g} ps
VCKP CKPS 0 PULSE({{vdd-0.6}} {{vdd}} 100p {ramp:g}p {ramp:g}p {high:g}p {period:g}p)
VCKN CKNS 0 PULSE({{vdd}} {{vdd-0.6}} 100p {ramp:g}p {ramp:g}p {high:g}p {period:g}p)
RCKP CKPS CKP 50
RCKN CKNS CKN 50

* untrimmed code 128 and static data
VSIGN SIGN 0 {{vdd}}
VHIGH HIGH 0 {{vdd}}

* reset released early
VRST RSTS 0 PWL(0 {{vdd}} 12n {{vdd}} 12.1n 0)
RRST RSTS RST 50

* clock buffer and both final muxes
XCLK CKP CKN 0 0 0 0 0 0 0 0 0 0 0 SIGN MAP MAN MBP MBN PAP PAN PBP PBN MAINP MAINN POSTP POSTN CK CKB
+ NBIAS VDDCLK VDDMUX 0 clkmux

* clock division
XDIV CK CKB D625 D625B NBIAS VDDDIV 0 div2cml
XC2C D625 D625B CK625 CK625B NBIAS VDDC2C 0 cml2cmos
XDVC CK625 RST CK312 CK312B VDDDVC 0 div2cmos

* mux tree
XM84A HIGH 0 CK312 S0 S0B VDDTREE 0 mux2cmos
XM84B 0 HIGH CK312 S1 S1B VDDTREE 0 mux2cmos
XM84C HIGH 0 CK312 S2 S2B VDDTREE 0 mux2cmos
XM84D HIGH 0 CK312 S3 S3B VDDTREE 0 mux2cmos
XM42E S0 S1 CK625 E EB VDDTREE 0 mux2cmos
XM42O S2 S3 CK625 O OB VDDTREE 0 mux2cmos

* retiming latches
XLAT1 E EB CKB CK MAP MAN NBIAS VDDLAT 0 latchcml
XLAT2 O OB CKB CK L2P L2N NBIAS VDDLAT 0 latchcml
XLAT3 L2P L2N CK CKB MBP MBN NBIAS VDDLAT 0 latchcml
XLAT4 MBP MBN CKB CK PAP PAN NBIAS VDDLAT 0 latchcml
XLAT5 MAP MAN CK CKB PBP PBN NBIAS VDDLAT 0 latchcml

* predriver inputs, 20 fF a side
CMAINP MAINP 0 20f
CMAINN MAINN 0 20f
CPOSTP POSTP 0 20f
CPOSTN POSTN 0 20f

* estimated wire loads, as in the lane
CWCK CK 0 40f
CWCKB CKB 0 40f
CWD1 D625 0 8f
CWD2 D625B 0 8f
CW625 CK625 0 15f
CW312 CK312 0 15f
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
CWL2P L2P 0 5f
CWL2N L2N 0 5f
CWPAP PAP 0 5f
CWPAN PAN 0 5f
CWPBP PBP 0 5f
CWPBN PBN 0 5f

.save v(ck) v(ckb) v(e) v(eb) v(o) v(ob) v(ck625) v(vddtree)
.control
set filetype=binary
tran 5p {stop:g}n
write handoff.raw v(ck) v(ckb) v(e) v(eb) v(o) v(ob) v(ck625) v(vddtree)
.endc
.end
"""


class HandoffError(RuntimeError):
    pass


def deck(header_text, netlist_text):
    ramp = EDGE / 0.6 * 1e12
    period = PERIOD * 1e12
    body = BENCH.format(edge_ps=EDGE * 1e12, ramp=round(ramp, 1), high=round(DUTY * period - ramp, 1),
                        period=period, stop=STOP * 1e9)
    return "handoff testbench\n" + header_text + "\n" + netlist_text + "\n" + body


def margins(time, clock, data, start):
    """Least setup and hold of one stream: from its last transition to each closing CK edge, and on."""
    edges = crossings(time, clock, 0.0, +1, start=start)
    changes = crossings(time, data, 0.0, 0, start=start - 2 * PERIOD)
    if len(edges) < 8:
        raise HandoffError(f"only {len(edges)} CK rising edges after {start * 1e9:g} ns")
    if len(changes) < 4:
        raise HandoffError(f"the data stream made only {len(changes)} transitions; the mux tree is not running")
    setups = []
    holds = []
    for edge in edges:
        before = changes[changes < edge]
        after = changes[changes > edge]
        if len(before) and len(after):
            setups.append(edge - before[-1])
            holds.append(after[0] - edge)
    if len(setups) < 4:
        raise HandoffError("too few CK edges with a data transition on both sides")
    delays = [change - edges[edges < change][-1] for change in changes if np.any(edges < change)]
    return min(setups), min(holds), max(delays)


def measure(raw):
    waves = read_raw(raw)
    time = waves["time"]
    clock = waves["v(ck)"] - waves["v(ckb)"]
    found = [margins(time, clock, waves[f"v({name})"] - waves[f"v({name}b)"], SETTLED) for name in ("e", "o")]
    return {"setup_ps": min(item[0] for item in found) * 1e12,
            "hold_ps": min(item[1] for item in found) * 1e12,
            "delay_ps": max(item[2] for item in found) * 1e12}


def main(argv=None):
    parser = argparse.ArgumentParser(description="setup and hold of the CMOS-to-CML handoff")
    parser.add_argument("--corner", help="run by hand at this corner instead of under sign-off")
    parser.add_argument("--out", help="run folder for a hand run")
    options = parser.parse_args(argv)

    try:
        header, netlist, folder, _ = kit.bench_inputs("handoff", options.corner, options.out)
        kit.run(deck(header, netlist), folder, "handoff")
        figures = measure(folder / "handoff.raw")
    except (kit.SimulationError, HandoffError, OSError, ValueError, KeyError) as error:
        print(f"handoff: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Operating-point headroom report: every CML tail's current, Vds and Vds - Vdsat, and every CML swing."""

import argparse
import resource
import sys
from pathlib import Path

from . import kit
from .waves import read_raw

DECK = kit.ROOT / "benches" / "headroom.spice"
CORNERS = ("typ", "slow", "cold", "fast")

# Tail devices by instance path in benches/headroom.spice, with the design current of each (mA).
# The driver's switched segments are at post code 12, so the 1-unit segment feeds the main pair and
# the 2, 4 and 6-unit segments the post pair; the 6-unit one stands for those. A segment is one
# instance whose devices carry all its units, so its tail carries the current of all of them.
TAILS = {
    "bias line units": ("xbias.xmline", 1.2),
    "clkbuf first stage": ("xclkmux.xbuf.xt1", 0.5),
    "clkbuf limiter": ("xclkmux.xbuf.xtl", 0.8),
    "clkbuf output stage": ("xclkmux.xbuf.xt2", 2.7),
    "mux2cml main": ("xclkmux.xmain.xt", 1.2),
    "mux2cml post": ("xclkmux.xpost.xt", 1.2),
    "div2cml master": ("xdiv2cml.xmt", 0.6),
    "div2cml slave": ("xdiv2cml.xst", 0.6),
    "cml2cmos": ("xcml2cmos.xmt", 0.4),
    "latch 1": ("xlat1.xmt", 0.6),
    "latch 2": ("xlat2.xmt", 0.6),
    "latch 3": ("xlat3.xmt", 0.6),
    "latch 4": ("xlat4.xmt", 0.6),
    "latch 5": ("xlat5.xmt", 0.6),
    "predriver main": ("xpre.xtm", 4.25),
    "predriver post": ("xpre.xtp", 1.15),
    "driver fixed units (35)": ("xdrv.xtf", 10.15),
    "driver segment of 1 on main": ("xdrv.xs0.xtm", 0.29),
    "driver segment of 6 on post": ("xdrv.xs3.xtp", 1.74),
}

# Output pairs, with the single-ended swing each block is designed for (V, typical)
SWINGS = {
    "clkbuf first stage": ("xclkmux.dacp", "xclkmux.dacn", 0.36),
    "clkbuf limiter": ("xclkmux.xbuf.lp", "xclkmux.xbuf.ln", 0.55),
    "clkbuf output (CK)": ("ck", "ckb", 0.64),
    "mux2cml main": ("mainp", "mainn", 0.66),
    "mux2cml post": ("postp", "postn", 0.66),
    "div2cml": ("d625", "d625b", 0.66),
    "latch 1": ("map", "man", 0.66),
    "latch 2": ("l2p", "l2n", 0.66),
    "latch 3": ("mbp", "mbn", 0.66),
    "latch 4": ("pap", "pan", 0.66),
    "latch 5": ("pbp", "pbn", 0.66),
    "predriver main": ("mop", "mon", 0.67),
    "predriver post": ("pop", "pon", 0.67),
}

QUANTITIES = ("ids", "vds", "vdss")


class HeadroomError(RuntimeError):
    pass


def device(path):
    """ngspice name of the PSP model inside a kit MOS subcircuit instance."""
    return f"@n.{path}.nsg13_lv_nmos"


def deck(header_text, netlist_text):
    """benches/headroom.spice with the corner, the cells and a .save of every tail's operating point."""
    title, _, body = DECK.read_text().partition("\n")
    saves = [f"{device(path)}[{quantity}]" for path, _ in TAILS.values() for quantity in QUANTITIES]
    return "\n".join([title, header_text, netlist_text, ".save all " + " ".join(saves), body])


def figures(vectors):
    """Tail rows (name, nominal mA, mA, Vds, Vds - Vdsat) and swing rows (name, design V, V) at the last point."""
    def value(name):
        if name not in vectors:
            raise HeadroomError(f"no vector {name} in the operating point")
        return float(vectors[name][-1].real)

    def parameter(path, quantity):
        # ngspice writes a saved device parameter as i(@...[ids]) or v(@...[vds]), by its unit
        inner = f"{device(path)}[{quantity}]"
        for name in (f"i({inner})", f"v({inner})", inner):
            if name in vectors:
                return value(name)
        raise HeadroomError(f"no operating point {inner} in the run; is the tail device renamed?")

    tails = []
    for name, (path, nominal) in TAILS.items():
        current, vds, vdsat = (parameter(path, quantity) for quantity in QUANTITIES)
        tails.append((name, nominal, current * 1e3, vds, vds - vdsat))
    swings = [(name, design, abs(value(f"v({plus})") - value(f"v({minus})")))
              for name, (plus, minus, design) in SWINGS.items()]
    return tails, swings


def table(header, rows):
    """reStructuredText simple table."""
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule])


def report(results):
    """Four tables, one column a corner: tail current, Vds, Vds - Vdsat and swing."""
    corners = list(results)
    names = [row[0] for row in results[corners[0]][0]]
    current = [[name, f"{results[corners[0]][0][index][1]:.2f}"]
               + [f"{results[corner][0][index][2]:.2f}" for corner in corners] for index, name in enumerate(names)]
    vds = [[name] + [f"{results[corner][0][index][3]:.3f}" for corner in corners] for index, name in enumerate(names)]
    margin = [[name] + [f"{results[corner][0][index][4]:.3f}" for corner in corners]
              for index, name in enumerate(names)]
    swing_names = [row[0] for row in results[corners[0]][1]]
    swing = [[name, f"{results[corners[0]][1][index][1]:.2f}"]
             + [f"{results[corner][1][index][2]:.3f}" for corner in corners] for index, name in enumerate(swing_names)]
    return "\n\n".join([
        "Tail current (mA)\n\n" + table(["tail", "design"] + corners, current),
        "Tail Vds (V)\n\n" + table(["tail"] + corners, vds),
        "Tail Vds - Vdsat (V)\n\n" + table(["tail"] + corners, margin),
        "Single-ended swing in the held state (V)\n\n" + table(["output", "design"] + corners, swing),
    ])


def run_corner(corner, folder):
    header, netlist, folder, _ = kit.bench_inputs("headroom", corner, folder)
    kit.run(deck(header, netlist), folder, "headroom")
    return figures(read_raw(Path(folder) / "headroom.raw"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="corner to run (default: all four locked corners)")
    parser.add_argument("--out", default=str(kit.ROOT / "build" / "run" / "headroom"), help="folder of the runs")
    options = parser.parse_args(argv)

    results = {}
    try:
        for corner in options.corner or CORNERS:
            results[corner] = run_corner(corner, Path(options.out) / corner)
    except (kit.SimulationError, HeadroomError, OSError, ValueError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    print(report(results))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"\ncpu_s = {children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

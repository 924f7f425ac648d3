"""Duty sensor parameters: comparator offset and filter poles from dutysense alone, gain and zero from a code table."""

import re
from pathlib import Path

import numpy as np

from . import kit

DECK = kit.ROOT / "benches" / "sensor_offset.spice"
FIGURES = ("offset_mv", "tau1_ns", "tau2_ns")

# Points of the code table nearest the null that the gain and zero are fitted on
FIT_POINTS = 6


def deck(header_text, netlist_text, bench_text=None):
    text = DECK.read_text() if bench_text is None else bench_text
    title, body = text.split("\n", 1)
    return "\n".join([title, header_text, netlist_text, body])


def printed(log, names):
    """Values printed as 'name = number' in an ngspice log; a missing or unreadable one raises."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"the log prints {name} {len(found)} times, once is expected")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise ValueError(f"{name} = {found[0]!r} is not a number") from None
        if not np.isfinite(values[name]):
            raise ValueError(f"{name} = {found[0]} is not finite")
    return values


def measure(header_text, netlist_text, folder):
    """Comparator offset (mV, CHOP low) and the two filter time constants (ns) at one corner or sample."""
    log = kit.run(deck(header_text, netlist_text), Path(folder), "sensor_offset", minutes=5)
    if "decision does not flip" in log:
        raise kit.SimulationError("the comparator decides the same way at -30 mV and +30 mV")
    return printed(log, FIGURES)


def comparator(header_text, netlist_text, folder):
    """Input difference, with the sign of the comparator's own offset, where its decision flips (mV)."""
    return measure(header_text, netlist_text, folder)["offset_mv"]


def fit(table):
    """Sensor gain (mV a ps of even/odd) and zero (mV) from a code table's rows (code, evenodd_ps, vdiff_mv).

    The straight line is fitted on the points nearest the null, where the search ends, by least squares.
    """
    rows = np.asarray([(float(code), float(evenodd), float(vdiff)) for code, evenodd, vdiff in table])
    if rows.ndim != 2 or len(rows) < 2:
        raise ValueError("a sensor fit needs at least 2 table rows")
    if not np.all(np.isfinite(rows)):
        raise ValueError("the code table holds a value that is not finite")
    order = np.lexsort((rows[:, 0], np.abs(rows[:, 1])))
    nearest = rows[order[:FIT_POINTS]]
    if np.ptp(nearest[:, 1]) <= 0:
        raise ValueError("the table rows nearest the null share one even/odd value, so no gain can be fitted")
    gain, zero = np.polyfit(nearest[:, 1], nearest[:, 2], 1)
    if gain <= 0:
        raise ValueError(f"the sensor gain comes out {gain:.3g} mV/ps, but CK high longer must read positive")
    return float(gain), float(zero)

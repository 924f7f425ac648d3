"""Crossing, duty, even/odd and eye measurements on sampled waveforms."""

from dataclasses import dataclass

import numpy as np

# Resampling density of the eye fold, 4 ps a point at 2.5 Gb/s
POINTS_PER_UI = 100


@dataclass
class Eye:
    height: float
    width_ui: float
    phase: float


def _arrays(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value)
    if np.iscomplexobj(value):
        raise ValueError("waveform is complex, a real transient vector is needed")
    value = value.astype(float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError(f"time and value must be 1-D and of one length, got {time.shape} and {value.shape}")
    if len(time) < 2:
        raise ValueError("waveform has fewer than 2 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds non-finite samples")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    return time, value


def _window(time, start, stop):
    low = time[0] if start is None else start
    high = time[-1] if stop is None else stop
    if high <= low:
        raise ValueError(f"empty window from {low:.6g} s to {high:.6g} s")
    return low, high


def crossings(time, value, level=0.0, direction=0, start=None, stop=None):
    """Times at which `value` crosses `level`, linearly interpolated.

    direction is +1 for rising, -1 for falling and 0 for both. A sample exactly at the level, or a flat run
    of them, counts as one crossing when the signal goes on to the other side (placed at the middle of the
    run) and as none when it returns to the side it came from.
    """
    if direction not in (-1, 0, 1):
        raise ValueError(f"direction must be -1, 0 or +1, got {direction!r}")
    time, value = _arrays(time, value)
    low, high = _window(time, start, stop)

    offset = value - level
    side = np.sign(offset)
    off_level = np.flatnonzero(side != 0)
    if len(off_level) < 2:
        return np.empty(0)

    # Pairs of off-level samples on opposite sides
    before = off_level[:-1]
    after = off_level[1:]
    change = side[before] != side[after]
    before = before[change]
    after = after[change]
    rising = side[after] > 0

    # Middle of a run on the level, or interpolated between neighbours
    result = 0.5 * (time[before + 1] + time[after - 1])
    adjacent = after == before + 1
    left = before[adjacent]
    right = after[adjacent]
    result[adjacent] = time[left] - offset[left] * (time[right] - time[left]) / (offset[right] - offset[left])

    keep = (result >= low) & (result <= high)
    if direction > 0:
        keep &= rising
    elif direction < 0:
        keep &= ~rising
    return result[keep]


def _periods(time, value, level, start, stop):
    """Rising edges bounding whole periods and the falling edge inside each period."""
    edges = crossings(time, value, level, 0, start, stop)
    rising = crossings(time, value, level, +1, start, stop)
    if len(rising) < 3:
        raise ValueError(f"{max(len(rising) - 1, 0)} whole periods in the window, at least 2 are needed")
    first = np.searchsorted(edges, rising[0])
    last = np.searchsorted(edges, rising[-1])
    edges = edges[first:last + 1]

    # Crossings alternate by construction, so odd positions are the falling edges
    return edges[0:-1:2], edges[1::2], edges[2::2]


def duty(time, value, level=0.0, start=None, stop=None):
    """Share of time above `level` over whole periods (rising edge to rising edge)."""
    rise, fall, next_rise = _periods(time, value, level, start, stop)
    return float(np.sum(fall - rise) / (next_rise[-1] - rise[0]))


def evenodd_ps(time, value, level=0.0, start=None, stop=None):
    """Mean high interval minus mean low interval in ps, over whole periods.

    On a 1010 pattern or a clock this is the even/odd UI difference. A 1.25 GHz clock with 42 % duty
    reads (0.42 - 0.58) * 800 ps = -128 ps.
    """
    rise, fall, next_rise = _periods(time, value, level, start, stop)
    return float((np.mean(fall - rise) - np.mean(next_rise - fall)) * 1e12)


def evenodd_data_ps(time, data, clock, start=None, stop=None):
    """Even UI minus odd UI in ps of a half-rate mux output carrying any data.

    The even bit is the one sent while `clock` is high. Each data crossing is put with the clock edge
    nearest before it, so a transition that follows a rising clock edge opens an even bit and one
    that follows a falling edge opens an odd bit. This holds while the mux delay is under half a clock
    phase. The even UI is the mean distance from a rising clock edge to the odd-opening crossings less
    that to the even-opening ones.
    """
    time, data = _arrays(time, data)
    _, clock = _arrays(time, clock)
    rise = crossings(time, clock, 0.0, +1, start, stop)
    fall = crossings(time, clock, 0.0, -1, start, stop)
    if len(rise) < 3 or len(fall) < 2:
        raise ValueError("the clock has fewer than 2 whole periods in the window")
    period = float(np.mean(np.diff(rise)))
    edges = crossings(time, data, 0.0, 0, rise[0], rise[-1])

    # Phase from the last clock edge of each kind
    after_rise = edges - rise[np.searchsorted(rise, edges, side="right") - 1]
    index = np.searchsorted(fall, edges, side="right") - 1
    known = index >= 0
    edges, after_rise, after_fall = edges[known], after_rise[known], edges[known] - fall[index[known]]
    opens_even = after_rise < after_fall
    if opens_even.all() or not opens_even.any():
        raise ValueError("the data has no transitions of one parity, so even and odd UIs can't be told apart")

    even = np.mean(after_rise[~opens_even]) - np.mean(after_rise[opens_even])
    return float((2 * even - period) * 1e12)


def frequency(time, value, level=0.0, start=None, stop=None):
    """Mean toggle frequency from rising crossings, 0.0 when there are fewer than 2 of them."""
    rising = crossings(time, value, level, +1, start, stop)
    if len(rising) < 2:
        return 0.0
    return float((len(rising) - 1) / (rising[-1] - rising[0]))


def _fold(time, value, unit_interval, start, stop):
    time, value = _arrays(time, value)
    if not unit_interval > 0:
        raise ValueError(f"unit interval must be positive, got {unit_interval!r}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"eye window {start:.6g} s to {stop:.6g} s lies outside the waveform "
                         f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    count = int(np.floor((stop - start) / unit_interval * (1 + 1e-9)))
    if count < 2:
        raise ValueError(f"eye window holds {count} whole UI, at least 2 are needed")
    grid = start + np.arange(count * POINTS_PER_UI) * (unit_interval / POINTS_PER_UI)
    return np.interp(grid, time, value).reshape(count, POINTS_PER_UI), count


def _height(column):
    ones = column[column > 0]
    zeros = column[column <= 0]
    if len(ones) == 0 or len(zeros) == 0:
        return np.nan
    return ones.min() - zeros.max()


def eye(time, value, unit_interval, start, stop, phase=None):
    """Eye opening of a differential waveform, sliced at 0 V.

    The window from `start` holds a whole number of UI. It is resampled at POINTS_PER_UI points a UI and
    folded at the UI. At each phase, samples above 0 count as ones and the others as zeros, and the height
    is min(ones) - max(zeros). Because the classes come from the sign itself, a closed eye reads a height
    near 0 rather than a negative one, and bit errors must be counted separately (prbs.align). The phase
    with the largest height is returned (measured from `start`), unless `phase` is given, in which case
    the height is taken there. The width is the largest arc of the UI, taken as a circle, that holds no
    0 V crossing of the window: 1 - (circular spread of the crossing phases) / UI, so 1 for crossings
    all at one phase and 0 when they cover the whole UI.
    """
    folded, count = _fold(time, value, unit_interval, start, stop)
    heights = np.array([_height(folded[:, index]) for index in range(POINTS_PER_UI)])

    if phase is None:
        if np.all(np.isnan(heights)):
            raise ValueError("no phase of the eye holds both ones and zeros")
        best = int(np.nanargmax(heights))
        chosen = best * unit_interval / POINTS_PER_UI
        height = heights[best]
    else:
        chosen = float(phase) % unit_interval
        times = start + chosen + unit_interval * np.arange(count)
        time_array, value_array = _arrays(time, value)
        height = _height(np.interp(times, time_array, value_array))
        if np.isnan(height):
            raise ValueError(f"phase {chosen:.6g} s holds only ones or only zeros")

    edges = crossings(time, value, 0.0, 0, start, start + count * unit_interval)
    if len(edges) == 0:
        raise ValueError("eye window has no 0 V crossing, so it carries no data")
    phases = np.sort((edges - start) % unit_interval)
    gaps = np.diff(np.concatenate([phases, [phases[0] + unit_interval]]))
    spread = unit_interval - gaps.max()
    width = max(0.0, 1.0 - spread / unit_interval)
    return Eye(height=float(height), width_ui=float(width), phase=float(chosen))


def eye_known(time, value, unit_interval, start, bits, phase):
    """Eye opening of a differential waveform against the bits that were sent.

    Bit k is sampled at start + phase + k * unit_interval. At each offset from `phase`, within half a UI
    either way, the height is the least sample of the ones less the greatest sample of the zeros, so a
    bit received wrong closes the eye and the height goes negative. The returned height is the largest
    over the offsets, and the width is the span of offsets around that best one where the height stays
    above 0, in UI (0 when the eye is closed).
    """
    time, value = _arrays(time, value)
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a 1-D array of 0 and 1")
    if bits.all() or not bits.any():
        raise ValueError("bits hold only ones or only zeros")
    if not unit_interval > 0:
        raise ValueError(f"unit interval must be positive, got {unit_interval!r}")
    offsets = (np.arange(POINTS_PER_UI) - POINTS_PER_UI // 2) * (unit_interval / POINTS_PER_UI)
    instants = start + phase + unit_interval * np.arange(len(bits))
    if instants[0] + offsets[0] < time[0] or instants[-1] + offsets[-1] > time[-1]:
        raise ValueError("the sampling instants of the bits lie outside the waveform")

    samples = np.interp(instants[None, :] + offsets[:, None], time, value)
    ones = bits.astype(bool)
    heights = samples[:, ones].min(axis=1) - samples[:, ~ones].max(axis=1)
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        return Eye(height=float(heights[best]), width_ui=0.0, phase=float(phase + offsets[best]))
    low = best
    while low > 0 and heights[low - 1] > 0:
        low -= 1
    high = best
    while high < len(heights) - 1 and heights[high + 1] > 0:
        high += 1
    width = (high - low + 1) / POINTS_PER_UI
    return Eye(height=float(heights[best]), width_ui=float(width), phase=float(phase + offsets[best]))


def sample(time, value, unit_interval, phase, start, count):
    """Bits sliced at 0 V at start + phase + k * unit_interval for k in range(count)."""
    time, value = _arrays(time, value)
    if count < 1:
        raise ValueError(f"count must be at least 1, got {count!r}")
    instants = start + phase + unit_interval * np.arange(count)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError(f"sampling instants {instants[0]:.6g} s to {instants[-1]:.6g} s lie outside "
                         f"the waveform ({time[0]:.6g} s to {time[-1]:.6g} s)")
    return (np.interp(instants, time, value) > 0).astype(np.uint8)

"""Small PNG plots of eyes and sweeps."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .measure import _arrays  # noqa: E402

SIZE = (6, 4)
DPI = 100


def _save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def eye_png(time, value, unit_interval, start, stop, path, title):
    """Overlaid 2-UI traces from `start`, in mV against ps."""
    time, value = _arrays(time, value)
    if start < time[0] or stop > time[-1] or stop - start < 2 * unit_interval:
        raise ValueError("eye window must lie inside the waveform and hold at least 2 UI")
    points = 100
    traces = int(np.floor((stop - start) / unit_interval * (1 + 1e-9))) - 1
    axis = np.arange(2 * points + 1) * (unit_interval / points)

    figure, plotting = plt.subplots(figsize=SIZE)
    for trace in range(traces):
        grid = start + trace * unit_interval + axis
        plotting.plot(axis * 1e12, np.interp(grid, time, value) * 1e3, color="tab:blue", alpha=0.3,
                      linewidth=0.7)
    plotting.axhline(0.0, color="gray", linewidth=0.5)
    plotting.set_xlim(0, 2 * unit_interval * 1e12)
    plotting.set_xlabel("time (ps)")
    plotting.set_ylabel("differential voltage (mV)")
    plotting.set_title(title)
    plotting.grid(True, alpha=0.3)
    _save(figure, path)


def lines_png(series, path, title, xlabel, ylabel):
    """One line a (x, y, label) entry of `series`."""
    if not series:
        raise ValueError("nothing to plot")
    figure, plotting = plt.subplots(figsize=SIZE)
    for x, y, label in series:
        plotting.plot(np.asarray(x), np.asarray(y), label=label, marker="." if len(x) < 40 else None)
    plotting.set_xlabel(xlabel)
    plotting.set_ylabel(ylabel)
    plotting.set_title(title)
    plotting.grid(True, alpha=0.3)
    if any(label for _, _, label in series):
        plotting.legend(fontsize="small")
    _save(figure, path)

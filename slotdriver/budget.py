"""Budget figures of the slice, set from the architecture and the channel's pulse response."""

import argparse
import math
import sys

import numpy as np

from . import channel, kit

BIT_RATE = 2.5e9
UNIT_INTERVAL = 1 / BIT_RATE

# Driver
DRIVER_CURRENT = 14e-3
UNITS = 48
POST_CODES = range(14)
RESET_POST_CODE = 12
SIDE_LOAD = 25.0

# Block power at typical, mW
POWER = {"driver": 16.8, "predriver": 4.8, "muxes": 2.9, "latches": 3.6, "clkbuf": 5.0, "div2cml": 1.4,
         "cml2cmos": 0.6, "cmos_tree": 1.2, "bias": 0.6}
POWER_LIMIT = 55.0
ENERGY_LIMIT = 22.0

# Duty-cycle correction
CODES_EACH_SIDE = 127
SPARE_NEEDED = 10
STRETCH_42 = 140.0
COMPARATOR_OFFSET = 10.0
SENSOR_PER_STEP = 1.4
SENSOR_STEP = 2.0
BUFFER_SIGMA = 1.0

# Handoff at the CMOS-input latches
CK_PERIOD = 800.0
CK_TO_DATA = {"fast": 185.0, "typ": 260.0, "slow": 450.0}
CML2CMOS_DUTY = 0.03


def deemphasis_db(code):
    if not 0 <= code < UNITS // 2:
        raise ValueError(f"post code {code} is outside 0 to {UNITS // 2 - 1}")
    return 20 * math.log10(UNITS / (UNITS - 2 * code))


def taps(code):
    """Main and post weights of the driver, as fractions of the full current."""
    return (UNITS - code) / UNITS, -code / UNITS


def eye(pulse_time, pulse, code, amplitude, unit_interval=UNIT_INTERVAL, resolution=1e-12):
    """Worst-case eye height (V) and width (UI) for a pulse response and a post code.

    amplitude scales the pulse to one bit of the driver. The worst pattern sets every other bit against
    the sampled one, so the inner opening at each sampling time is 2 (h0 - sum |hn|).
    """
    pulse_time = np.asarray(pulse_time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if pulse_time.ndim != 1 or pulse_time.shape != pulse.shape or len(pulse) < 3:
        raise ValueError("pulse time and value must be 1-D and of one length")
    main, post = taps(code)

    def response(t):
        return amplitude * (main * np.interp(t, pulse_time, pulse, left=0, right=0)
                            + post * np.interp(t - unit_interval, pulse_time, pulse, left=0, right=0))

    span = int(np.ceil((pulse_time[-1] - pulse_time[0]) / unit_interval)) + 2
    peak = pulse_time[int(np.argmax(pulse))]
    samples = peak + np.arange(-unit_interval, unit_interval, resolution)
    offsets = np.arange(-span, span + 1) * unit_interval
    cursors = response(samples[:, None] - offsets[None, :])
    centre = span
    others = np.abs(np.delete(cursors, centre, axis=1)).sum(axis=1)
    opening = 2 * (cursors[:, centre] - others)
    height = float(opening.max())
    width = float(np.count_nonzero(opening > 0) * resolution / unit_interval)
    return height, width


def dcc_range(step=SENSOR_STEP, stretch=STRETCH_42):
    """Codes needed each side, and the codes to spare out of 127, for a DAC step in ps."""
    if step <= 0:
        raise ValueError("DAC step must be positive")
    sensor_gain = SENSOR_PER_STEP / SENSOR_STEP
    offset_ps = COMPARATOR_OFFSET / sensor_gain
    needed = (stretch + offset_ps + 3 * BUFFER_SIGMA) / step
    smallest_step = (stretch + offset_ps + 3 * BUFFER_SIGMA) / (CODES_EACH_SIDE - SPARE_NEEDED)
    return {"duty_codes": stretch / step, "offset_codes": offset_ps / step, "buffer_codes": 3 * BUFFER_SIGMA / step,
            "needed": needed, "spare": CODES_EACH_SIDE - needed, "smallest_step": smallest_step}


def handoff():
    figures = {}
    for corner, delay in CK_TO_DATA.items():
        figures[f"handoff_setup_{corner}"] = CK_PERIOD - delay
        figures[f"handoff_hold_{corner}"] = delay
    figures["handoff_setup_slow_duty"] = CK_PERIOD - CK_TO_DATA["slow"] - CML2CMOS_DUTY * 2 * CK_PERIOD
    return figures


def figures(pulse_time=None, pulse=None, step=SENSOR_STEP):
    """Every budget figure as a dict of name to (value, unit).

    Without a pulse the channel's S21 is taken from ngspice and turned into a pulse with ideal edges.
    """
    table = {}
    swing = DRIVER_CURRENT * SIDE_LOAD * 2
    table["driver_unit_current"] = (DRIVER_CURRENT / UNITS * 1e3, "mA")
    table["driver_swing_side"] = (DRIVER_CURRENT * SIDE_LOAD * 1e3, "mV")
    table["driver_swing_pp_diff"] = (swing * 1e3, "mV")
    for code in POST_CODES:
        table[f"deemphasis_code{code}"] = (deemphasis_db(code), "dB")
    table["deemphasis_largest_step"] = (max(deemphasis_db(code + 1) - deemphasis_db(code)
                                            for code in POST_CODES if code + 1 in POST_CODES), "dB")

    if pulse is None:
        frequency, response = channel.s21()
        delay = channel.netlist_delay(channel.NETLIST.read_text())
        pulse_time, pulse = channel.pulse_from_s21(frequency, response, delay, edge=0.0, span=30e-9)
    # The driver is a 100 ohm differential source of 2 x 700 mV open circuit swing, so one bit is 0.7 V
    amplitude = swing
    best = None
    for code in POST_CODES:
        height, width = eye(pulse_time, pulse, code, amplitude)
        table[f"eye_height_code{code}"] = (height * 1e3, "mV")
        table[f"eye_width_code{code}"] = (width, "UI")
        if best is None or height * 1e3 > table[f"eye_height_code{best}"][0]:
            best = code
    table["eye_best_code"] = (best, "")
    table["eye_height_reset_code"] = table[f"eye_height_code{RESET_POST_CODE}"]
    table["eye_width_reset_code"] = table[f"eye_width_code{RESET_POST_CODE}"]

    for block, power in POWER.items():
        table[f"power_{block}"] = (power, "mW")
    total = sum(POWER.values())
    table["power_total"] = (total, "mW")
    table["energy_per_bit"] = (total * 1e-3 / BIT_RATE * 1e12, "pJ/bit")
    table["power_margin"] = (POWER_LIMIT - total, "mW")
    table["energy_margin"] = (ENERGY_LIMIT - total * 1e-3 / BIT_RATE * 1e12, "pJ/bit")

    trim = dcc_range(step)
    table["dcc_step"] = (step, "ps")
    table["dcc_codes_duty_42_58"] = (trim["duty_codes"], "codes")
    table["dcc_codes_comparator_offset"] = (trim["offset_codes"], "codes")
    table["dcc_codes_buffer_error"] = (trim["buffer_codes"], "codes")
    table["dcc_codes_needed"] = (trim["needed"], "codes")
    table["dcc_codes_spare"] = (trim["spare"], "codes")
    table["dcc_smallest_step_10_spare"] = (trim["smallest_step"], "ps")

    table.update({name: (value, "ps") for name, value in handoff().items()})
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Budget figures of the slice")
    parser.add_argument("--step", type=float, default=SENSOR_STEP, help="DCC DAC step in ps (default 2)")
    options = parser.parse_args(argv)
    try:
        table = figures(step=options.step)
    except (kit.SimulationError, ValueError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    for name, (value, unit) in table.items():
        print(f"{name:<30} = {value:10.4g}  {unit}".rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Stability window from the operating point, shared by the startup and cmstab benches."""

import os

import numpy as np

from measure.results import MeasurementError, read_table

OPERATING_POINT_TOLERANCE = 0.10
RIPPLE_WINDOW = 30e-9


def ripple(time, traces, window=RIPPLE_WINDOW):
    """Greatest deviation from the mean over the end of a transient, in volts."""
    tail = time >= time[-1] - window
    if tail.sum() < 20:
        raise MeasurementError("too few points at the end of the stability window")
    return max(float(np.max(np.abs(trace[tail] - np.mean(trace[tail])))) for trace in traces)


def window_traces(path):
    """RFOUT and node Y of both halves, differential and common mode."""
    time, vectors = read_table(path, ["v(rfout)", "v(xdut.yp)", "v(xdut.yn)", "i(vsupply)"])
    differential = vectors["v(xdut.yp)"] - vectors["v(xdut.yn)"]
    common = 0.5 * (vectors["v(xdut.yp)"] + vectors["v(xdut.yn)"])
    return time, [vectors["v(rfout)"], differential, common], -vectors["i(vsupply)"]


def operating_point(folder):
    """Supply current of the operating point and the bench's typical current."""
    _, operating = read_table(os.path.join(folder, "op.dat"), ["isupply", "typical_current"])
    return float(operating["isupply"][0]), float(operating["typical_current"][0])


def check_running(operating_current, typical_current):
    """Refuse an operating point whose core is not running."""
    if operating_current < 0.5 * typical_current:
        raise MeasurementError(
            f"operating point draws {operating_current * 1e3:.3f} mA, under half the typical "
            f"{typical_current * 1e3:.3f} mA: the core is not running")


def window_ripple(folder, operating_current, typical_current):
    """Ripple of the stability window, refused unless it starts from a running core."""
    check_running(operating_current, typical_current)
    time, traces, current = window_traces(os.path.join(folder, "window.dat"))
    window_mean = float(np.mean(current))
    if window_mean < 0.5 * typical_current:
        raise MeasurementError("the stability window starts from a core that is off")
    if abs(window_mean - operating_current) > OPERATING_POINT_TOLERANCE * operating_current:
        raise MeasurementError("the stability window drifts away from the operating point")
    return ripple(time, traces)

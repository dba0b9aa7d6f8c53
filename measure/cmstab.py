"""Ripple after a supply kick and an odd-mode kick, for each source common mode."""

import os

import numpy as np

from measure.results import MeasurementError, main_guard, report
from measure.window import operating_point, window_ripple, window_traces

ODD_KICK = 40e-9
RESPONSE_WINDOW = 10e-9


def odd_kick_response(path):
    """Peak differential swing at node Y in the 10 ns after the odd-mode kick, in volts."""
    time, traces, _ = window_traces(path)
    differential = traces[1]
    before = (time > ODD_KICK - 5e-9) & (time < ODD_KICK)
    after = (time >= ODD_KICK) & (time < ODD_KICK + RESPONSE_WINDOW)
    if before.sum() < 10 or after.sum() < 10:
        raise MeasurementError("the window does not cover the odd-mode kick")
    return float(np.max(np.abs(differential[after] - np.mean(differential[before]))))


def measure(folder):
    operating_current, typical_current = operating_point(folder)
    response = odd_kick_response(os.path.join(folder, "window.dat"))
    print(f"odd-mode kick moves node Y by {1e3 * response:.3f} mV differential", flush=True)
    report("odd_kick_mv", 1e3 * response, digits=3)
    report("ripple_cm_mv", 1e3 * window_ripple(folder, operating_current, typical_current), digits=3)


if __name__ == "__main__":
    main_guard(measure)

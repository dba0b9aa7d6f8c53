"""Restart time of the bias after the core is released from a clamp."""

import os

import numpy as np

from measure.results import MeasurementError, main_guard, read_table, report
from measure.settling import NotRunning, final_value, running_guard, settled_after
from measure.window import operating_point

RELEASE_LEVEL = 0.3


def release_time(time, clamp_gate):
    """First time that the clamp's gate falls through 0.3 V."""
    below = np.nonzero(clamp_gate < RELEASE_LEVEL)[0]
    if not len(below) or below[0] == 0:
        raise MeasurementError("the clamp is never released, or was never on")
    return float(time[below[0]])


def measure(folder):
    operating_current, typical_current = operating_point(folder)
    time, run = read_table(os.path.join(folder, "restart.dat"),
                           ["v(clamp_gate)", "i(vsupply)", "istartup"])
    release = release_time(time, run["v(clamp_gate)"])
    held = final_value(time[time < release], -run["i(vsupply)"][time < release])
    print(f"held-off supply current {held * 1e3:.3f} mA, running {operating_current * 1e3:.3f} mA",
          flush=True)
    try:
        settle, final_current = settled_after(time, release, -run["i(vsupply)"])
        running_guard(final_current, operating_current, typical_current,
                      abs(final_value(time, run["istartup"])))
    except NotRunning as reason:
        print(f"restart_us is not printed: {reason}", flush=True)
        return
    report("restart_us", 1e6 * settle, digits=3)


if __name__ == "__main__":
    main_guard(measure)

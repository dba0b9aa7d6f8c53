"""Ripple after a supply kick, with the common mode of the source shorted or open."""

import os

import numpy as np

from measure.results import MeasurementError, main_guard, read_table, report
from measure.startup import OPERATING_POINT_TOLERANCE, ripple, window_traces


def measure(folder):
    _, operating = read_table(os.path.join(folder, "op.dat"), ["isupply", "typical_current"])
    operating_current = float(operating["isupply"][0])
    typical_current = float(operating["typical_current"][0])
    if operating_current < 0.5 * typical_current:
        raise MeasurementError(
            f"operating point draws {operating_current * 1e3:.3f} mA, under half the typical "
            f"{typical_current * 1e3:.3f} mA: the core is not running")

    time, traces, current = window_traces(os.path.join(folder, "window.dat"))
    if abs(np.mean(current) - operating_current) > OPERATING_POINT_TOLERANCE * operating_current:
        raise MeasurementError("the window drifts away from the operating point")
    report("ripple_cm_mv", 1e3 * ripple(time, traces), digits=3)


if __name__ == "__main__":
    main_guard(measure)

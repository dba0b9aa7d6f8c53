"""Settling of the supply current after a ramp or a release, and the running guard."""

import numpy as np

from measure.results import MeasurementError
from measure.window import OPERATING_POINT_TOLERANCE

SETTLE_BAND = 0.02
FINAL_WINDOW = 1e-6
STARTUP_LEAK_LIMIT = 1e-6


class NotRunning(MeasurementError):
    """The run was read, and it shows a core that is not running as it should."""


def settle_time(time, vdd, supply_current):
    """Time from VDD at 90% to the supply current staying within 2% of its final value."""
    final_supply = vdd[-1]
    reached = np.nonzero(vdd >= 0.9 * final_supply)[0]
    if not len(reached):
        raise MeasurementError("VDD never reaches 90% of its final value")
    return settled_after(time, time[reached[0]], supply_current)


def settled_after(time, start, supply_current):
    """Time from start to the supply current staying within 2% of its final value."""
    final_current = final_value(time, supply_current)
    outside = np.nonzero(np.abs(supply_current - final_current) > SETTLE_BAND * abs(final_current))[0]
    last_outside = time[outside[-1]] if len(outside) else time[0]
    if last_outside > time[-1] - FINAL_WINDOW:
        raise NotRunning("the supply current has not settled by the end of the run")
    return max(last_outside - start, 0.0), final_current


def final_value(time, values):
    """Mean over the last microsecond of a transient."""
    tail = time >= time[-1] - FINAL_WINDOW
    if tail.sum() < 5:
        raise MeasurementError("too few points in the last microsecond")
    return float(np.mean(values[tail]))


def running_guard(final_current, operating_current, typical_current, startup_current):
    """Refuse a settle time unless the core really runs and the start-up branch has let go."""
    if final_current < 0.5 * typical_current:
        raise NotRunning(
            f"settled supply current {final_current * 1e3:.3f} mA is under half the typical "
            f"{typical_current * 1e3:.3f} mA: the core has not started")
    if abs(final_current - operating_current) > OPERATING_POINT_TOLERANCE * operating_current:
        raise NotRunning(
            f"settled supply current {final_current * 1e3:.3f} mA is not within 10% of the "
            f"operating point's {operating_current * 1e3:.3f} mA")
    if startup_current > STARTUP_LEAK_LIMIT:
        raise NotRunning(
            f"the start-up branch still draws {startup_current * 1e6:.3f} uA once settled")

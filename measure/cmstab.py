"""Ripple after a supply kick, with the common mode of the source shorted or open."""

from measure.results import main_guard, report
from measure.startup import operating_point, window_ripple


def measure(folder):
    operating_current, typical_current = operating_point(folder)
    report("ripple_cm_mv", 1e3 * window_ripple(folder, operating_current, typical_current), digits=3)


if __name__ == "__main__":
    main_guard(measure)

"""Replica current at the picked code and the target table's error."""

from measure.results import MeasurementError, main_guard, report
from measure.sweep import picked_reading, reading
from trim.procedure import NOMINAL_CODE, TrimError
from trim.procedure import read_table as read_targets
from trim.procedure import target_current


def measure(folder):
    _, current = picked_reading(folder)
    nominal, supply, temperature = reading(folder, NOMINAL_CODE)
    try:
        target = target_current(temperature, supply, read_targets())
    except TrimError as error:
        raise MeasurementError(str(error)) from None
    report("irep_ua", 1e6 * current)
    report("table_error_pct", 100.0 * (target - nominal) / nominal, digits=3)


if __name__ == "__main__":
    main_guard(measure)

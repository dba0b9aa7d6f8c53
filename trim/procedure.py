"""Trim code selection from the replica current readings."""

import csv
import math
import os

CODES = range(16)
NOMINAL_CODE = 8
TABLE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "targets.csv")


class TrimError(Exception):
    """The readings or the table cannot give a code."""


def parse_readings(rows):
    """Turn (code, current) pairs in any order into a list of 16 currents in code order."""
    currents = {}
    for code, current in rows:
        try:
            code_value = float(code)
            current_value = float(current)
        except (TypeError, ValueError):
            raise TrimError(f"reading ({code!r}, {current!r}) is not numeric") from None
        if not math.isfinite(code_value) or not math.isfinite(current_value):
            raise TrimError(f"reading ({code!r}, {current!r}) is not finite")
        if code_value != round(code_value) or int(code_value) not in CODES:
            raise TrimError(f"code {code!r} is not a whole number from 0 to 15")
        code_value = int(code_value)
        if code_value in currents:
            raise TrimError(f"code {code_value} is read twice")
        currents[code_value] = current_value
    missing = [code for code in CODES if code not in currents]
    if missing:
        raise TrimError(f"no reading for code {', '.join(map(str, missing))}")
    return [currents[code] for code in CODES]


def check_readings(currents, target):
    """Refuse readings from a dead core or a broken DAC."""
    low = [code for code, current in enumerate(currents) if current < 0.5 * target]
    if low:
        raise TrimError(
            f"code {low[0]} reads {currents[low[0]] * 1e6:.3f} uA, under half the target "
            f"{target * 1e6:.3f} uA: the bias core is dead or the DAC is broken")
    for code in CODES[1:]:
        if currents[code] <= currents[code - 1]:
            raise TrimError(
                f"code {code} reads {currents[code] * 1e6:.3f} uA, not above code {code - 1} "
                f"({currents[code - 1] * 1e6:.3f} uA): the DAC is not monotonic")


def pick_code(currents, target):
    """Code whose reading lies closest to the target; the lower code on a tie.

    Return the code and a note, which is empty unless the target lies outside
    the readings and an end code is used.
    """
    check_readings(currents, target)
    note = ""
    if target < currents[0]:
        note = (f"target {target * 1e6:.3f} uA lies below code 0 ({currents[0] * 1e6:.3f} uA), "
                "so code 0 is used")
    elif target > currents[-1]:
        note = (f"target {target * 1e6:.3f} uA lies above code 15 ({currents[-1] * 1e6:.3f} uA), "
                "so code 15 is used")
    code = min(CODES, key=lambda candidate: (abs(currents[candidate] - target), candidate))
    return code, note


def read_table(path=TABLE):
    """Target table: {(temperature, supply): current} from the committed CSV."""
    if not os.path.isfile(path):
        raise TrimError(f"{path}: target table is missing")
    targets = {}
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != ["temperature_c", "supply_v", "irep_ua"]:
        raise TrimError(f"{path}: expected columns temperature_c, supply_v, irep_ua")
    for row in reader:
        try:
            key = (float(row["temperature_c"]), float(row["supply_v"]))
            value = float(row["irep_ua"]) * 1e-6
        except (TypeError, ValueError):
            raise TrimError(f"{path}: row {row} is not numeric") from None
        if key in targets:
            raise TrimError(f"{path}: {key} appears twice")
        targets[key] = value
    temperatures = sorted({key[0] for key in targets})
    supplies = sorted({key[1] for key in targets})
    if len(temperatures) < 2 or len(supplies) < 2 or len(targets) != len(temperatures) * len(supplies):
        raise TrimError(f"{path}: the table is not a full grid of temperature and supply")
    return targets


def bracket(points, value, name):
    """Neighbouring grid points around a value and the weight of the upper one."""
    if not points[0] - 1e-6 <= value <= points[-1] + 1e-6:
        raise TrimError(f"{name} {value:g} lies outside the table ({points[0]:g} to {points[-1]:g})")
    for lower, upper in zip(points, points[1:]):
        if value <= upper + 1e-6:
            return lower, upper, min(max((value - lower) / (upper - lower), 0.0), 1.0)
    raise TrimError(f"{name} {value:g} cannot be placed in the table")


def target_current(temperature, supply, targets):
    """Typical replica current at code 8, interpolated in temperature and supply."""
    temperatures = sorted({key[0] for key in targets})
    supplies = sorted({key[1] for key in targets})
    cold, hot, weight_t = bracket(temperatures, temperature, "temperature")
    low, high, weight_v = bracket(supplies, supply, "supply")
    return ((1 - weight_t) * (1 - weight_v) * targets[(cold, low)]
            + (1 - weight_t) * weight_v * targets[(cold, high)]
            + weight_t * (1 - weight_v) * targets[(hot, low)]
            + weight_t * weight_v * targets[(hot, high)])

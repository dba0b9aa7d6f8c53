"""Trim sweep files written by the benches."""

import os

from measure.results import MeasurementError, read_table

READING = ["trim_code", "irep_current", "supply", "temperature"]


def picked_code(path):
    """Code in the raw file that the trim script wrote for ngspice."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no picked code")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if "Values:" not in lines or lines.index("Values:") + 1 >= len(lines):
        raise MeasurementError(f"{path}: no values")
    fields = lines[lines.index("Values:") + 1].split()
    if len(fields) != 2 or fields[0] != "0" or not fields[1].isdigit():
        raise MeasurementError(f"{path}: garbled value line")
    return int(fields[1])


def reading(folder, code):
    """Replica current, supply and temperature read at one code."""
    _, vectors = read_table(os.path.join(folder, f"trim_{code}.dat"), READING)
    if int(vectors["trim_code"][0]) != code:
        raise MeasurementError(f"trim_{code}.dat holds code {vectors['trim_code'][0]:g}")
    return (float(vectors["irep_current"][0]), float(vectors["supply"][0]),
            float(vectors["temperature"][0]))


def picked_reading(folder):
    """Picked code and the replica current read at it."""
    code = picked_code(os.path.join(folder, "picked.raw"))
    return code, reading(folder, code)[0]


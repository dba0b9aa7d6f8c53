"""Result files written by the benches."""

import math
import os
import sys

import numpy as np


class MeasurementError(Exception):
    """A result file is missing, empty or cannot be read."""


def run_folder(argv=None):
    """Return the folder that holds a bench run's result files."""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        return argv[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no run folder: give it as an argument or set SIGNOFF_DIR")
    return folder


def read_table(path, names=None):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Return the scale and a dict of the named vectors (every vector when names
    is None), complex where the file holds a real and an imaginary column.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: result file is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: result file is empty")

    # map header names to columns
    header = lines[0]
    columns = {}
    index = 1
    while index < len(header):
        name = header[index].lower()
        if index + 1 < len(header) and header[index + 1].lower() == name:
            columns[name] = (index, index + 1)
            index += 2
        else:
            columns[name] = (index,)
            index += 1
    if names is None:
        names = list(columns)
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasurementError(f"{path}: no column for {', '.join(missing)}")

    # parse every row, refusing short rows and non-numbers
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}: line {number} holds a non-finite value")
        rows.append(values)
    table = np.array(rows)

    vectors = {}
    for name in names:
        where = columns[name.lower()]
        if len(where) == 2:
            vectors[name] = table[:, where[0]] + 1j * table[:, where[1]]
        else:
            vectors[name] = table[:, where[0]]
    return table[:, 0], vectors


def report(name, value, digits=4):
    """Print one figure as the sign-off reads it."""
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{name}: no finite value to report")
    print(f"{name} = {value:.{digits}f}", flush=True)


def main_guard(function):
    """Run a measurement, turning a measurement error into a clear exit."""
    try:
        function(run_folder())
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

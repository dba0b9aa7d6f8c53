"""Trim code from a sweep of replica readings."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from trim.procedure import TrimError, parse_readings, pick_code, read_table, target_current  # noqa: E402

VECTORS = ["trim_code", "irep_current", "supply", "temperature"]


def read_reading(path):
    """One reading file: code, current, supply and temperature."""
    if not os.path.isfile(path):
        raise TrimError(f"{path}: reading file is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) != 2:
        raise TrimError(f"{path}: expected a header and one row")
    header, values = lines
    names = [name.lower() for name in header[1:]]
    if sorted(names) != sorted(VECTORS) or len(values) != len(header):
        raise TrimError(f"{path}: expected the vectors {', '.join(VECTORS)}")
    reading = dict(zip(names, values[1:]))
    try:
        supply = float(reading["supply"])
        temperature = float(reading["temperature"])
    except ValueError:
        raise TrimError(f"{path}: supply or temperature is not numeric") from None
    return reading["trim_code"], reading["irep_current"], supply, temperature


def write_raw(path, code):
    """ASCII raw file with one vector, picked, that holds the code."""
    with open(path, "w") as handle:
        handle.write("Title: trim code\nDate: none\nPlotname: picked code\nFlags: real\n"
                     "No. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tpicked\tnotype\n"
                     f"Values:\n 0\t{code}\n")


def main(argv):
    # any fault exits non-zero with no code written, so the bench fails
    if len(argv) < 2:
        raise TrimError("usage: pick.py OUTPUT.raw READING.dat [READING.dat ...]")
    output, paths = argv[0], argv[1:]
    if os.path.exists(output):
        os.remove(output)
    readings = [read_reading(path) for path in paths]
    conditions = {(round(supply, 4), round(temperature, 2)) for _, _, supply, temperature in readings}
    if len(conditions) != 1:
        raise TrimError("the readings were taken at more than one supply or temperature")
    _, _, supply, temperature = readings[0]
    currents = parse_readings([(code, current) for code, current, _, _ in readings])
    target = target_current(temperature, supply, read_table())
    code, note = pick_code(currents, target)
    if note:
        print(f"trim: {note}", flush=True)
    print(f"trim: target {target * 1e6:.3f} uA at {temperature:g} C and {supply:g} V, "
          f"code {code} reads {currents[code] * 1e6:.3f} uA", flush=True)
    write_raw(output, code)
    print(f"trim_code = {code}", flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except TrimError as error:
        print(f"trim failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

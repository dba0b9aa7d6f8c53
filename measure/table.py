"""Results table of the benches run at one corner."""

import csv
import glob
import os
import sys


def collect(build):
    rows = []
    for path in sorted(glob.glob(os.path.join(build, "*.sim.*", "spec", "values.csv"))):
        with open(path, newline="") as handle:
            rows.extend(csv.DictReader(handle))
    return rows


def main():
    build = sys.argv[1] if len(sys.argv) > 1 else "build/signoff"
    rows = collect(build)
    if not rows:
        print(f"no results under {build}", file=sys.stderr)
        sys.exit(1)
    print(f"{'row':22} {'where':22} {'value':>12} unit  netlist")
    for row in rows:
        value = float(row["value"])
        print(f"{row['row']:22} {row['where']:22} {value:12.4g} {row['unit']:5} {row['netlist']}")


if __name__ == "__main__":
    main()

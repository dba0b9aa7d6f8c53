"""Wiring capacitance of the nets of an extracted block."""

import sys
from collections import defaultdict

sys.path.insert(0, "layout")
from merge_fingers import value  # noqa: E402


def wiring(path):
    total = defaultdict(float)
    parts = defaultdict(lambda: defaultdict(float))
    ports = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt":
                ports = fields[2:]
            elif fields[0].upper().startswith("C") and len(fields) >= 4:
                first, second, capacitance = fields[1], fields[2], value(fields[3])
                for here, there in ((first, second), (second, first)):
                    total[here] += capacitance
                    parts[here][there] += capacitance
    return ports, total, parts


if __name__ == "__main__":
    ports, total, parts = wiring(sys.argv[1])
    for net in sys.argv[2:] or ports:
        largest = max(parts[net].items(), key=lambda item: item[1], default=("none", 0.0))
        print(f"{net}: {total[net] * 1e15:.0f} fF, largest {largest[1] * 1e15:.0f} fF to {largest[0]}")

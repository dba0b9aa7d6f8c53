"""Wiring capacitance of the nets of an extracted block."""

import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from merge_fingers import value  # noqa: E402


def wiring(path):
    """Ports, and each net's capacitance to every other net."""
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
                    parts[here][there] += capacitance
    return ports, parts


if __name__ == "__main__":
    ports, parts = wiring(sys.argv[1])
    for net in sys.argv[2:] or ports:
        largest = max(parts[net].items(), key=lambda item: item[1], default=("none", 0.0))
        print(f"{net}: {sum(parts[net].values()) * 1e15:.0f} fF, largest {largest[1] * 1e15:.0f} fF to {largest[0]}")

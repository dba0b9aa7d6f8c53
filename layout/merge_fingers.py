"""Parallel fingers of an extracted netlist as one device."""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+0-9.eE]+)([fpnum]?)$")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    groups = {}
    order = []
    kept = []
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS_MODELS:
            kept.append(line)
            continue
        drain, gate, source, bulk, model = fields[1:6]
        parameters = dict(field.split("=", 1) for field in fields[6:])
        key = (model, tuple(sorted((drain, source))), gate, bulk, parameters["l"])
        if key not in groups:
            groups[key] = []
            order.append((len(kept), key))
            kept.append(None)
        groups[key].append((drain, source, parameters))

    # Sum each group on the first finger's drain and source
    # A finger may be extracted with its drain and source the other way round,
    # so its areas and perimeters are swapped to match the first one.
    for position, key in order:
        model, _, gate, bulk, length = key
        fingers = groups[key]
        drain, source, _ = fingers[0]
        total = {"w": 0.0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
        for finger_drain, _, parameters in fingers:
            same = finger_drain == drain
            total["w"] += value(parameters["w"])
            total["ad"] += value(parameters["ad" if same else "as"])
            total["as"] += value(parameters["as" if same else "ad"])
            total["pd"] += value(parameters["pd" if same else "ps"])
            total["ps"] += value(parameters["ps" if same else "pd"])
        sizes = " ".join(f"{name}={total[name]:.6g}" for name in ("w", "as", "ad", "ps", "pd"))
        kept[position] = f"Xm{position} {drain} {gate} {source} {bulk} {model} l={length} ng={len(fingers)} {sizes}"
    return kept, sum(len(fingers) for fingers in groups.values()), len(groups)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    with open(sys.argv[1]) as handle:
        lines = handle.read().splitlines()
    merged, fingers, devices = merge(lines)
    with open(sys.argv[2], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"merged {fingers} fingers into {devices} devices in {sys.argv[2]}")

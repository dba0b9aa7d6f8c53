"""An extracted netlist made ready for simulation.

Parallel fingers become one device each. The body of each poly resistor,
which the capacitance extraction gives as a conductor of its own, tied to
ground only by 1e15 ohm, has its capacitance split half to each end of its
resistor. Left floating, those bodies make the operating point ill-posed: at
slow_hot the trim sweep of the drawn bias found a second, unstable solution
at one code, 2 uA off, which a transient leaves within 300 ns.
"""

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


def resistor_bodies(lines):
    """Map each floating body to the resistor that it belongs to.

    A body couples to both ends of its own resistor. Where a body couples to
    the ends of more than one resistor, the resistors already claimed by other
    bodies are struck out until one is left. Resistors in parallel share their
    ends, so a body among them takes the first that is still free.
    """
    floating = [line.split()[1] for line in lines if line.startswith("Rfloat")]
    resistors = {}
    neighbours = {body: set() for body in floating}
    for line in lines:
        fields = line.split()
        if len(fields) >= 5 and fields[0].upper().startswith("X") and fields[4] == "rppd":
            resistors[fields[0]] = (fields[1], fields[2])
        elif fields and fields[0].upper().startswith("C"):
            for here, there in ((fields[1], fields[2]), (fields[2], fields[1])):
                if here in neighbours:
                    neighbours[here].add(there)
    candidates = {
        body: {name for name, ends in resistors.items() if set(ends) <= neighbours[body]}
        for body in floating
    }
    owner = {}
    while candidates:
        settled = {body: next(iter(names)) for body, names in candidates.items() if len(names) == 1}
        if not settled:
            for body, names in sorted(candidates.items()):
                if len({resistors[name] for name in names}) == 1:
                    settled = {body: sorted(names)[0]}
                    break
        if not settled:
            raise ValueError(f"cannot tell which resistor owns bodies {sorted(candidates)}")
        owner.update(settled)
        claimed = set(settled.values())
        candidates = {body: names - claimed for body, names in candidates.items() if body not in settled}
        empty = [body for body, names in candidates.items() if not names]
        if empty:
            raise ValueError(f"no resistor left for bodies {sorted(empty)}")
    return {body: resistors[name] for body, name in owner.items()}


def fold_bodies(lines):
    """Split each body's capacitance half to each end of its resistor."""
    ends = resistor_bodies(lines)
    kept = []
    halves = 0
    for line in lines:
        fields = line.split()
        if line.startswith("Rfloat") and fields[1] in ends:
            continue
        if not fields or not fields[0].upper().startswith("C") or not ends.keys() & fields[1:3]:
            kept.append(line)
            continue
        name, first, second, capacitance = fields[:4]
        capacitance = value(capacitance)
        # a cap between two bodies goes to the four end pairs, a quarter each
        sides = []
        for node in (first, second):
            sides.append(ends.get(node, (node,)))
        share = capacitance / (len(sides[0]) * len(sides[1]))
        for a in sides[0]:
            for b in sides[1]:
                if a != b:
                    halves += 1
                    kept.append(f"{name}_{halves} {a} {b} {share:.6g}")
    return kept, len(ends)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    with open(sys.argv[1]) as handle:
        lines = handle.read().splitlines()
    merged, fingers, devices = merge(lines)
    try:
        merged, bodies = fold_bodies(merged)
    except ValueError as error:
        sys.exit(f"merge_fingers.py: {error}")
    with open(sys.argv[2], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"merged {fingers} fingers into {devices} devices and folded {bodies} resistor bodies in {sys.argv[2]}")

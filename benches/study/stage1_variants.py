"""Study copies of a block file with one group of devices changed."""

import math
import re

CAPACITOR = re.compile(r"^(x\S+)\s.*\bcap_cmim\b", re.IGNORECASE)
GEOMETRY = re.compile(r"\b([wl])=([\d.]+)u")
DIFFUSION = 0.38
MIM_AREA = 1.5e-15  # F/um2
MIM_EDGE = 40e-18  # F/um


def instance_name(line):
    fields = line.split()
    return fields[0].lower() if fields and not line.startswith(("*", "+", ".")) else None


def mim_groups(text):
    """Capacitor instances grouped as they are sized: both halves, or a bank of equal parts."""
    names = [match.group(1).lower() for match in map(CAPACITOR.match, text.splitlines()) if match]
    groups = {}
    for name in names:
        stem = name
        for own, other in (("_p", "_n"), ("_n", "_p"), ("p", "n"), ("n", "p")):
            if name.endswith(own) and name[: -len(own)] + other in names:
                stem = name[: -len(own)]
                break
        else:
            bank = re.match(r"(.*?)([a-h]|\d)$", name)
            if bank:
                pattern = re.escape(bank.group(1)) + r"([a-h]|\d)"
                if sum(1 for other in names if re.fullmatch(pattern, other)) > 1:
                    stem = bank.group(1)
        groups.setdefault(stem, []).append(name)
    return groups


def scaled_capacitors(text, names, factor):
    """Scale W and L of the named capacitors, so that the area moves by factor squared."""
    lines = []
    for line in text.splitlines():
        if instance_name(line) in names:
            line = GEOMETRY.sub(lambda match: f"{match.group(1)}={float(match.group(2)) * factor:.4f}u", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def without(text, names):
    """Drop the named instances and their continuation lines."""
    lines = []
    dropping = False
    for line in text.splitlines():
        if not line.startswith("+"):
            dropping = instance_name(line) in names
        if not dropping:
            lines.append(line)
    return "\n".join(lines) + "\n"


def junctions(width, fingers):
    """Junction areas and perimeters for fingers of equal width with 0.38 um diffusions."""
    finger = width / fingers
    sources = fingers // 2 + 1
    drains = fingers // 2
    return (f"as={sources * finger * DIFFUSION:.4g}p ad={drains * finger * DIFFUSION:.4g}p"
            f" ps={sources * 2 * (finger + DIFFUSION):.4g}u pd={drains * 2 * (finger + DIFFUSION):.4g}u")


def resized_mos(text, names, width, fingers):
    """Give the named MOS a new width and finger count, with their junctions."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if instance_name(line) in names:
            lines[index] = re.sub(r"w=[\d.]+u( l=[\d.]+u) ng=\d+", rf"w={width:g}u\1 ng={fingers}", line)
            reason = lines[index + 1].partition(";")[2]
            lines[index + 1] = "+ " + junctions(width, fingers) + (f" ;{reason}" if reason else "")
    return "\n".join(lines) + "\n"


def square_side_um(farad):
    """Side of a square cap_cmim of the given typical capacitance."""
    edge = 4 * MIM_EDGE
    return (-edge + math.sqrt(edge ** 2 + 4 * MIM_AREA * farad)) / (2 * MIM_AREA)


def resized_capacitors(text, names, farad):
    """Make the named capacitors squares of the given capacitance."""
    side = square_side_um(farad)
    lines = []
    for line in text.splitlines():
        if instance_name(line) in names:
            line = re.sub(r"w=[\d.]+u l=[\d.]+u", f"w={side:.3f}u l={side:.3f}u", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def reconnected(text, name, old_node, new_node):
    """Move one terminal of the named instance from one node to another."""
    lines = []
    for line in text.splitlines():
        if instance_name(line) == name:
            fields = line.split(" ")
            fields = [new_node if index > 0 and field == old_node else field for index, field in enumerate(fields)]
            line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines) + "\n"

"""Schematic netlists of the blocks with their estimated wire loads."""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WIRES = os.path.join(ROOT, "circuits", "lna_wires.sp")


class WiringError(Exception):
    """A block or its wire loads cannot be read, or they do not fit."""


def statements(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise WiringError("a continuation line opens the file")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def subcircuit(text, name):
    """Ports and element statements of one subcircuit."""
    lines = statements(text)
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise WiringError(f"{len(starts)} definitions of {name}")
    ports = [field for field in lines[starts[0]].split()[2:] if "=" not in field]
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().split()[:1] == [".ends"]:
            return ports, body
        body.append(line)
    raise WiringError(f"{name} has no .ends")


def nets(ports, body):
    """Every net that a subcircuit's ports or elements name."""
    found = set(ports)
    for line in body:
        fields = [field for field in line.split() if "=" not in field]
        if fields[0][0].lower() == "x":
            found.update(fields[1:-1])
        elif fields[0][0].lower() in "crl":
            found.update(fields[1:3])
    return found


def wired(block_text, wires_text, name):
    """The block's file with its wire loads instanced before its .ends and defined after it,
    and the number of loads."""
    ports, body = subcircuit(block_text, name)
    wire_ports, wire_body = subcircuit(wires_text, f"{name}_wires")
    unknown = sorted(set(wire_ports) - nets(ports, body))
    if unknown:
        raise WiringError(f"the wire loads of {name} name nets that it does not have: {', '.join(unknown)}")
    if not wire_body:
        raise WiringError(f"{name}_wires holds no load")
    ends = re.compile(rf"^\.ends\s+{name}\s*$", re.IGNORECASE | re.MULTILINE)
    if len(ends.findall(block_text)) != 1:
        raise WiringError(f"{name} does not close with one .ends {name} line")
    instance = f"xwires {' '.join(wire_ports)} {name}_wires\n"
    definition = "\n".join([f".subckt {name}_wires {' '.join(wire_ports)}", *wire_body, f".ends {name}_wires"])
    header = (f"* {name} with its estimated wire loads\n"
              f"* Written by benches/wired.py from circuits/{name}.sp and circuits/lna_wires.sp.\n\n")
    text = header + ends.sub(lambda match: instance + match.group(0), block_text) + "\n" + definition + "\n"
    return text, len(wire_body)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: wired.py BLOCK OUTPUT")
    name, output = argv
    try:
        with open(os.path.join(ROOT, "circuits", f"{name}.sp")) as handle:
            block_text = handle.read()
        with open(WIRES) as handle:
            wires_text = handle.read()
        text, loads = wired(block_text, wires_text, name)
    except (OSError, WiringError) as error:
        sys.exit(f"wired.py: {error}")
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    with open(output, "w") as handle:
        handle.write(text)
    print(f"wrote {output} with {loads} wire loads", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])

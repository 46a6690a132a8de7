# =============================================================
# kit_cells.py  extracted kit cells with their body capacitors merged
# =============================================================
import re
import sys

# Every instance ties the bodies to the rails (tests/test_kit_cells.py
# holds the project's netlists to it), so a capacitor to a body pin is
# one to its rail.
BODY = {"VNB": "VGND", "VPB": "VPWR"}
RAILS = {"VGND", "VPWR"}


class NetlistError(Exception):
    pass


def farads(text):
    if not re.fullmatch(r"[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?", text.lower()):
        raise NetlistError(f"capacitor value '{text}' is not a plain number")
    return float(text)


def merge(text):
    """The subcircuit of one extracted kit cell with each capacitor to a body
    pin moved to its rail, capacitors between the same two nets summed and
    those with both ends on one net dropped. Devices and ports are kept."""
    lines = [line for line in text.splitlines() if line.strip()]
    head = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    tail = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(head) != 1 or len(tail) != 1 or tail[0] < head[0]:
        raise NetlistError("expected exactly one .subckt and one .ends")
    ports = lines[head[0]].split()[2:]
    if not set(BODY) | RAILS <= set(ports):
        raise NetlistError(f"the subcircuit lacks a rail or body port: {' '.join(ports)}")

    body = []
    capacitors = {}
    for line in lines[head[0] + 1:tail[0]]:
        if line.startswith("*"):
            continue
        words = line.split()
        if words[0][0].lower() != "c":
            body.append(line)
            continue
        if len(words) != 4:
            raise NetlistError(f"cannot read capacitor '{line}'")
        first, second = (BODY.get(net, net) for net in words[1:3])
        if first == second:
            continue
        pair = tuple(sorted((first, second)))
        capacitors[pair] = capacitors.get(pair, 0.0) + farads(words[3])

    out = [lines[head[0]]] + body
    for index, (pair, value) in enumerate(sorted(capacitors.items())):
        out.append(f"Cw{index} {pair[0]} {pair[1]} {value:.6g}")
    out.append(lines[tail[0]])
    return "\n".join(out) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m diem.kit_cells EXTRACTED OUTPUT", file=sys.stderr)
        return 2
    source, target = arguments
    try:
        with open(source) as handle:
            merged = merge(handle.read())
    except (OSError, NetlistError) as error:
        print(f"error: {source}: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(f"* {source}, body capacitors merged by diem/kit_cells.py\n")
        handle.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

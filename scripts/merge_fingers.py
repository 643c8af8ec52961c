# ----------------------------------------------------------------------------
# merge_fingers.py  parallel transistor fingers of an extracted netlist as one
# ----------------------------------------------------------------------------
"""Join the fingers of each drawn transistor into one instance with m = N.

Magic writes every gate finger of the drawn stage-1 MDAC as its own
transistor: 358 of them where the schematic has about 90 instances with
m = N. A finger shares drain, gate, source and bulk with its neighbours and
has the same width and length, so the fingers of one group conduct and
charge exactly as one instance with m = N whose diffusion areas and
perimeters are the group's mean: ngspice multiplies currents and junction
charges by m. Drain and source are interchangeable in the kit's symmetric
devices, so a finger drawn the other way round joins its group with its
areas exchanged. Capacitors, the wire capacitances and all else pass through
unchanged. This is what Magic's own 'ext2spice merge' does; the netlist that
results is simulated in place of Magic's and matched against the schematic
by the sign-off's LVS.

    python3 scripts/merge_fingers.py IN.spice OUT.spice
"""

import sys
from collections import OrderedDict

MOS_MODELS = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")
PAIRS = (("ad", "as"), ("pd", "ps"))


class NetlistError(ValueError):
    pass


def parse_device(line):
    """(name, nodes, model, parameters) of one X line."""
    fields = line.split()
    name = fields[0]
    positional = [field for field in fields[1:] if "=" not in field]
    parameters = OrderedDict()
    for field in fields[1:]:
        if "=" in field:
            key, _, value = field.partition("=")
            if not key or not value:
                raise NetlistError(f"unreadable parameter {field!r} in: {line}")
            parameters[key] = value
    if len(positional) < 2:
        raise NetlistError(f"no nodes and model in: {line}")
    return name, positional[:-1], positional[-1], parameters


def is_mos(model):
    return model.startswith(MOS_MODELS)


def finger_key(nodes, model, parameters):
    """The group of a finger, with drain and source in a fixed order."""
    if len(nodes) != 4:
        raise NetlistError(f"a transistor {model} with {len(nodes)} nodes")
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"a transistor {model} without {key}")
    if "m" in parameters or "mult" in parameters:
        raise NetlistError(f"a transistor {model} that is already multiplied")
    drain, gate, source, bulk = nodes
    swapped = drain > source
    if swapped:
        drain, source = source, drain
    return (model, drain, gate, source, bulk, parameters["w"], parameters["l"]), swapped


def merged_line(name, key, fingers):
    model, drain, gate, source, bulk, width, length = key
    count = len(fingers)
    fields = [name, drain, gate, source, bulk, model]
    for first, second in PAIRS:
        for parameter in (first, second):
            values = [float(finger[parameter]) for finger in fingers if parameter in finger]
            if values and len(values) != count:
                raise NetlistError(f"{parameter} given for only some fingers of {name}")
            if values:
                fields.append(f"{parameter}={sum(values) / count:.6g}")
    fields += [f"w={width}", f"l={length}", f"m={count}"]
    return " ".join(fields)


def merge_subckt(body):
    """The lines of one subcircuit body, fingers joined, other lines kept in order."""
    groups = OrderedDict()
    names = {}
    others = []
    for line in body:
        if not line.startswith(("X", "x")):
            others.append(line)
            continue
        name, nodes, model, parameters = parse_device(line)
        if not is_mos(model):
            others.append(line)
            continue
        key, swapped = finger_key(nodes, model, parameters)
        if swapped:
            for first, second in PAIRS:
                on_first, on_second = parameters.pop(first, None), parameters.pop(second, None)
                if on_second is not None:
                    parameters[first] = on_second
                if on_first is not None:
                    parameters[second] = on_first
        groups.setdefault(key, []).append(parameters)
        names.setdefault(key, name)
    merged = [merged_line(names[key], key, fingers) for key, fingers in groups.items()]
    return merged + others


def merge(lines):
    out = []
    body = None
    for line in lines:
        if line.startswith("+"):
            raise NetlistError("continuation lines are not read")
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            if body is not None:
                raise NetlistError("a subcircuit inside a subcircuit")
            out.append(line)
            body = []
        elif lowered.startswith(".ends"):
            if body is None:
                raise NetlistError(".ends without .subckt")
            out += merge_subckt(body)
            out.append(line)
            body = None
        elif body is not None:
            body.append(line)
        else:
            out.append(line)
    if body is not None:
        raise NetlistError("a subcircuit without .ends")
    if not any(line.lower().startswith(".subckt") for line in out):
        raise NetlistError("no subcircuit")
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = argv
    with open(source) as handle:
        lines = handle.read().splitlines()
    try:
        out = merge(lines)
    except NetlistError as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    header = f"* {source} with parallel transistor fingers joined by scripts/merge_fingers.py"
    with open(target, "w") as handle:
        handle.write("\n".join([header] + out) + "\n")
    before = sum(1 for line in lines if line.startswith("X"))
    after = sum(1 for line in out if line.startswith("X"))
    print(f"merge_fingers: {target}: {before} instances to {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

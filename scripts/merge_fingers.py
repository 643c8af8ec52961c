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
unchanged. Magic's own 'ext2spice merge' joins fingers the same way. The
netlist that results is simulated in place of Magic's and matched against
the schematic by the sign-off's LVS.

Every merged instance carries mult = N beside m = N, as the schematic cells
do, so that a mismatch run draws the spread of the whole device and not of
one finger. In the kit's nfet_01v8, nfet_01v8_lvt, pfet_01v8 and
pfet_01v8_lvt subcircuits mult appears only in the 1/sqrt(l*w*mult) of the
Vth mismatch term and has no other effect.

Magic gives each source or drain terminal its share of the diffusion strip
it touches: the strip's area and perimeter (gate edges included) divided
among the gates that border it. A transistor whose drain and source are one
net gets a single terminal holding one strip's share. Its other terminal is
written without an area, and ext2spice puts the node's whole diffusion of
that type on the first such terminal of the node and zero on the rest, so
the node's diffusion is counted about twice.

Every transistor whose drain and source are one net, whatever its gate, is
therefore written with ad = as = pd = ps = 0. The node's whole diffusion of
its type (the largest area on these transistors) less the share that the
node's other transistors already carry is spread, in proportion to width,
over those other transistors that have the shorted ones' model and bulk.
The 2 W of gate edge of each shorted transistor is left out of the
perimeter moved, because the kit's BSIM4 cards (perMod = 1) charge gate-edge
sidewall from W even at ps = 0. A node with no such transistor keeps the
rest on its shorted ones. In the drawn MDAC every shorted transistor is a
dummy with all its terminals on one net.

    python3 scripts/merge_fingers.py IN.spice OUT.spice
"""

import sys
from collections import OrderedDict

MOS_MODELS = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")
PAIRS = (("ad", "as"), ("pd", "ps"))
TERMINALS = ((0, "ad", "pd"), (2, "as", "ps"))     # node index, area, perimeter
ROUNDING = 1e-6                                     # um2 and um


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


def check_transistor(name, nodes, model, parameters):
    if len(nodes) != 4:
        raise NetlistError(f"{name}: a transistor {model} with {len(nodes)} nodes")
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{name}: a transistor {model} without {key}")
    if "m" in parameters or "mult" in parameters:
        raise NetlistError(f"{name}: a transistor {model} that is already multiplied")


def finger_key(nodes, model, parameters):
    """The group of a finger, with drain and source in a fixed order."""
    drain, gate, source, bulk = nodes
    swapped = drain > source
    if swapped:
        drain, source = source, drain
    return (model, drain, gate, source, bulk, parameters["w"], parameters["l"]), swapped


# ----------------------------------------------------------------------------
# shorted transistors
# ----------------------------------------------------------------------------

def diffusion(model):
    return "n" if model.startswith(MOS_MODELS[0]) else "p"


def junction(name, parameters, area, perimeter):
    try:
        return float(parameters[area]), float(parameters[perimeter])
    except (KeyError, ValueError):
        raise NetlistError(f"{name}: no readable {area} and {perimeter} on a node with a shorted transistor")


def clear_shorted(transistors):
    """Move the diffusion of transistors with drain and source on one net to the net's other transistors."""
    shorted = OrderedDict()
    for transistor in transistors:
        _, nodes, model, _ = transistor
        if nodes[0] == nodes[2]:
            shorted.setdefault((nodes[0], diffusion(model)), []).append(transistor)

    for (node, kind), dummies in shorted.items():
        # whole diffusion of the node, written on one shorted terminal
        terminals = [junction(name, parameters, area, perimeter)
                     for name, _, _, parameters in dummies for _, area, perimeter in TERMINALS]
        whole_area, whole_perimeter = max(terminals)
        if any(perimeter > whole_perimeter for _, perimeter in terminals):
            raise NetlistError(f"{node}: no shorted terminal holds the node's whole {kind} diffusion")

        # share already on the other transistors
        others = [(name, nodes, model, parameters, area, perimeter)
                  for name, nodes, model, parameters in transistors
                  if nodes[0] != nodes[2] and diffusion(model) == kind
                  for index, area, perimeter in TERMINALS if nodes[index] == node]
        own = [junction(name, parameters, area, perimeter) for name, _, _, parameters, area, perimeter in others]
        rest_area = whole_area - sum(area for area, _ in own)
        rest_perimeter = whole_perimeter - sum(perimeter for _, perimeter in own)

        kinds = {(model, nodes[3]) for _, nodes, model, _ in dummies}
        if len(kinds) > 1:
            raise NetlistError(f"{node}: shorted transistors of more than one model or bulk")
        for _, _, _, parameters in dummies:
            for _, area, perimeter in TERMINALS:
                parameters[area] = parameters[perimeter] = "0"

        # carriers: same model and bulk, else the shorted transistors themselves
        carriers = [(parameters, area, perimeter) for _, nodes, model, parameters, area, perimeter in others
                    if (model, nodes[3]) in kinds]
        if carriers:
            rest_perimeter -= sum(2 * float(parameters["w"]) for _, _, _, parameters in dummies)
        else:
            carriers = [(parameters, area, perimeter)
                        for _, _, _, parameters in dummies for _, area, perimeter in TERMINALS]
        if rest_area < -ROUNDING or rest_perimeter < -ROUNDING:
            raise NetlistError(f"{node}: its transistors carry more {kind} diffusion than the node has")

        total_width = sum(float(parameters["w"]) for parameters, _, _ in carriers)
        for parameters, area, perimeter in carriers:
            share = float(parameters["w"]) / total_width
            parameters[area] = f"{float(parameters[area]) + max(rest_area, 0.0) * share:.9g}"
            parameters[perimeter] = f"{float(parameters[perimeter]) + max(rest_perimeter, 0.0) * share:.9g}"


# ----------------------------------------------------------------------------
# merge
# ----------------------------------------------------------------------------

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
    fields += [f"w={width}", f"l={length}", f"m={count}", f"mult={count}"]
    return " ".join(fields)


def merge_subckt(body):
    """The lines of one subcircuit body, fingers joined, other lines kept in order."""
    transistors = []
    others = []
    for line in body:
        if not line.startswith(("X", "x")):
            others.append(line)
            continue
        name, nodes, model, parameters = parse_device(line)
        if not is_mos(model):
            others.append(line)
            continue
        check_transistor(name, nodes, model, parameters)
        transistors.append((name, nodes, model, parameters))

    clear_shorted(transistors)

    groups = OrderedDict()
    names = {}
    for name, nodes, model, parameters in transistors:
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

# ----------------------------------------------------------------------------
# mismatch_split.py  MDAC mismatch run with one part's mismatch on
# ----------------------------------------------------------------------------
"""Run the mismatch_mdac deck with the mismatch of one part of the MDACs
only, and measure it as that deck's own post step does.

The kit scales every MOS, MIM and poly resistor mismatch term by
1/sqrt(area x mult), and mult enters nothing else, so a device written with
mult=1e12 keeps its nominal model and loses its mismatch. Every kit device
outside the chosen part is rewritten so in the cell netlist. The draws of a
sample stay those of the whole run, because each device still makes its own.
"""

import argparse
import pathlib
import re
import sys

from .mismatch_mdac import COLUMNS, figures, measure
from .simulate import ROOT, check_supply, environment, run
from .waveform import MeasureError, read_table, run_folder

OFF = "1e12"
KIT = re.compile(r"^sky130_fd_pr__\w+$", re.IGNORECASE)
MOS = re.compile(r"^sky130_fd_pr__[np]fet_", re.IGNORECASE)
MIM = re.compile(r"^sky130_fd_pr__cap_mim_", re.IGNORECASE)
MULT = re.compile(r"(?<![\w.])mult\s*=\s*[^\s]+", re.IGNORECASE)
COMMENT = re.compile(r"\s(;|\$\s).*$")

# part: (kind of device, cells whose devices of that kind keep their mismatch)
PARTS = {
    "capacitors": (MIM, ("mdac_full_network", "mdac_half_network")),
    "ota":        (MOS, ("ota_full", "ota_half", "cmfb_full", "cmfb_half")),
    "switches":   (MOS, ("mdac_full_network", "mdac_half_network")),
    "all":        None,
}


# ------------------------------------------------------------------ netlist
def statements(lines):
    """(first, last) line index of every statement, continuation lines joined."""
    found = []
    for index, line in enumerate(lines):
        if line.startswith("+") and found:
            found[-1][1] = index
        elif line.strip() and not line.lstrip().startswith("*"):
            found.append([index, index])
    return [tuple(pair) for pair in found]


def words(lines, first, last):
    text = " ".join(COMMENT.sub("", line).lstrip("+") for line in lines[first:last + 1])
    return text.replace("=", " = ").split()


def device(tokens):
    """The kit device an instance line places, or None."""
    if not tokens or not tokens[0].lower().startswith("x"):
        return None
    for token in tokens[1:]:
        if KIT.match(token):
            return token
    return None


def hierarchy(lines):
    """{subcircuit: [definition, ...]} of a netlist, each definition a list of
    (first, last, tokens) of its statements. signoff repeats a child's
    definition under every listed cell that places it."""
    cells, current = {}, None
    for first, last in statements(lines):
        tokens = words(lines, first, last)
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {tokens[1]} is defined inside {current}")
            current = tokens[1].lower()
            cells.setdefault(current, []).append([])
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(f"line {first + 1}: .ends outside a subcircuit")
            current = None
        elif current is not None:
            cells[current][-1].append((first, last, tokens))
    if current is not None:
        raise MeasureError(f"subcircuit {current} has no .ends")
    return cells


def children(definitions, cells):
    found = set()
    for _, _, tokens in (statement for body in definitions for statement in body):
        if tokens[0].lower().startswith("x") and device(tokens) is None:
            found.update(token.lower() for token in tokens[1:] if token.lower() in cells)
    return found


def closure(cells, tops):
    """The named cells and every subcircuit they place, which must be their own."""
    missing = [top for top in tops if top not in cells]
    if missing:
        raise MeasureError(f"the netlist defines no {', '.join(missing)}")
    inside, pending = set(tops), list(tops)
    while pending:
        for child in children(cells[pending.pop()], cells):
            if child not in inside:
                inside.add(child)
                pending.append(child)

    # A helper that a cell outside the part also places would take the part's
    # mismatch there too, so the split is refused.
    for name, body in cells.items():
        if name in inside:
            continue
        shared = children(body, cells) & (inside - set(tops))
        if shared:
            raise MeasureError(f"{name} places {', '.join(sorted(shared))} of the part as well")
    return inside


def switched_off(line):
    """The line with mult=1e12, ahead of any inline comment."""
    if MULT.search(line):
        return MULT.sub(f"mult={OFF}", line)
    comment = COMMENT.search(line)
    at = comment.start() if comment else len(line.rstrip())
    return f"{line[:at].rstrip()} mult={OFF}{line[at:]}"


def rewrite(text, part):
    """The netlist with the mismatch of every kit device outside part off, and
    the number of devices in one copy of each subcircuit that keep theirs."""
    if part not in PARTS:
        raise MeasureError(f"part {part!r} is none of {', '.join(PARTS)}")
    lines = text.splitlines()
    cells = hierarchy(lines)
    if PARTS[part] is None:
        return text, sum(device(tokens) is not None for bodies in cells.values() for _, _, tokens in bodies[-1])
    kind, tops = PARTS[part]
    inside = closure(cells, tops)

    kept = 0
    for name, bodies in cells.items():
        for copy, body in enumerate(bodies):
            for first, last, tokens in body:
                model = device(tokens)
                if model is None:
                    continue
                if name in inside and kind.match(model):
                    kept += copy == len(bodies) - 1
                    continue
                carrier = next((index for index in range(first, last + 1) if MULT.search(lines[index])), last)
                lines[carrier] = switched_off(lines[carrier])
    return "\n".join(lines) + "\n", kept


def kit_devices(text):
    """Kit devices placed outside every subcircuit, as a deck body would."""
    lines = text.splitlines()
    found, depth = [], 0
    for first, last in statements(lines):
        tokens = words(lines, first, last)
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and device(tokens):
            found.append(tokens[0])
    return found


# ------------------------------------------------------------------ main
def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--part", required=True, help=", ".join(PARTS))
    parser.add_argument("--deck", default="benches/mismatch_mdac.sp")
    parser.add_argument("--table", default="mismatch_mdac.txt")
    parser.add_argument("--skip", type=int, required=True, help="lead-in sampling edges of stage 1")
    parser.add_argument("--inputs", type=int, required=True, help="inputs, each converted at two decisions")
    options = parser.parse_args(arguments)
    try:
        netlist, kept = rewrite(pathlib.Path(environment("SIGNOFF_NETLIST")).read_text(), options.part)
        body = (ROOT / options.deck).read_text()
        own = kit_devices(body)
        if own:
            raise MeasureError(f"the deck places kit devices of its own ({', '.join(own)}), out of every part")
        cells = run_folder() / f"cells_{options.part}.spice"
        cells.write_text(netlist)

        folder, _ = run("deck", body, netlist=str(cells))
        table = read_table(folder / options.table, COLUMNS)
        check_supply(table, "deck")
        fits, lines = measure(table, options.skip, options.inputs)
    except MeasureError as error:
        sys.exit(f"mismatch_split: {error}")
    for line_text in lines:
        print(line_text)
    print(f"part {options.part}: {kept} kit devices keep their mismatch")
    print(f"kept_devices = {kept}")
    for name, value in figures(fits).items():
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    main()

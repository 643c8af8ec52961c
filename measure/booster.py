# ----------------------------------------------------------------------------
# booster.py  gain-boost loops broken at the cascode gates
# ----------------------------------------------------------------------------
"""Unity-gain frequency and phase margin of every gain-boost loop.

The cell netlist is copied with the gate of every transistor on a booster
output (PGATEP, PGATEN, NGATEP, NGATEN) of ota_full and ota_half moved to a
net of its own, NET_gate, and a Tian probe placed between the two: a 0 V
source from NET_gate to NET and a current source into NET_gate, both idle
until the deck excites them. The wiring capacitance of the booster net, its
coupling to the booster's own inputs included, stays on the booster side of
the break.

The decks close each main loop as ota_loop and half_loop do, at the same
three operating points, and write for every loop, point and booster a table
LOOP_POINT_NET.txt beside the main loop's LOOP_POINT.txt. Each OTA is judged
by its lowest booster crossover and margin over its loops and points, and by
the ratio of that crossover to the highest closed-loop bandwidth.
"""

import argparse
import pathlib
import re
import sys
from dataclasses import dataclass

from .loop import RATIOS, closed_loop_bandwidth, crossover, loop_gain, read_sweep
from .simulate import ROOT, environment, run
from .waveform import MeasureError, run_folder

BOOSTERS = ("pgatep", "pgaten", "ngatep", "ngaten")
CELLS = ("ota_full", "ota_half")
POINTS = ("balanced", "positive", "negative")


@dataclass
class Stage:
    prefix: str
    deck: str
    loops: tuple


STAGES = (Stage("", "benches/booster_full.sp", ("full",)),
          Stage("half_", "benches/booster_half.sp", ("stage", "flash")))


# ------------------------------------------------------------------ netlist

def gate_index(words):
    """Index of the gate among a MOS line's words, or None for any other element."""
    kind = words[0][0].lower()
    if kind == "m" and len(words) >= 6:
        return 2
    if kind == "x":
        models = [index for index, word in enumerate(words) if re.fullmatch(r"sky130_fd_pr__[np]fet\w*", word.lower())]
        if models and models[0] == 5:
            return 2
    return None


def logical_lines(lines):
    """Physical lines grouped with their '+' continuations."""
    groups = []
    for line in lines:
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def split_comment(text):
    match = re.search(r"\s[;$]", text)
    return (text, "") if match is None else (text[:match.start()], text[match.start():])


def break_boosters(text, cells=CELLS, nets=BOOSTERS):
    """The netlist with every booster loop of the named cells broken at its
    cascode gates. signoff may write a cell more than once (once for each
    listed block that holds it), so every definition is broken."""
    output = []
    found = set()
    inside = None
    for group in logical_lines(text.splitlines()):
        joined = " ".join([group[0]] + [line[1:] for line in group[1:]])
        code, comment = split_comment(joined)
        words = code.split()
        key = words[0].lower() if words else ""

        if key == ".subckt" and len(words) > 1 and words[1].lower() in cells:
            if inside is not None:
                raise MeasureError(f"{inside}: no .ends before the next .subckt")
            inside = words[1].lower()
            found.add(inside)
            names = set()
            moved = {}
            body = []
            output.extend(group)
            continue

        if inside is None:
            output.extend(group)
            continue

        if key == ".ends":
            missing = [net for net in nets if net not in moved]
            if missing:
                raise MeasureError(f"{inside}: no transistor gate on {', '.join(missing)}")
            taken = [f"{net}_gate" for net in nets if f"{net}_gate" in names]
            if taken:
                raise MeasureError(f"{inside}: net {taken[0]} already exists")
            output.extend(body)
            output.append("* booster loop probes")
            for net in nets:
                output.append(f"Vbooster_{net} {net}_gate {moved[net]} dc 0 ac 0")
                output.append(f"Ibooster_{net} 0 {net}_gate dc 0 ac 0")
            output.extend(group)
            inside = None
            continue

        names.update(word.lower() for word in words[1:])
        index = gate_index(words) if words else None
        if index is not None and words[index].lower() in nets:
            net = words[index].lower()
            moved.setdefault(net, words[index])
            words[index] = f"{net}_gate"
            body.append(" ".join(words) + comment)
        else:
            body.extend(group)

    if inside is not None:
        raise MeasureError(f"{inside}: no .ends")
    absent = [cell for cell in cells if cell not in found]
    if absent:
        raise MeasureError(f"no subcircuit {', '.join(absent)} in the netlist")
    return "\n".join(output) + "\n"


# ------------------------------------------------------------------ figures

@dataclass
class Crossing:
    loop: str
    point: str
    booster: str
    crossover_hz: float
    margin_deg: float


@dataclass
class Figures:
    crossover_hz: float
    margin_deg: float
    closed_loop_hz: float
    crossings: list
    bandwidths: dict

    @property
    def ratio(self):
        return self.crossover_hz / self.closed_loop_hz


def booster_crossing(path, loop, point, booster):
    try:
        table = read_sweep(path, RATIOS)
        at, margin = crossover(table["frequency"], loop_gain(table))
    except MeasureError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    return Crossing(loop, point, booster, at, margin)


def main_bandwidth(path):
    try:
        table = read_sweep(path, RATIOS)
        return closed_loop_bandwidth(table["frequency"], loop_gain(table))
    except MeasureError as error:
        raise MeasureError(f"{path.name}: {error}") from None


def stage_figures(folder, loops, points=POINTS, boosters=BOOSTERS):
    """Lowest booster crossover and margin, and highest closed-loop bandwidth, over loops and points."""
    folder = pathlib.Path(folder)
    crossings = []
    bandwidths = {}
    for loop in loops:
        for point in points:
            bandwidths[loop, point] = main_bandwidth(folder / f"{loop}_{point}.txt")
            for booster in boosters:
                crossings.append(booster_crossing(folder / f"{loop}_{point}_{booster}.txt", loop, point, booster))
    return Figures(min(crossing.crossover_hz for crossing in crossings),
                   min(crossing.margin_deg for crossing in crossings),
                   max(bandwidths.values()), crossings, bandwidths)


def report(prefix, figures):
    lines = []
    for crossing in figures.crossings:
        lines.append(f"{crossing.loop} {crossing.point} {crossing.booster}: crossover "
                     f"{crossing.crossover_hz / 1e6:.2f} MHz, margin {crossing.margin_deg:.2f} degrees")
    for (loop, point), bandwidth in figures.bandwidths.items():
        lines.append(f"{loop} {point}: closed loop {bandwidth / 1e6:.2f} MHz")
    lines += [f"{prefix}booster_ugf_mhz = {figures.crossover_hz / 1e6:.3f}",
              f"{prefix}booster_margin_deg = {figures.margin_deg:.3f}",
              f"{prefix}closed_loop_mhz = {figures.closed_loop_hz / 1e6:.3f}",
              f"{prefix}booster_over_loop = {figures.ratio:.4f}"]
    return lines


# ------------------------------------------------------------------ bench

def simulate_stage(stage, netlist):
    body = (ROOT / stage.deck).read_text()
    name = pathlib.Path(stage.deck).stem
    folder, _ = run(name, body, netlist=netlist)
    return stage_figures(folder, stage.loops)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(arguments)
    try:
        folder = run_folder()
        netlist = folder / "booster_cells.spice"
        netlist.write_text(break_boosters(pathlib.Path(environment("SIGNOFF_NETLIST")).read_text()))
        lines = []
        for stage in STAGES:
            lines += report(stage.prefix, simulate_stage(stage, netlist))
    except MeasureError as error:
        sys.exit(f"booster: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()

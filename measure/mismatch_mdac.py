# ----------------------------------------------------------------------------
# mismatch_mdac.py  MDAC ratio, gain and offset from forced-decision pairs
# ----------------------------------------------------------------------------
"""Effective capacitor ratio, closed-loop gain and offset of the stage-1 and
half-stage MDACs.

A flip-around MDAC gives Vout(Vin, D) = g (1 + r) Vin - g r D Vref + offset,
so at one input Vout(Vin, 0) - Vout(Vin, +1) = Vout(Vin, -1) - Vout(Vin, 0)
= g r Vref. The bench converts every input once at D = 0 and once at
D = sign(Vin). The effective ratio g r comes from those differences, each
divided by VREFP - VREFN as read in the run at the same instant, so that an
error of the reference is not taken for one of the ratio. The closed-loop gain
g (1 + r) and the offset come from the line through the D = 0 residues, and
the offset is referred to the MDAC's input. Every figure is read 3 ns before
the next stage's sampling edge and again at that edge's midpoint. The held
input is read 0.5 ns ahead of its own sampling edge, because the switches'
injection through the source resistance moves the input port at the edge.
"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from .residue import decision, sampled_instants, stage_waves
from .waveform import MeasureError, crossings, logic_level, read_table, run_folder, sample

VREF = 0.8
REGION = 0.4
SWING = 0.8
BEFORE = 3e-9
PAIRED = 2e-3
SYMMETRIC = 5e-3

COLUMNS = ("time", "v(vdd)", "v(inp)", "v(inn)", "v(o1p)", "v(o1n)", "v(h1)", "v(l1)",
           "v(i2p)", "v(i2n)", "v(o2p)", "v(o2n)", "v(h2)", "v(l2)", "v(vrefp)", "v(vrefn)",
           "v(p1e)", "v(p2e)")

STAGES = {
    "stage 1": {"inputs": ("v(inp)", "v(inn)"), "outputs": ("v(o1p)", "v(o1n)"),
                "high": "v(h1)", "low": "v(l1)", "input_strobe": "v(p1e)", "output_strobe": "v(p2e)"},
    "half stage": {"inputs": ("v(i2p)", "v(i2n)"), "outputs": ("v(o2p)", "v(o2n)"),
                   "high": "v(h2)", "low": "v(l2)", "input_strobe": "v(p2e)", "output_strobe": "v(p1e)"},
}

INSTANTS = {"": BEFORE, "_edge": 0.0}


@dataclass
class Conversion:
    start: float
    vin: float
    decision: int
    vout: float
    vref: float


@dataclass
class Fit:
    ratio_pct: float
    gain_pct: float
    factor_pct: float
    offset_mv: float
    reference_pct: float
    steps: list


# ------------------------------------------------------------------ conversions
def conversions(table, stage, first, count, before, stages=STAGES):
    """count conversions of one stage whose input is held at or after first,
    each read before seconds ahead of the next stage's sampling edge."""
    names = stages[stage]
    level, time, vin, vout, input_edges, output_edges = stage_waves(
        table, names["inputs"], names["outputs"], names["input_strobe"], names["output_strobe"])
    reference = table["v(vrefp)"] - table["v(vrefn)"]
    input_reads = sampled_instants(time, table[names["input_strobe"]], input_edges, level)
    found = []
    for edge in output_edges:
        earlier = np.nonzero(input_edges < edge - BEFORE)[0]
        if not earlier.size or input_edges[earlier[-1]] < first - 1e-12:
            continue
        instant = edge - before
        chosen = decision(sample(time, table[names["high"]], edge - BEFORE)[0] > level,
                          sample(time, table[names["low"]], edge - BEFORE)[0] > level)
        found.append(Conversion(input_edges[earlier[-1]], sample(time, vin, input_reads[earlier[-1]])[0], chosen,
                                sample(time, vout, instant)[0], sample(time, reference, instant)[0]))
    if len(found) < count:
        raise MeasureError(f"{stage}: {len(found)} conversions after the lead-in, {count} expected")
    return found[:count]


# ------------------------------------------------------------------ checks
def checked(points):
    """The points, once every input, residue and forced decision is seen to be usable."""
    for point in points:
        if abs(point.vin) >= REGION:
            raise MeasureError(f"input {point.vin:+.4f} V lies outside +-{REGION} V")
        if abs(point.vout) > SWING:
            raise MeasureError(f"residue {point.vout:+.4f} V at input {point.vin:+.4f} V lies outside +-{SWING} V")
        if point.decision not in (0, int(np.sign(point.vin))):
            raise MeasureError(f"D = {point.decision:+d} at input {point.vin:+.4f} V is neither 0 nor sign(Vin)")
        if not 0.9 * VREF < point.vref < 1.1 * VREF:
            raise MeasureError(f"VREFP - VREFN reads {point.vref:.4f} V")
    return points


def pairs(points):
    """(D = 0, D = sign(Vin)) pairs at one input; every conversion belongs to exactly one."""
    zero = [point for point in points if point.decision == 0]
    signed = [point for point in points if point.decision != 0]
    if len(zero) != len(signed):
        raise MeasureError(f"{len(zero)} conversions at D = 0 against {len(signed)} at D = sign(Vin)")
    found, used = [], set()
    for point in signed:
        partners = [index for index, other in enumerate(zero) if abs(other.vin - point.vin) < PAIRED]
        if len(partners) != 1 or partners[0] in used:
            raise MeasureError(f"input {point.vin:+.4f} V at D = {point.decision:+d} has "
                               f"{len(partners)} partners at D = 0")
        used.add(partners[0])
        found.append((zero[partners[0]], point))
    return found


def symmetric(found, least=4):
    """The pairs, once their inputs are seen to be symmetric about zero."""
    positive = sorted(point.vin for _, point in found if point.vin > 0)
    negative = sorted(-point.vin for _, point in found if point.vin < 0)
    if len(positive) < least or len(positive) != len(negative):
        raise MeasureError(f"{len(positive)} positive and {len(negative)} negative inputs, "
                           f"at least {least} of each and as many expected")
    worst = max(abs(a - b) for a, b in zip(positive, negative))
    if worst > SYMMETRIC:
        raise MeasureError(f"the inputs are not symmetric about zero, {worst * 1e3:.2f} mV apart")
    return found


# ------------------------------------------------------------------ figures
def line(points):
    """Slope and intercept of the least-squares line through the D = 0 residues."""
    held = np.array([point.vin for point in points])
    out = np.array([point.vout for point in points])
    if held.size < 2 or np.ptp(held) < 0.05:
        raise MeasureError("the inputs span less than 50 mV, too little for a slope")
    slope, intercept = np.polyfit(held, out, 1)
    if not 1.5 < slope < 2.5:
        raise MeasureError(f"gain {slope:.4f} is no flip-around MDAC's")
    return float(slope), float(intercept)


def fit(points):
    found = symmetric(pairs(checked(points)))
    slope, intercept = line([zero for zero, _ in found])

    # A pair's two inputs are one bench level but are read apart, so each
    # residue is moved to its own input along the D = 0 slope first.
    steps = []
    for zero, signed in found:
        sign = signed.decision
        difference = (zero.vout - slope * zero.vin) - (signed.vout - slope * signed.vin)
        steps.append((signed.vin, sign * difference / signed.vref))
    step = float(np.mean([value for _, value in steps]))
    if not 0.5 < step < 1.5:
        raise MeasureError(f"the DAC step is {step:.4f} of VREFP - VREFN, no flip-around MDAC's")

    reference = float(np.mean([signed.vref for _, signed in found]))
    return Fit(ratio_pct=100 * (step - 1),
               gain_pct=100 * (slope / 2 - 1),
               factor_pct=100 * (slope - step - 1),
               offset_mv=1e3 * intercept / slope,
               reference_pct=100 * (reference / VREF - 1),
               steps=steps)


def figures(fits):
    """Figures by name from {(stage, instant suffix): Fit}."""
    named = {}
    for (stage, suffix), result in fits.items():
        prefix = "" if stage == "stage 1" else "half_"
        named[f"{prefix}ratio{suffix}_pct"] = result.ratio_pct
        named[f"{prefix}gain{suffix}_pct"] = result.gain_pct
        named[f"{prefix}factor{suffix}_pct"] = result.factor_pct
        named[f"{prefix}offset{suffix}_mv"] = result.offset_mv
        if not suffix:
            named[f"{prefix}reference_pct"] = result.reference_pct
    return named


# ------------------------------------------------------------------ main
def measure(table, skip, inputs):
    """Fits of both stages at both instants, and the lines that describe them."""
    edges = crossings(table["time"], table["v(p1e)"], logic_level(table), "fall")
    if len(edges) <= skip:
        raise MeasureError(f"{len(edges)} sampling edges, fewer than the {skip} of the lead-in")
    count = 2 * inputs
    fits, lines = {}, []
    for suffix, before in INSTANTS.items():
        first = conversions(table, "stage 1", edges[skip], count, before)

        # the half stage's first conversion is the one it samples after
        # stage 1's first, because both follow one input sequence
        half = conversions(table, "half stage", first[0].start + 1e-12, count, before)
        for stage, points in (("stage 1", first), ("half stage", half)):
            result = fit(points)
            fits[(stage, suffix)] = result
            where = "3 ns before the edge" if suffix == "" else "at the edge"
            for point in points:
                lines.append(f"{stage} {where} at {point.start * 1e9:8.2f} ns: Vin {point.vin:+.6f} V, "
                             f"D {point.decision:+d}, residue {point.vout:+.6f} V, reference {point.vref:.6f} V")
            lines.append(f"{stage} {where}: g r by input " + " ".join(
                f"{vin:+.3f}:{value:.5f}" for vin, value in sorted(result.steps)))
    return fits, lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="mismatch_mdac.txt")
    parser.add_argument("--skip", type=int, required=True, help="lead-in sampling edges of stage 1")
    parser.add_argument("--inputs", type=int, required=True, help="inputs, each converted at two decisions")
    options = parser.parse_args(arguments)
    try:
        table = read_table(run_folder() / options.table, COLUMNS)
        fits, lines = measure(table, options.skip, options.inputs)
    except MeasureError as error:
        sys.exit(f"mismatch_mdac: {error}")
    for line_text in lines:
        print(line_text)
    for name, value in figures(fits).items():
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    main()

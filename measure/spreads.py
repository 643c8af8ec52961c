# ----------------------------------------------------------------------------
# spreads.py  MDAC and comparator spreads from seeded draws
# ----------------------------------------------------------------------------
"""Stage-1 and half-stage MDAC terms at forced decisions, and comparator
offsets, from the short decks that the model bench runs once at nominal and
once for every seeded mismatch draw.

A flip-around MDAC gives Vout = a Vin - b D + c, with a = g (1 + r) and
b = g r Vref, g the closed-loop gain factor. The forced-decision deck holds
each stage at two inputs with D = 0 and D = sign(Vin), so b is the
forced-decision difference. It is divided by VREFP - VREFN as read at the
same instants, which keeps a reference error out of the ratio. The
effective ratio g r = b / Vref is the figure whose spread the mismatch rows
judge, and r = (b / Vref) / (a - b / Vref) is the capacitor ratio that the
model takes.
"""

import re
from dataclasses import dataclass

import numpy as np

from .mismatch_mdac import BEFORE, STAGES as PAIR_STAGES, conversions
from .waveform import MeasureError, crossings, logic_level

VREF = 0.8
SKIP = 2
CONVERSIONS = 6

COLUMNS = ("time", "v(vdd)", "v(inp)", "v(inn)", "v(o1p)", "v(o1n)", "v(h1)", "v(l1)",
           "v(o2p)", "v(o2n)", "v(h2)", "v(l2)", "v(vrefp)", "v(vrefn)", "v(p1e)", "v(p2e)")

# the half stage is driven by stage 1, so its input is the stage-1 output
STAGES = {
    "stage 1": PAIR_STAGES["stage 1"],
    "half stage": {**PAIR_STAGES["half stage"], "inputs": ("v(o1p)", "v(o1n)")},
}

# the decisions that benches/forced_pairs.sp forces, and the signs of its inputs
FORCED = {
    "stage 1": ((+1, 0), (-1, -1), (-1, 0), (+1, +1), (+1, 0), (-1, 0)),
    "half stage": ((+1, 0), (+1, +1), (-1, 0), (-1, -1), (+1, +1), (-1, -1)),
}

COMPARATOR_BLOCK = ("* ------------------------------------------------------------------ comparators",
                    "* ------------------------------------------------------------------ end of block")


@dataclass
class StageTerms:
    step: float
    ratio: float
    gain_factor: float
    offset: float
    vref: float

    @property
    def offset_in_mv(self):
        """Offset referred to the stage input."""
        return 1e3 * self.offset / (self.gain_factor * (1 + self.ratio))


# ------------------------------------------------------------------ forced decisions
def check_forced(stage, points):
    """The conversions, once their inputs and decisions are those the deck forces."""
    wanted = FORCED[stage]
    if len(points) != len(wanted):
        raise MeasureError(f"{stage}: {len(points)} conversions, {len(wanted)} forced")
    for point, (sign, chosen) in zip(points, wanted):
        if np.sign(point.vin) != sign or point.decision != chosen:
            raise MeasureError(f"{stage}: input {point.vin:+.4f} V at D = {point.decision:+d}, "
                               f"the deck forces sign {sign:+d} at D = {chosen:+d}")
        if not 0.9 * VREF < point.vref < 1.1 * VREF:
            raise MeasureError(f"{stage}: VREFP - VREFN reads {point.vref:.4f} V")
    return points


def stage_terms(points):
    """Least-squares a, b and c over the forced conversions of one stage."""
    vin = np.array([point.vin for point in points])
    chosen = np.array([point.decision for point in points], dtype=float)
    vout = np.array([point.vout for point in points])
    vref = float(np.mean([point.vref for point in points]))
    matrix = np.column_stack([vin, -chosen, np.ones_like(vin)])
    (a, b, c), *_ = np.linalg.lstsq(matrix, vout, rcond=None)
    step = b / vref
    if not (0.5 < step < 1.5 and 1.5 < a < 2.5):
        raise MeasureError(f"slope {a:.4f} and DAC step {step:.4f} of VREFP - VREFN are no flip-around MDAC's")
    ratio = step / (a - step)
    return StageTerms(step=float(step), ratio=float(ratio), gain_factor=float(a / (1 + ratio)),
                      offset=float(c), vref=vref)


def forced_terms(table, skip=SKIP):
    """StageTerms of stage 1 and the half stage from a forced_pairs table."""
    edges = crossings(table["time"], table["v(p1e)"], logic_level(table), "fall")
    if len(edges) <= skip:
        raise MeasureError(f"{len(edges)} sampling edges, fewer than the {skip} of the lead-in")
    first = conversions(table, "stage 1", edges[skip], CONVERSIONS, BEFORE, STAGES)
    half = conversions(table, "half stage", first[0].start + 1e-12, CONVERSIONS, BEFORE, STAGES)
    return {stage: stage_terms(check_forced(stage, points))
            for stage, points in (("stage 1", first), ("half stage", half))}


# ------------------------------------------------------------------ comparator draws
def comparator_deck(text, count):
    """benches/comparator_draws.sp with its comparator block repeated count times."""
    lines = text.splitlines()
    try:
        start, stop = (lines.index(marker) for marker in COMPARATOR_BLOCK)
    except ValueError:
        raise MeasureError("comparator_draws.sp: its comparator block markers have changed") from None
    block = [line for line in lines[start + 1:stop] if not line.startswith("*")]
    if count < 1 or not block:
        raise MeasureError(f"comparator_draws.sp: {count} comparators from a block of {len(block)} lines")
    repeated = [re.sub(r"_0\b", f"_{index}", line) for index in range(count) for line in block]
    counted = [line.replace("let count = 1", f"let count = {count}") for line in lines[stop:]]
    if sum(line.strip() == f"let count = {count}" for line in counted) != 1:
        raise MeasureError("comparator_draws.sp: its count line has changed")
    return "\n".join(lines[:start + 1] + repeated + counted) + "\n"


def comparator_offsets(log, count):
    """The count offsets in mV that a comparator_draws run printed, in order."""
    found = re.findall(r"^comparator (\d+) offset_mv = (\S+)\s*$", log, flags=re.MULTILINE)
    if [int(index) for index, _ in found] != list(range(count)):
        raise MeasureError(f"comparator_draws printed {len(found)} offsets, {count} expected in order")
    try:
        offsets = np.array([float(value) for _, value in found])
    except ValueError:
        raise MeasureError("comparator_draws printed an offset that is not a number") from None
    if np.any(np.abs(offsets) > 99):
        raise MeasureError("a comparator offset lies at the edge of the +-100 mV search")
    return offsets


# ------------------------------------------------------------------ statistics
def spread(values, least=8):
    """Mean and sample standard deviation of at least least draws."""
    values = np.asarray(values, dtype=float)
    if values.size < least or not np.all(np.isfinite(values)):
        raise MeasureError(f"{values.size} usable draws, at least {least} needed for a spread")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def worst_at_three_sigma(mean, sigma):
    """mean + 3 sigma or mean - 3 sigma, whichever lies further from zero, with its sign."""
    high, low = mean + 3 * sigma, mean - 3 * sigma
    return high if abs(high) >= abs(low) else low

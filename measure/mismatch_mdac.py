# ----------------------------------------------------------------------------
# mismatch_mdac.py  MDAC capacitor ratio and offset at D = 0
# ----------------------------------------------------------------------------
"""Capacitor ratio and offset of the stage-1 and half-stage MDACs.

With the decision held at D = 0 a flip-around MDAC gives
Vout = (1 + Cs/Cf) Vin + Vos_out, so a straight line through its residues
gives Cs/Cf from the slope and the offset from the intercept. The offset is
referred to the MDAC's input, where it adds to the comparator threshold
errors of the same stage.
"""

import argparse
import sys

import numpy as np

from .residue import stage_waves
from .waveform import MeasureError, crossings, logic_level, read_table, run_folder, sample

REGION = 0.2

COLUMNS = ("time", "v(vdd)", "v(inp)", "v(inn)", "v(o1p)", "v(o1n)", "v(o2p)", "v(o2n)",
           "v(p1e)", "v(p2e)")


# ------------------------------------------------------------------ points
def held_points(time, vin, vout, input_edges, output_edges):
    """(input instant, held input, output at the next output edge), one for each input edge."""
    points = []
    for edge in input_edges:
        later = output_edges[output_edges > edge]
        if not later.size:
            continue
        points.append((edge, sample(time, vin, edge)[0], sample(time, vout, later[0])[0]))
    return points


def chosen(points, first, count):
    """count points from the input instant first on."""
    kept = [point for point in points if point[0] >= first - 1e-12][:count]
    if len(kept) < count:
        raise MeasureError(f"{len(kept)} residues from {first * 1e9:.1f} ns, {count} expected")
    return kept


def inside(points, region=REGION):
    """The points, once every input is seen inside the D = 0 region."""
    outside = [point for point in points if abs(point[1]) >= region]
    if outside:
        raise MeasureError(f"input {outside[0][1]:+.4f} V lies outside the D = 0 region")
    return points


# ------------------------------------------------------------------ figures
def line(points):
    """Slope and intercept of the least-squares line through (input, output)."""
    held = np.array([point[1] for point in points])
    out = np.array([point[2] for point in points])
    if held.size < 2 or np.ptp(held) < 0.05:
        raise MeasureError("the inputs span less than 50 mV, too little for a slope")
    slope, intercept = np.polyfit(held, out, 1)
    return float(slope), float(intercept)


def ratio_pct(slope):
    """Deviation of Cs/Cf from one, in percent."""
    if not 1.5 < slope < 2.5:
        raise MeasureError(f"gain {slope:.4f} is no flip-around MDAC's")
    return 100 * (slope - 2)


def offset_mv(slope, intercept):
    """Output offset at Vin = 0 referred to the input, in mV."""
    return 1e3 * intercept / slope


# ------------------------------------------------------------------ main
def stage(table, name, inputs, outputs, input_strobe, output_strobe, first, count):
    _, time, vin, vout, input_edges, output_edges = stage_waves(
        table, inputs, outputs, input_strobe, output_strobe)
    points = chosen(held_points(time, vin, vout, input_edges, output_edges), first, count)
    for start, held, out in points:
        print(f"{name} at {start * 1e9:8.2f} ns: Vin {held:+.6f} V, residue {out:+.6f} V")
    return points


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="mismatch_mdac.txt")
    parser.add_argument("--skip", type=int, required=True, help="lead-in sampling edges of stage 1")
    options = parser.parse_args(arguments)
    try:
        table = read_table(run_folder() / options.table, COLUMNS)
        edges = crossings(table["time"], table["v(p1e)"], logic_level(table), "fall")
        if len(edges) <= options.skip:
            raise MeasureError(f"{len(edges)} sampling edges, fewer than the {options.skip} of the lead-in")
        full = inside(stage(table, "stage 1", ("v(inp)", "v(inn)"), ("v(o1p)", "v(o1n)"),
                            "v(p1e)", "v(p2e)", edges[options.skip], 3))

        # The half stage is judged on the residues of the second and third
        # inputs only, because that of the first lies outside its region.
        half = inside(stage(table, "half stage", ("v(o1p)", "v(o1n)"), ("v(o2p)", "v(o2n)"),
                            "v(p2e)", "v(p1e)", full[1][0], 2))

        full_slope, full_intercept = line(full)
        half_slope, half_intercept = line(half)
        figures = {
            "ratio_pct": ratio_pct(full_slope),
            "half_ratio_pct": ratio_pct(half_slope),
            "offset_mv": offset_mv(full_slope, full_intercept),
            "half_offset_mv": offset_mv(half_slope, half_intercept),
            "output_offset_mv": 1e3 * full_intercept,
            "half_output_offset_mv": 1e3 * half_intercept,
        }
    except MeasureError as error:
        sys.exit(f"mismatch_mdac: {error}")
    print(f"stage 1 gain {full_slope:.6f}, half stage gain {half_slope:.6f}")
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    main()

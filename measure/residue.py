# ----------------------------------------------------------------------------
# residue.py  MDAC residue error against the chosen DAC level
# ----------------------------------------------------------------------------
"""Residue error of a 1.5-bit stage, against 2 Vin - D Vref.

D is the stage's own decision, read from its comparators at the instant the
next stage samples, because an input at +-Vref/4 may fall either way.

Input and output are read 0.5 ns before the midpoint of the fall of the
early phase that samples them. The phase falls in about 0.1 ns, and from the
start of that fall the comparators strobed by its complement kick the sampled
node by up to a few millivolts. The next stage's output follows the value
read before the fall, not the kicked one (clockpipe design notes, section
8.2), so a read at the midpoint would count as residue error a kick that the
sampled charge never holds.

The output is also read at the mid-point of the amplify phase and a little
before its end. A loop that has settled reads the same at both, while a slow
tail, such as a gain-boost doublet below the loop bandwidth, moves the output
between them.
"""

import argparse
import sys

import numpy as np

from .waveform import MeasureError, crossings, logic_level, read_table, run_folder, sample

VREF = 0.8
FULL_SCALE = 1.6
LATE = 3e-9
BEFORE = 0.5e-9
HIGH = 0.9


def decision(high, low):
    """The DAC level that the MDAC's decode closes: H wins, then L."""
    if high:
        return 1
    return 0 if low else -1


def sampled_instants(time, strobe, edges, level, before=BEFORE):
    """For each fall of the strobe through level, the instant `before` seconds
    earlier, once the strobe is seen still high there (level is half of the
    supply)."""
    instants = np.asarray(edges, dtype=float) - before
    low = sample(time, strobe, instants) < 2 * HIGH * level
    if low.any():
        edge = np.asarray(edges)[low][0]
        raise MeasureError(f"the strobe falling at {edge * 1e9:.2f} ns is below {100 * HIGH:g} % of the "
                           f"supply {before * 1e9:g} ns before its midpoint")
    return instants


def residue_points(time, vin, vout, high, low, input_edges, output_edges, level, vref=VREF,
                   input_reads=None, output_reads=None):
    """One point for each output edge: (input edge, Vin, D, Vout, error, output edge).

    Vin and Vout are read at input_reads and output_reads, one for each edge,
    or at the edges themselves where those are not given."""
    input_reads = input_edges if input_reads is None else input_reads
    output_reads = output_edges if output_reads is None else output_reads
    if len(input_reads) != len(input_edges) or len(output_reads) != len(output_edges):
        raise MeasureError("one read instant is needed for each edge")
    points = []
    for instant, read in zip(output_edges, output_reads):
        earlier = np.nonzero(input_edges < instant)[0]
        if not earlier.size:
            continue
        start = input_edges[earlier[-1]]
        chosen = decision(sample(time, high, instant)[0] > level, sample(time, low, instant)[0] > level)
        held = sample(time, vin, input_reads[earlier[-1]])[0]
        out = sample(time, vout, read)[0]
        points.append((start, held, chosen, out, out - (2 * held - chosen * vref), instant))
    return points


def judged(points, first, expect):
    """The expected number of points whose input instant is at or after first."""
    kept = [point for point in points if point[0] >= first - 1e-12]
    if len(kept) < expect:
        raise MeasureError(f"{len(kept)} residues after the lead-in, {expect} expected")
    return kept[:expect]


def error_pct(points, full_scale=FULL_SCALE):
    if not points:
        raise MeasureError("no residue to judge")
    return 100 * max(abs(point[4]) for point in points) / full_scale


def drift_points(time, vout, phase_rises, points, late=LATE):
    """(mid-phase output, late output) of each point's amplify phase, which ends at its output instant.

    The phase starts at the last rise of the output strobe before that instant.
    """
    reads = []
    for point in points:
        end = point[5]
        earlier = phase_rises[phase_rises < end]
        if not earlier.size:
            raise MeasureError(f"no start of the amplify phase before {end * 1e9:.2f} ns")
        start = earlier[-1]
        if end - start <= 2 * late:
            raise MeasureError(f"an amplify phase of {(end - start) * 1e9:.2f} ns is too short to read twice")
        mid, before = sample(time, vout, [(start + end) / 2, end - late])
        reads.append((float(mid), float(before)))
    return reads


def drift_pct(reads, full_scale=FULL_SCALE):
    """Largest move of the output between the two reads, in percent of full scale."""
    if not reads:
        raise MeasureError("no residue read twice")
    return 100 * max(abs(late - mid) for mid, late in reads) / full_scale


def stage_waves(table, inputs, outputs, input_strobe, output_strobe):
    """Logic level, time, differential input and output, and the falls of both strobes."""
    level = logic_level(table)
    time = table["time"]
    vin = table[inputs[0]] - table[inputs[1]]
    vout = table[outputs[0]] - table[outputs[1]]
    input_edges = crossings(time, table[input_strobe], level, "fall")
    output_edges = crossings(time, table[output_strobe], level, "fall")
    return level, time, vin, vout, input_edges, output_edges


def stage(table, name, inputs, outputs, high, low, input_strobe, output_strobe, expect, skip=None, first=None):
    """Judged points of one stage, from the input edge numbered skip or from the instant first."""
    level, time, vin, vout, input_edges, output_edges = stage_waves(
        table, inputs, outputs, input_strobe, output_strobe)
    if first is None:
        if len(input_edges) <= skip:
            raise MeasureError(f"{len(input_edges)} sampling edges, fewer than the {skip} of the lead-in")
        first = input_edges[skip]
    input_reads = sampled_instants(time, table[input_strobe], input_edges, level)
    output_reads = sampled_instants(time, table[output_strobe], output_edges, level)
    points = judged(residue_points(time, vin, vout, table[high], table[low], input_edges, output_edges, level,
                                   input_reads=input_reads, output_reads=output_reads),
                    first, expect)
    reads = drift_points(time, vout, crossings(time, table[output_strobe], level, "rise"), points)
    for (start, held, chosen, out, error, _), (mid, late) in zip(points, reads):
        ideal = out - error
        print(f"{name} at {start * 1e9:9.2f} ns: Vin {held:+.5f} V, D {chosen:+d}, residue {out:+.5f} V, "
              f"error {error * 1e3:+.3f} mV, at mid-phase {(mid - ideal) * 1e3:+.3f} mV, "
              f"{LATE * 1e9:.0f} ns before the edge {(late - ideal) * 1e3:+.3f} mV")
    return points, reads


def stages(table, inputs, skip):
    """Judged points of stage 1 from the input edge numbered skip, and of stage 2 on each of them."""
    stage1, drift1 = stage(table, "stage 1", ("v(inp)", "v(inn)"), ("v(o1p)", "v(o1n)"), "v(h1)", "v(l1)",
                   "v(p1e)", "v(p2e)", inputs, skip=skip)
    # stage 2 samples each judged stage-1 residue at the instant it is judged
    stage2, drift2 = stage(table, "stage 2", ("v(o1p)", "v(o1n)"), ("v(o2p)", "v(o2n)"), "v(h2)", "v(l2)",
                   "v(p2e)", "v(p1e)", inputs, first=stage1[0][0] + 1e-12)
    return stage1, stage2, drift1, drift2


COLUMNS = ("time", "v(vdd)", "v(inp)", "v(inn)", "v(o1p)", "v(o1n)", "v(o2p)", "v(o2n)",
           "v(h1)", "v(l1)", "v(h2)", "v(l2)", "v(p1e)", "v(p2e)")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="residue.txt")
    parser.add_argument("--skip", type=int, required=True, help="lead-in sampling edges not judged")
    parser.add_argument("--inputs", type=int, required=True, help="inputs judged after the lead-in")
    options = parser.parse_args(arguments)
    try:
        table = read_table(run_folder() / options.table, COLUMNS)
        stage1, stage2, drift1, drift2 = stages(table, options.inputs, options.skip)
        figures = {"error_pct": error_pct(stage1), "half_error_pct": error_pct(stage2),
                   "settle_drift_pct": drift_pct(drift1), "half_settle_drift_pct": drift_pct(drift2)}
    except MeasureError as error:
        sys.exit(f"residue: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")


if __name__ == "__main__":
    main()

# ----------------------------------------------------------------------------
# tracking.py  stage-1 residue of a sampled sine against the ideal one
# ----------------------------------------------------------------------------
"""Residue error of stage 1 sampling a sine, after one constant delay.

Each residue is read where the residue bench reads it, before the next
stage samples, and is compared with 2 Vin(t + delay) - D Vref, where Vin is
the source's sine before the bench's source impedance, t the midpoint of
the fall of the early phase that samples it, and D the stage's own
decision. One delay, the least-squares fit over all samples, takes the
sampling network's fixed lag. What is left is the error of tracking a fast
input, referred to the stage input and counted in LSB of the converter.
"""

import argparse
import sys

import numpy as np

from .residue import VREF, judged, residue_points, sampled_instants
from .waveform import MeasureError, crossings, logic_level, read_table, run_folder, sample

LSB = 1.6 / 256
SEARCH = 3e-9
STEP = 1e-12

COLUMNS = ("time", "v(vdd)", "v(inp_s)", "v(inn_s)", "v(o1p)", "v(o1n)", "v(h1)", "v(l1)", "v(p1e)", "v(p2e)")


# ------------------------------------------------------------------ samples
def samples(table, skip, expect):
    """(sampling instant, D, residue) of each judged sample, paired and read
    as the residue bench pairs and reads them."""
    level = logic_level(table)
    time = table["time"]
    source = table["v(inp_s)"] - table["v(inn_s)"]
    vout = table["v(o1p)"] - table["v(o1n)"]
    inputs = crossings(time, table["v(p1e)"], level, "fall")
    outputs = crossings(time, table["v(p2e)"], level, "fall")
    if len(inputs) <= skip:
        raise MeasureError(f"{len(inputs)} sampling edges, fewer than the {skip} of the lead-in")
    reads = sampled_instants(time, table["v(p2e)"], outputs, level)
    points = residue_points(time, source, vout, table["v(h1)"], table["v(l1)"], inputs, outputs, level,
                            output_reads=reads)
    return [(float(start), chosen, float(out)) for start, _, chosen, out, _, _ in judged(points, inputs[skip], expect)]


# ------------------------------------------------------------------ fit
def errors(time, source, points, delay, vref=VREF):
    """Residue minus 2 Vin(t + delay) - D Vref for each point, in V at the stage output."""
    instants = np.array([point[0] for point in points]) + delay
    chosen = np.array([point[1] for point in points], dtype=float)
    vout = np.array([point[2] for point in points])
    return vout - (2 * sample(time, source, instants) - chosen * vref)


def fit_delay(time, source, points, search=SEARCH, step=STEP):
    """The delay within +-search that gives the least squared residue error."""
    if not points:
        raise MeasureError("no sample to fit")
    delays = np.arange(-search, search + step / 2, step)
    costs = [float(np.sum(errors(time, source, points, delay) ** 2)) for delay in delays]
    best = int(np.argmin(costs))
    if best in (0, len(delays) - 1):
        raise MeasureError(f"the best delay lies at the edge of the +-{search * 1e9:g} ns searched")
    return float(delays[best])


def tracking_error_lsb(residue_errors, lsb=LSB):
    """Largest error referred to the stage input (half the output error), in LSB."""
    if not len(residue_errors):
        raise MeasureError("no residue error to judge")
    return float(np.max(np.abs(residue_errors))) / 2 / lsb


# ------------------------------------------------------------------ main
def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="tracking.txt")
    parser.add_argument("--skip", type=int, required=True, help="lead-in sampling edges not judged")
    parser.add_argument("--samples", type=int, required=True, help="samples judged after the lead-in")
    options = parser.parse_args(arguments)
    try:
        table = read_table(run_folder() / options.table, COLUMNS)
        time = table["time"]
        source = table["v(inp_s)"] - table["v(inn_s)"]
        points = samples(table, options.skip, options.samples)
        delay = fit_delay(time, source, points)
        found = errors(time, source, points, delay)
        worst = tracking_error_lsb(found)
    except MeasureError as error:
        sys.exit(f"tracking: {error}")
    for (instant, chosen, vout), error in zip(points, found):
        held = sample(time, source, instant + delay)[0]
        print(f"sample at {instant * 1e9:9.2f} ns: Vin {held:+.5f} V, D {chosen:+d}, residue {vout:+.5f} V, "
              f"error {error * 1e3:+.3f} mV at the output, {error / 2 / LSB:+.3f} LSB at the input")
    print(f"delay_ns = {delay * 1e9:.4f}")
    print(f"error_lsb = {worst:.4f}")


if __name__ == "__main__":
    main()

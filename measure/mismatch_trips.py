# ----------------------------------------------------------------------------
# mismatch_trips.py  in-place trip-point errors of one mismatch sample
# ----------------------------------------------------------------------------
"""Signed in-place trip-point error of each comparator, and the largest.

The search of a mismatch sample is short, so a comparator whose decisions
never change over the searched window has no trip point to report, and the
sample fails rather than print the window's edge as its error.
"""

import argparse
import re
import sys

from .trip_points import columns, describe, estimate, measure
from .waveform import MeasureError, read_table, run_folder

# The mismatch deck drives each block from its own 50 Ohm source, so its
# samples give the spread of the trip points on a stiff input, not their
# place behind an OTA.
# block: (input pair, strobe early phase, read-out early phase)
BLOCKS = {
    "stage 1":    (("v(in1p)", "v(in1n)"), "v(p1e)", "v(p2e)"),
    "half stage": (("v(in2p)", "v(in2n)"), "v(p2e)", "v(p1e)"),
    "flash":      (("v(in3p)", "v(in3n)"), "v(p1e)", "v(p2e)"),
}

# comparator: (block, output, ideal threshold in V differential)
COMPARATORS = {
    "stage 1 H":    ("stage 1",    "v(h1)", +0.2),
    "stage 1 L":    ("stage 1",    "v(l1)", -0.2),
    "half stage H": ("half stage", "v(h2)", +0.2),
    "half stage L": ("half stage", "v(l2)", -0.2),
    "flash F1":     ("flash",      "v(f1)", -0.4),
    "flash F2":     ("flash",      "v(f2)",  0.0),
    "flash F3":     ("flash",      "v(f3)", +0.4),
}


def figure_name(comparator):
    """'stage 1 H' -> 'trip_stage_1_h_mv'."""
    return "trip_" + re.sub(r"[^a-z0-9]+", "_", comparator.lower()).strip("_") + "_mv"


def signed_errors(trips):
    """Signed error in mV of every comparator; trips maps name to (trip, ideal)."""
    if not trips:
        raise MeasureError("no comparator measured")
    errors = {}
    for name, (trip, ideal) in trips.items():
        if trip.below is None or trip.above is None:
            raise MeasureError(f"{name}: the search never crossed the trip point, so it lies outside the window")
        errors[name] = 1e3 * (estimate(trip) - ideal)
    return errors


def worst(errors):
    """Name and absolute error of the comparator furthest from its ideal threshold."""
    if not errors:
        raise MeasureError("no comparator measured")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, abs(errors[name])


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="mismatch_trips.txt")
    parser.add_argument("--skip", type=int, required=True, help="lead-in strobes of each block not judged")
    parser.add_argument("--tests", type=int, required=True, help="decisions each block must give after the lead-in")
    options = parser.parse_args(arguments)
    try:
        table = read_table(run_folder() / options.table, columns(BLOCKS, COMPARATORS))
        trips = measure(table, options.skip, options.tests, BLOCKS, COMPARATORS)
        for name, (trip, ideal) in trips.items():
            print(describe(name, trip, ideal))
        errors = signed_errors(trips)
        name, largest = worst(errors)
    except MeasureError as error:
        sys.exit(f"mismatch_trips: {error}")
    for comparator, error in errors.items():
        print(f"{figure_name(comparator)} = {error:.3f}")
    print(f"worst comparator: {name}")
    print(f"trip_worst_mv = {largest:.3f}")


if __name__ == "__main__":
    main()

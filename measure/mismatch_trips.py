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

from .trip_points import COLUMNS, describe, estimate, measure
from .waveform import MeasureError, read_table, run_folder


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
        trips = measure(read_table(run_folder() / options.table, COLUMNS), options.skip, options.tests)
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

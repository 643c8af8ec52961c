# ----------------------------------------------------------------------------
# trip_points.py  in-place comparator trip points against ideal thresholds
# ----------------------------------------------------------------------------
"""Trip points of the sub-ADC comparators, measured in place.

Each strobe gives one input level and one decision of every comparator in
its block. A trip point lies between the highest input decided low and the
lowest input decided high.
"""

import argparse
import sys
from collections import namedtuple

import numpy as np

from .residue import sampled_instants
from .waveform import MeasureError, crossings, logic_level, read_table, run_folder, sample

# ------------------------------------------------------------------ circuit
# Each comparator is driven as in the converter: stage 1 from the input
# through the bench's source impedance, stage 2 from stage 1's OTA, a half
# stage from a half stage (stages 3 to 6), and the flash from stage 6 with
# its dummy sampling network. Two decks share the positions.
# deck: {block: (input pair, strobe early phase, read-out early phase)}
DECKS = {
    "trip_points": {
        "stage 1":    (("v(in1p)", "v(in1n)"), "v(p1e)", "v(p2e)"),
        "stage 2":    (("v(o1p)", "v(o1n)"), "v(p2e)", "v(p1e)"),
    },
    "trip_points_half": {
        "half stage": (("v(o2p)", "v(o2n)"), "v(p1e)", "v(p2e)"),
        "flash":      (("v(o6p)", "v(o6n)"), "v(p1e)", "v(p2e)"),
    },
}

# comparator: (block, output, ideal threshold in V differential)
COMPARATORS = {
    "stage 1 H":    ("stage 1",    "v(h1)", +0.2),
    "stage 1 L":    ("stage 1",    "v(l1)", -0.2),
    "stage 2 H":    ("stage 2",    "v(h2)", +0.2),
    "stage 2 L":    ("stage 2",    "v(l2)", -0.2),
    "half stage H": ("half stage", "v(h3)", +0.2),
    "half stage L": ("half stage", "v(l3)", -0.2),
    "flash F1":     ("flash",      "v(f1)", -0.4),
    "flash F2":     ("flash",      "v(f2)",  0.0),
    "flash F3":     ("flash",      "v(f3)", +0.4),
}


def columns(blocks, comparators=None):
    """The table columns that measure() reads for these blocks."""
    comparators = COMPARATORS if comparators is None else comparators
    names = ["time", "v(vdd)"]
    for inputs, strobe, readout in blocks.values():
        names += [*inputs, strobe, readout]
    names += [output for block, output, _ in comparators.values() if block in blocks]
    return tuple(dict.fromkeys(names))


Trip = namedtuple("Trip", "below above")


# ------------------------------------------------------------------ strobes
def strobes(table, inputs, strobe, readout, outputs, skip, level):
    """Input level before each judged strobe, and each output's decision after it.

    The input is read where the residue bench reads a sampled level, before
    the strobe's fall has begun to kick it. A decision is read at the next
    fall of the read-out phase, while the latch holds it. Strobes without a
    later read-out are dropped.
    """
    time = table["time"]
    vin = table[inputs[0]] - table[inputs[1]]
    edges = crossings(time, table[strobe], level, "fall")
    reads = crossings(time, table[readout], level, "fall")
    if len(edges) <= skip:
        raise MeasureError(f"{len(edges)} strobes on {strobe}, fewer than the {skip} of the lead-in")

    levels, decided = [], {output: [] for output in outputs}
    judged = edges[skip:]
    for edge, instant in zip(judged, sampled_instants(time, table[strobe], judged, level)):
        later = reads[reads > edge]
        if not later.size:
            continue
        levels.append(sample(time, vin, instant)[0])
        for output in outputs:
            decided[output].append(bool(sample(time, table[output], later[0])[0] > level))
    return np.array(levels), {output: np.array(value) for output, value in decided.items()}


# ------------------------------------------------------------------ trip point
def trip_point(levels, high):
    """Highest level decided low and lowest decided high; None where there is none."""
    levels = np.asarray(levels, dtype=float)
    high = np.asarray(high, dtype=bool)
    if not levels.size or levels.shape != high.shape:
        raise MeasureError("no decisions to place a trip point")
    below = float(levels[~high].max()) if np.any(~high) else None
    above = float(levels[high].min()) if np.any(high) else None
    return Trip(below, above)


def estimate(trip):
    """Middle of the bracket, or its one bound where the search never crossed."""
    if trip.below is None:
        return trip.above
    if trip.above is None:
        return trip.below
    return (trip.below + trip.above) / 2


def describe(name, trip, ideal):
    error = 1e3 * (estimate(trip) - ideal)
    if trip.below is None:
        where = f"below every input tried ({trip.above:+.5f} V), error at least {abs(error):.2f} mV"
    elif trip.above is None:
        where = f"above every input tried ({trip.below:+.5f} V), error at least {abs(error):.2f} mV"
    else:
        where = f"between {trip.below:+.5f} and {trip.above:+.5f} V"
        if trip.below > trip.above:
            where += f", decisions overlap by {1e3 * (trip.below - trip.above):.2f} mV"
    return f"{name:<13} trip {estimate(trip):+.5f} V, ideal {ideal:+.3f} V, error {error:+7.2f} mV, {where}"


def trip_error_mv(trips):
    """Largest absolute error over all comparators, in mV; trips maps name to (trip, ideal)."""
    if not trips:
        raise MeasureError("no comparator measured")
    return max(abs(1e3 * (estimate(trip) - ideal)) for trip, ideal in trips.values())


# ------------------------------------------------------------------ main
def measure(table, skip, tests, blocks, comparators=None):
    """Trip point and ideal threshold of every comparator of these blocks in one table."""
    comparators = COMPARATORS if comparators is None else comparators
    level = logic_level(table)
    trips = {}
    for block, (inputs, strobe, readout) in blocks.items():
        names = [name for name, entry in comparators.items() if entry[0] == block]
        outputs = [comparators[name][1] for name in names]
        levels, decided = strobes(table, inputs, strobe, readout, outputs, skip, level)
        if len(levels) < tests:
            raise MeasureError(f"{block}: {len(levels)} decisions after the lead-in, {tests} expected")
        for name, output in zip(names, outputs):
            trips[name] = (trip_point(levels, decided[output]), comparators[name][2])
    return trips


def measure_runs(folders, skip, tests, check=None):
    """Every comparator position from the tables of both decks; folders maps
    a deck to its run folder, and check(table, deck) may refuse a table."""
    trips = {}
    for deck, blocks in DECKS.items():
        table = read_table(folders[deck] / f"{deck}.txt", columns(blocks))
        if check:
            check(table, deck)
        trips.update(measure(table, skip, tests, blocks))
    return trips


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--skip", type=int, required=True, help="lead-in strobes of each block not judged")
    parser.add_argument("--tests", type=int, required=True, help="decisions each block must give after the lead-in")
    options = parser.parse_args(arguments)
    try:
        trips = measure_runs({deck: run_folder() for deck in DECKS}, options.skip, options.tests)
        worst = trip_error_mv(trips)
    except MeasureError as error:
        sys.exit(f"trip_points: {error}")
    for name, (trip, ideal) in trips.items():
        print(describe(name, trip, ideal))
    print(f"trip_error_mv = {worst:.3f}")


if __name__ == "__main__":
    main()

# ----------------------------------------------------------------------------
# loop.py  loop gain, crossover and phase margin by Tian's method
# ----------------------------------------------------------------------------
"""DC gain, unity crossover and phase margin of the OTA feedback loops.

A loop bench writes one table for each loop and operating point, named
LOOP_POINT.txt, over a frequency scale. It holds the two return ratios of
Tian's method, tv from voltage injection and ti from current injection, as
real and imaginary parts, and for a differential loop the magnitude of the
OTA's own gain from its inputs to its outputs.
"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from .waveform import MeasureError, read_table, run_folder

RATIOS = ("tv_re", "tv_im", "ti_re", "ti_im")
GAIN = "ota_gain"


def read_sweep(path, needed=()):
    """A wrdata table over a positive, increasing frequency scale."""
    table = read_table(path, needed, scale="frequency")
    if table["frequency"][0] <= 0:
        raise MeasureError(f"{path}: frequency is not positive")
    return table


def tian(tv, ti):
    """Loop gain from the voltage and current return ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def loop_gain(table):
    gain = tian(table["tv_re"] + 1j * table["tv_im"], table["ti_re"] + 1j * table["ti_im"])
    if not np.all(np.isfinite(gain)):
        raise MeasureError("the loop gain is not finite at every frequency")
    return gain


def crossover(frequency, gain):
    """Frequency and phase margin in degrees where |T| first falls through unity."""
    magnitude = np.abs(gain)
    if np.any(magnitude <= 0):
        raise MeasureError("the loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise MeasureError(f"the loop is not negative at {frequency[0]:.3g} Hz (phase {phase[0]:.1f} degrees)")

    above = magnitude >= 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if not falls.size:
        raise MeasureError(f"|T| never falls through unity between {frequency[0]:.3g} and {frequency[-1]:.3g} Hz")
    index = falls[0]

    # log interpolation between the two points around the crossing
    start, end = math.log(magnitude[index]), math.log(magnitude[index + 1])
    share = start / (start - end)
    low, high = math.log(frequency[index]), math.log(frequency[index + 1])
    at = math.exp(low + share * (high - low))
    margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
    return at, margin


def closed_loop_bandwidth(frequency, gain):
    """Frequency at which |T/(1 + T)| first falls 3 dB below its value at the lowest frequency."""
    closed = np.abs(gain / (1 + gain))
    below = closed < closed[0] / math.sqrt(2)
    if not np.any(below):
        raise MeasureError(f"the closed loop does not fall 3 dB below {frequency[-1]:.3g} Hz")
    index = int(np.argmax(below))
    if index == 0:
        raise MeasureError("the closed loop is below its own low-frequency level at the first point")
    target = math.log(closed[0] / math.sqrt(2))
    start, end = math.log(closed[index - 1]), math.log(closed[index])
    share = (start - target) / (start - end)
    low, high = math.log(frequency[index - 1]), math.log(frequency[index])
    return math.exp(low + share * (high - low))


def dc_gain_db(table):
    gain = table[GAIN][0]
    if gain <= 0:
        raise MeasureError(f"the OTA gain reads {gain:.3g} at the lowest frequency")
    return 20 * math.log10(gain)


@dataclass
class Point:
    name: str
    crossover_hz: float
    margin_deg: float
    closed_loop_hz: float
    gain_db: float | None = None


def measure_point(path, name, with_gain):
    needed = RATIOS + ((GAIN,) if with_gain else ())
    try:
        table = read_sweep(path, needed)
        gain_curve = loop_gain(table)
        at, margin = crossover(table["frequency"], gain_curve)
        bandwidth = closed_loop_bandwidth(table["frequency"], gain_curve)
        gain = dc_gain_db(table) if with_gain else None
    except MeasureError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    return Point(name, at, margin, bandwidth, gain)


def lowest(points, attribute):
    return min(getattr(point, attribute) for point in points)


def report(loop, points, with_gain):
    """Figure lines of one loop: worst over its points, crossover at the first."""
    for point in points:
        line = (f"{loop} {point.name}: crossover {point.crossover_hz / 1e6:.2f} MHz, margin {point.margin_deg:.2f} degrees, "
                f"closed loop {point.closed_loop_hz / 1e6:.2f} MHz")
        if with_gain:
            line += f", OTA gain {point.gain_db:.2f} dB"
        print(line)
    if with_gain:
        print(f"dc_gain_db = {lowest(points, 'gain_db'):.4f}")
    print(f"phase_margin_deg = {lowest(points, 'margin_deg'):.4f}")
    print(f"crossover_hz = {points[0].crossover_hz:.6e}")
    print(f"closed_loop_hz = {points[0].closed_loop_hz:.6e}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loops", nargs="+", required=True, help="loop names, one figure set each")
    parser.add_argument("--points", nargs="+", required=True,
                        help="operating points, the first being the one whose crossover is printed")
    parser.add_argument("--gain", action="store_true", help="also print the lowest OTA gain of each loop")
    options = parser.parse_args(arguments)
    try:
        folder = run_folder()
        results = [(loop, [measure_point(folder / f"{loop}_{point}.txt", point, options.gain)
                           for point in options.points])
                   for loop in options.loops]
    except MeasureError as error:
        sys.exit(f"loop: {error}")
    for loop, points in results:
        report(loop, points, options.gain)


if __name__ == "__main__":
    main()

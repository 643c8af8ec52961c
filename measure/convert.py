# ----------------------------------------------------------------------------
# convert.py  whole-converter codes, decisions and power
# ----------------------------------------------------------------------------
"""Code error, decision coverage, decision times and power of the whole converter.

The word of the sample taken at the P1E fall in clock cycle n (cycle n starts
at the n-th CLKD rise) is held on D7..D0 from CLKD rise n + LATENCY on, and is
read at the CLKD fall that follows that rise.

A decision time is the last crossing of half the supply by a decision bit,
counted from the CLKD fall that starts the decision, worst over every bit and
every decision on the judged samples. The reference edges are those of the
correction logic's capture:

- stages 1, 3, 5 and the flash decide as P1E falls, just ahead of a CLKD fall,
  and are captured at the CLKD rise after it. The reference is that CLKD fall,
  and crossings are sought from the CLKD rise before it to the capturing rise,
  so a decision that settles ahead of its fall reads as a negative time.
- stages 2, 4 and 6 decide just before a CLKD rise and are captured at the CLKD
  fall after it. The reference is the CLKD fall before that rise, and crossings
  are sought from the reference fall to the capturing fall.
"""

import argparse
import sys

import numpy as np

from .residue import sampled_instants
from .waveform import MeasureError, crossings, logic_level, read_table, run_folder, sample

LSB = 1.6 / 256
LATENCY = 5
STAGES = 6


def ideal_code(vin):
    """Continuous code of a differential input: code c is centred on (c - 127.5) LSB."""
    return vin / LSB + 127.5


def words(time, bits, clock_rises, clock_falls, instants, level, latency=LATENCY):
    """The output word for each sampling instant."""
    found = []
    for instant in instants:
        before = np.nonzero(clock_rises < instant)[0]
        if not before.size:
            raise MeasureError(f"no CLKD rise before the sample at {instant * 1e9:.2f} ns")
        target = before[-1] + latency
        if target >= len(clock_rises):
            raise MeasureError(f"the run ends before the word of the sample at {instant * 1e9:.2f} ns")
        later = clock_falls[clock_falls > clock_rises[target]]
        if not later.size:
            raise MeasureError(f"no CLKD fall after rise {target}")
        read = later[0]
        found.append(sum(int(sample(time, bit, read)[0] > level) << index for index, bit in enumerate(bits)))
    return found


def decision_instants(clock_rises, clock_falls, instant):
    """Where each stage's and the flash's decision on one sample is read.

    Stage k decides in cycle n + (k - 1) / 2 of the sample taken in cycle n.
    Odd stages and the flash decide as P1E falls and are read at the next CLKD
    rise; even stages decide just before a CLKD rise and are read at the fall
    after it.
    """
    before = np.nonzero(clock_rises < instant)[0]
    if not before.size:
        raise MeasureError(f"no CLKD rise before the sample at {instant * 1e9:.2f} ns")
    cycle = before[-1]
    reads = []
    for stage in range(1, STAGES + 2):
        rise = cycle + (stage + 1) // 2
        if rise >= len(clock_rises):
            raise MeasureError(f"the run ends before the decisions on the sample at {instant * 1e9:.2f} ns")
        if stage % 2:
            reads.append(clock_rises[rise])
        else:
            later = clock_falls[clock_falls > clock_rises[rise]]
            if not later.size:
                raise MeasureError(f"no CLKD fall after rise {rise}")
            reads.append(later[0])
    return reads


def decisions(time, table, clock_rises, clock_falls, instants, level):
    """Codes seen from each stage and from the flash on the judged samples."""
    by_stage = [set() for _ in range(STAGES)]
    flash = set()
    for instant in instants:
        reads = decision_instants(clock_rises, clock_falls, instant)
        for stage in range(1, STAGES + 1):
            high = sample(time, table[f"v(h{stage})"], reads[stage - 1])[0] > level
            low = sample(time, table[f"v(l{stage})"], reads[stage - 1])[0] > level
            by_stage[stage - 1].add(int(high) + int(low))
        flash.add(sum(int(sample(time, table[f"v(f{index})"], reads[STAGES])[0] > level) for index in range(1, 4)))
    return by_stage, flash


def decision_windows(clock_rises, clock_falls, instant):
    """Search start, reference CLKD fall and capture edge of each decision on one sample.

    One tuple for each of stages 1 to 6 and then the flash.
    """
    windows = []
    for stage, read in enumerate(decision_instants(clock_rises, clock_falls, instant), start=1):
        capture_rise = read if stage % 2 else clock_rises[clock_rises < read][-1]
        earlier_falls = clock_falls[clock_falls < capture_rise]
        if not earlier_falls.size:
            raise MeasureError(f"no CLKD fall before the rise at {capture_rise * 1e9:.2f} ns")
        reference = earlier_falls[-1]
        if stage % 2:
            earlier_rises = clock_rises[clock_rises < reference]
            if not earlier_rises.size:
                raise MeasureError(f"no CLKD rise before the fall at {reference * 1e9:.2f} ns")
            start = earlier_rises[-1]
        else:
            start = reference
        windows.append((start, reference, read))
    return windows


def decision_times(time, table, clock_rises, clock_falls, instants, level):
    """Worst decision times of stages 1, 3, 5 with the flash, and of stages 2, 4, 6."""
    bits = {stage: [f"v(h{stage})", f"v(l{stage})"] for stage in range(1, STAGES + 1)}
    bits[STAGES + 1] = [f"v(f{index})" for index in range(1, 4)]
    missing = [name for names in bits.values() for name in names if name not in table]
    if missing:
        raise MeasureError(f"no column {', '.join(missing)}")

    edges = {}
    for names in bits.values():
        for name in names:
            both = np.concatenate((crossings(time, table[name], level, "rise"),
                                   crossings(time, table[name], level, "fall")))
            edges[name] = np.sort(both)

    worst = {"odd": [], "even": []}
    for instant in instants:
        for stage, (start, reference, capture) in enumerate(decision_windows(clock_rises, clock_falls, instant),
                                                            start=1):
            group = "odd" if stage % 2 else "even"
            for name in bits[stage]:
                inside = edges[name][(edges[name] > start) & (edges[name] <= capture)]
                if inside.size:
                    worst[group].append(inside[-1] - reference)

    for group in ("odd", "even"):
        if not worst[group]:
            raise MeasureError(f"no {group}-stage decision bit changed over the judged samples")
    return max(worst["odd"]), max(worst["even"])


def missing_decisions(codes_by_stage, flash_codes):
    """Stage codes 0, 1, 2 and flash codes 0 to 3 that never occur."""
    missing = [f"stage {stage} code {code}" for stage, seen in enumerate(codes_by_stage, start=1)
               for code in range(3) if code not in seen]
    missing += [f"flash code {code}" for code in range(4) if code not in flash_codes]
    return missing


def average_power(time, power, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the power window lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, power)
    return np.trapezoid(values, points) / (stop - start)


def columns():
    names = ["time", "v(vdd)", "v(inp)", "v(inn)", "v(clkd)", "v(xadc.p1e)", "power"]
    names += [f"v(d{bit})" for bit in range(8)]
    names += [f"v(h{stage})" for stage in range(1, STAGES + 1)] + [f"v(l{stage})" for stage in range(1, STAGES + 1)]
    names += [f"v(f{index})" for index in range(1, 4)]
    names += [f"v(xadc.o{stage}{side})" for stage in range(1, STAGES + 1) for side in "pn"]
    return names


def held_inputs(table, instants, level):
    """The differential input of each sample, read where the residue bench
    reads it, before the fall of P1E has begun: from the fall on the strobed
    comparators kick the input node, while the MDAC holds what it saw before."""
    time = table["time"]
    reads = sampled_instants(time, table["v(xadc.p1e)"], instants, level)
    return sample(time, table["v(inp)"] - table["v(inn)"], reads)


def sampled_words(table, skip, inputs):
    """The CLKD edges, all sampling edges, the judged instants after skip
    lead-in edges, their held inputs and the words read for them."""
    level = logic_level(table)
    time = table["time"]
    rises = crossings(time, table["v(clkd)"], level, "rise")
    falls = crossings(time, table["v(clkd)"], level, "fall")
    samples = crossings(time, table["v(xadc.p1e)"], level, "fall")
    if len(samples) < skip + inputs:
        raise MeasureError(f"{len(samples)} sampling edges, {skip + inputs} needed")
    instants = samples[skip:skip + inputs]
    vin = held_inputs(table, instants, level)
    codes = words(time, [table[f"v(d{bit})"] for bit in range(8)], rises, falls, instants, level)
    return level, rises, falls, samples, instants, vin, codes


def measure(table, skip, inputs, vcm):
    time = table["time"]
    level, rises, falls, samples, instants, vin, codes = sampled_words(table, skip, inputs)
    errors = [abs(code - ideal_code(value)) for code, value in zip(codes, vin)]
    for index, (value, code, error) in enumerate(zip(vin, codes, errors), start=1):
        print(f"input {index:2d} at {instants[index - 1] * 1e9:8.1f} ns: Vin {value:+.5f} V, code {code:3d}, "
              f"ideal {ideal_code(value):7.2f}, error {error:.2f} LSB")

    by_stage, flash = decisions(time, table, rises, falls, instants, level)
    missing = missing_decisions(by_stage, flash)
    for item in missing:
        print(f"never seen: {item}")
    odd, even = decision_times(time, table, rises, falls, instants, level)

    for instant in samples[:skip + inputs]:
        modes = [(sample(time, table[f"v(xadc.o{stage}p)"], instant)[0] + sample(time, table[f"v(xadc.o{stage}n)"], instant)[0]) / 2 - vcm
                 for stage in range(1, STAGES + 1)]
        print(f"output common mode less VCM at {instant * 1e9:8.1f} ns (mV): " + " ".join(f"{1e3 * mode:+7.2f}" for mode in modes))

    start = rises[rises < instants[0]][-1]
    stop = rises[rises > instants[-1]][0]
    power = average_power(time, table["power"], start, stop)
    return max(errors), power, len(missing), odd, even


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="convert.txt")
    parser.add_argument("--skip", type=int, required=True, help="lead-in sampling edges not judged")
    parser.add_argument("--inputs", type=int, required=True)
    parser.add_argument("--vcm", type=float, default=0.85)
    options = parser.parse_args(arguments)
    try:
        table = read_table(run_folder() / options.table, columns())
        error, power, missing, odd, even = measure(table, options.skip, options.inputs, options.vcm)
    except MeasureError as problem:
        sys.exit(f"convert: {problem}")
    print(f"code_error_lsb = {error:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"missing_decisions = {missing}")
    print(f"decision_odd_ns = {odd * 1e9:.3f}")
    print(f"decision_even_ns = {even * 1e9:.3f}")


if __name__ == "__main__":
    main()

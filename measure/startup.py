# ----------------------------------------------------------------------------
# startup.py  stage start-up and common-mode settling cycles
# ----------------------------------------------------------------------------
"""Clock cycles from the supply's 90% instant until the stages have settled."""

import argparse
import math
import sys

import numpy as np

from .residue import FULL_SCALE, VREF, residue_points, sampled_instants
from .waveform import MeasureError, crossings, logic_level, read_table, run_folder, sample

VCM = 0.85
SUPPLY_FRACTION = 0.9
FINAL_CYCLES = 3

COLUMNS = ("time", "v(vdd)", "v(inp)", "v(inn)", "v(o1p)", "v(o1n)", "v(o2p)", "v(o2n)",
           "v(h1)", "v(l1)", "v(p1e)", "v(p2e)")


# ------------------------------------------------------------------ supply and clock

def supply_instant(time, supply, fraction=SUPPLY_FRACTION):
    """First instant at which the supply rises through a fraction of its final value."""
    final = float(np.median(supply[-max(1, len(supply) // 10):]))
    if not math.isfinite(final) or final <= 0:
        raise MeasureError(f"the supply ends at {final:.3g} V")
    rises = crossings(time, supply, fraction * final, "rise")
    if not rises.size:
        raise MeasureError(f"the supply never rises through {100 * fraction:g}% of {final:.3f} V")
    return float(rises[0])


def clock_period(edges):
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} sampling edges, too few to find the clock period")
    return float(np.median(np.diff(edges)))


def whole_cycles(start, end, period):
    """Clock cycles from start to end, a partial cycle counted as a whole one."""
    count = math.ceil((end - start) / period - 1e-6)
    if count < 1:
        raise MeasureError(f"settled at {end * 1e9:.2f} ns, not after the supply at {start * 1e9:.2f} ns")
    return count


# ------------------------------------------------------------------ cycles

def cycles(table, vref=VREF):
    """One row per stage-1 sample: stage 1 and stage 2 at the ends of their amplify phases.

    Stage 1 amplifies until P2E falls, where stage 2 samples its residue, and
    stage 2 amplifies until the next P1E fall.
    """
    level = logic_level(table)
    time = table["time"]
    samples = crossings(time, table["v(p1e)"], level, "fall")
    transfers = crossings(time, table["v(p2e)"], level, "fall")
    if not samples.size:
        raise MeasureError("P1E never falls")
    transfers = transfers[transfers > samples[0]]
    points = residue_points(time, table["v(inp)"] - table["v(inn)"], table["v(o1p)"] - table["v(o1n)"],
                            table["v(h1)"], table["v(l1)"], samples, transfers, level, vref,
                            input_reads=sampled_instants(time, table["v(p1e)"], samples, level),
                            output_reads=sampled_instants(time, table["v(p2e)"], transfers, level))

    rows = []
    for transfer, (start, held, chosen, _, error, _) in zip(transfers, points):
        later = samples[samples > transfer]
        if not later.size:
            break
        handover = later[0]
        first = (sample(time, table["v(o1p)"], transfer)[0] + sample(time, table["v(o1n)"], transfer)[0]) / 2
        second = (sample(time, table["v(o2p)"], handover)[0] + sample(time, table["v(o2n)"], handover)[0]) / 2
        rows.append({"sample": start, "vin": held, "d": chosen, "error": error,
                     "stage 1": (transfer, first), "stage 2": (handover, second)})
    return rows, clock_period(samples)


def after(rows, instant):
    """Rows whose stage-1 amplify phase ends after the instant."""
    kept = [row for row in rows if row["stage 1"][0] > instant]
    if len(kept) < FINAL_CYCLES + 1:
        raise MeasureError(f"{len(kept)} cycles after the supply reaches {100 * SUPPLY_FRACTION:g}%, "
                           f"{FINAL_CYCLES + 1} needed")
    return kept


# ------------------------------------------------------------------ settling

def settled_from(name, instants, values, target, band, hold=FINAL_CYCLES):
    """The first instant from which every later value lies within band of target."""
    values = np.asarray(values, dtype=float)
    outside = np.nonzero(np.abs(values - target) > band)[0]
    first = int(outside[-1]) + 1 if outside.size else 0
    if first > len(values) - hold:
        raise MeasureError(f"{name} does not settle within {band * 1e3:g} mV of {target:.4f} V "
                           f"for the last {hold} cycles of the run")
    return instants[first]


def final_value(values, count=FINAL_CYCLES):
    if len(values) < count:
        raise MeasureError(f"{len(values)} cycles, {count} needed for the final value")
    return float(np.mean(values[-count:]))


def series(rows, stage):
    return [row[stage][0] for row in rows], [row[stage][1] for row in rows]


def settle_cycles(rows, supply_at, period, band, residue_limit, stages=("stage 1", "stage 2")):
    """Cycles until every common mode holds within band of its final value and the residue within its limit."""
    rows = after(rows, supply_at)
    settled = []
    for stage in stages:
        instants, modes = series(rows, stage)
        settled.append(settled_from(f"the {stage} common mode", instants, modes, final_value(modes), band))
    instants = [row["stage 1"][0] for row in rows]
    settled.append(settled_from("the stage-1 residue", instants, [row["error"] for row in rows], 0.0, residue_limit))
    return whole_cycles(supply_at, max(settled), period)


def cm_settle_cycles(rows, supply_at, period, band, vcm=VCM, stages=("stage 1", "stage 2")):
    """Cycles until every common mode holds within band of VCM."""
    rows = after(rows, supply_at)
    settled = [settled_from(f"the {stage} common mode", *series(rows, stage), vcm, band) for stage in stages]
    return whole_cycles(supply_at, max(settled), period)


# ------------------------------------------------------------------ report

def report(rows, supply_at, period, vcm):
    print(f"supply through {100 * SUPPLY_FRACTION:g}% at {supply_at * 1e9:.2f} ns, clock period {period * 1e9:.2f} ns")
    for row in rows:
        cycle = (row["stage 1"][0] - supply_at) / period
        print(f"{cycle:6.2f} cycles, sample at {row['sample'] * 1e9:8.2f} ns: "
              f"common mode from VCM stage 1 {(row['stage 1'][1] - vcm) * 1e3:+8.2f} mV, "
              f"stage 2 {(row['stage 2'][1] - vcm) * 1e3:+8.2f} mV; "
              f"Vin {row['vin']:+.5f} V, D {row['d']:+d}, residue error {row['error'] * 1e3:+9.3f} mV")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="startup.txt")
    parser.add_argument("--vcm", type=float, default=VCM)
    parser.add_argument("--band-mv", type=float, required=True, help="common-mode band")
    parser.add_argument("--residue-pct", type=float, required=True, help="residue limit, %% of full scale")
    options = parser.parse_args(arguments)
    band = options.band_mv * 1e-3
    residue_limit = options.residue_pct / 100 * FULL_SCALE

    try:
        table = read_table(run_folder() / options.table, COLUMNS)
        supply_at = supply_instant(table["time"], table["v(vdd)"])
        rows, period = cycles(table)
        report(rows, supply_at, period, options.vcm)
    except MeasureError as error:
        sys.exit(f"startup: {error}")

    # Both figures are tried before failing, so that the log shows whichever settled.
    problems = []
    for name, figure in (("settle_cycles", lambda: settle_cycles(rows, supply_at, period, band, residue_limit)),
                         ("cm_settle_cycles", lambda: cm_settle_cycles(rows, supply_at, period, band, options.vcm))):
        try:
            print(f"{name} = {figure()}")
        except MeasureError as error:
            problems.append(f"{name}: {error}")
    if problems:
        sys.exit("startup: " + "; ".join(problems))


if __name__ == "__main__":
    main()

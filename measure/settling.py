# ----------------------------------------------------------------------------
# settling.py  settling error and memory of the stage residues
# ----------------------------------------------------------------------------
"""Settling error and memory of stage 1 and stage 2, from the residue deck.

Each amplify phase is fitted over its second half, up to the instant that
the residue deck reads, with v(t) = v_inf + c exp(-t / tau). The settling
error is v_read - v_inf, and relative to the output's step over the phase it
is (v_inf - v_read) / (v_inf - v_start). v_start is read at the rise of the
amplify strobe rather than taken as the reset level, because the output has
already left VCM there.

The settle term handed to the model is the least-squares factor s in
v_inf - v_read = s (v_inf - v_start) over the conversions, unweighted. It
leaves the smallest absolute residue error in the model, which is what the
model match judges, and a residue near zero, whose ratio is only noise,
does not swamp it. Its standard error holds both the scatter about s and
the uncertainty of each final value. Tails that still creep at the read
instant give no final value and are left out.

The memory coefficient mu is fitted as v_read = a vin - b D + c + mu v_prev,
where v_prev is the same stage's read residue one conversion earlier.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field

import numpy as np

from .residue import COLUMNS, judged, residue_points, sampled_instants, stage_waves
from .waveform import MeasureError, crossings, read_table, run_folder, sample

# ------------------------------------------------------------------ tail fit
SHORTEST = 0.01
LONGEST = 10.0
GRID = 121
REFINE = 100
TOLERANCE = 1e-9
RESOLVED = 5.0
DECAYED = 2.0
NOISE_FLOOR = 1e-9
WINDOW_SAMPLES = 8

# A tail that still creeps at the end of the window, but by less than CREEP
# of its step, is listed and left out of the settle term instead of failing
# the run. 1e-4 of a full-scale step is 80 uV, an eightieth of an 8-bit LSB.
CREEP = 1e-4

# ------------------------------------------------------------------ stage fits
FEWEST = 6
SIGNIFICANT = 2.0

DECAYING, SETTLED, CREEPING = "decaying", "settled", "creeping"


@dataclass
class Tail:
    """One amplify phase fitted over its second half."""
    final: float
    amplitude: float
    tau: float
    rms: float
    final_sigma: float
    kind: str
    move: float = 0.0

    @property
    def resolved(self):
        return self.kind == DECAYING


@dataclass
class Conversion:
    start: float
    vin: float
    chosen: int
    read: float
    previous: float
    initial: float
    tail: Tail

    @property
    def error(self):
        return self.read - self.tail.final

    @property
    def step(self):
        return self.tail.final - self.initial


@dataclass
class StageSettling:
    settle: float
    settle_sigma: float
    mu: float
    mu_sigma: float
    tau: float
    resolved: int
    conversions: list
    lines: list = field(default_factory=list)

    @property
    def settled(self):
        """True when the settle term is within its own noise."""
        return abs(self.settle) < SIGNIFICANT * self.settle_sigma


def sample_weights(time):
    """The time that each sample stands for, as a share with mean 1.

    The simulator crowds its steps around clock edges inside the window, so
    unweighted samples would let a fraction of a nanosecond steer the fit."""
    edges = np.concatenate([[time[0]], (time[1:] + time[:-1]) / 2, [time[-1]]])
    span = np.diff(edges)
    return span * len(time) / span.sum()


def exponential_fit(time, value, tau, weight):
    """Weighted least-squares v_inf and c of v_inf + c exp(-time / tau), and the weighted sum of squares."""
    root = np.sqrt(weight)
    basis = np.column_stack([np.ones_like(time), np.exp(-time / tau)])
    coefficients, *_ = np.linalg.lstsq(basis * root[:, None], value * root, rcond=None)
    residual = value - basis @ coefficients
    return coefficients, float(weight @ residual ** 2)


def fit_tail(time, value, read, step):
    """Fit v_inf + c exp(-(t - t0) / tau) to samples from t0 = time[0] up to the instant read.

    tau is searched on a log grid from SHORTEST to LONGEST times the window
    and refined by golden section. A tail whose fitted move over the window is
    under RESOLVED times the rms residual has settled: its final value is the
    window's mean, with the rms as its uncertainty. A resolved tail slower
    than DECAYED times the window creeps, and fails when its move exceeds
    CREEP of the step."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < WINDOW_SAMPLES:
        raise MeasureError(f"{len(time)} samples in the tail, at least {WINDOW_SAMPLES} needed")
    relative = time - time[0]
    window = read - time[0]
    if window <= 0 or relative[-1] <= 0:
        raise MeasureError("the tail window is empty")
    weight = sample_weights(time)

    # log-tau grid, then golden section around its best point
    logs = np.linspace(math.log(SHORTEST * window), math.log(LONGEST * window), GRID)
    errors = [exponential_fit(relative, value, math.exp(log), weight)[1] for log in logs]
    best = int(np.argmin(errors))
    low, high = logs[max(best - 1, 0)], logs[min(best + 1, GRID - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(REFINE):
        if high - low < TOLERANCE:
            break
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if (exponential_fit(relative, value, math.exp(left), weight)[1]
                < exponential_fit(relative, value, math.exp(right), weight)[1]):
            high = right
        else:
            low = left
    else:
        raise MeasureError("the tail fit does not converge")
    tau = math.exp((low + high) / 2)
    (final, amplitude), squares = exponential_fit(relative, value, tau, weight)
    rms = math.sqrt(squares / max(len(time) - 3, 1) + NOISE_FLOOR ** 2)
    move = abs(amplitude) * (1 - math.exp(-relative[-1] / tau))

    if move < RESOLVED * rms:
        level = float(weight @ value) / len(value)
        spread = math.sqrt(float(weight @ (value - level) ** 2) / len(value) + NOISE_FLOOR ** 2)
        return Tail(level, 0.0, math.nan, spread, spread, SETTLED, move)
    if best == GRID - 1 or tau > DECAYED * window:
        if move > CREEP * abs(step):
            raise MeasureError(f"the tail does not decay: a move of {move * 1e3:.4f} mV over "
                               f"{window * 1e9:.2f} ns fits a time constant of {tau * 1e9:.3g} ns")
        return Tail(float(final), float(amplitude), tau, rms, math.inf, CREEPING, move)
    if best == 0:
        raise MeasureError(f"the tail fit does not converge: its time constant runs to the "
                           f"short end, {SHORTEST * window * 1e9:.3g} ns")

    # uncertainty of v_inf from the linearized fit
    decay = np.exp(-relative / tau)
    jacobian = np.column_stack([np.ones_like(relative), decay, amplitude * relative * decay / tau ** 2])
    covariance = rms ** 2 * np.linalg.pinv(jacobian.T @ (jacobian * weight[:, None]))
    return Tail(float(final), float(amplitude), tau, rms, math.sqrt(abs(covariance[0, 0])), DECAYING, move)


# ------------------------------------------------------------------ conversions
def phase_starts(time, strobe, level, edges):
    """The last rise of the output strobe before each output edge."""
    rises = crossings(time, strobe, level, "rise")
    starts = []
    for edge in edges:
        earlier = rises[rises < edge]
        if not earlier.size:
            raise MeasureError(f"no start of the amplify phase before {edge * 1e9:.2f} ns")
        starts.append(earlier[-1])
    return np.array(starts)


def stage_conversions(table, inputs, outputs, high, low, input_strobe, output_strobe, expect, skip=None, first=None):
    """Judged conversions of one stage, each with its tail fit and the stage's previous read residue."""
    level, time, vin, vout, input_edges, output_edges = stage_waves(table, inputs, outputs, input_strobe, output_strobe)
    if first is None:
        if len(input_edges) <= skip:
            raise MeasureError(f"{len(input_edges)} sampling edges, fewer than the {skip} of the lead-in")
        first = input_edges[skip]
    input_reads = sampled_instants(time, table[input_strobe], input_edges, level)
    output_reads = sampled_instants(time, table[output_strobe], output_edges, level)
    every = residue_points(time, vin, vout, table[high], table[low], input_edges, output_edges, level,
                           input_reads=input_reads, output_reads=output_reads)
    kept = judged(every, first, expect)
    if len(kept) < FEWEST:
        raise MeasureError(f"{len(kept)} conversions, at least {FEWEST} needed for the memory fit")
    reads = dict(zip(output_edges, output_reads))
    starts = phase_starts(time, table[output_strobe], level, [point[5] for point in kept])
    period = float(np.median(np.diff(output_edges))) if len(output_edges) > 1 else math.inf

    conversions = []
    for point, start in zip(kept, starts):
        index = every.index(point)
        if index == 0 or point[5] - every[index - 1][5] > 1.5 * period:
            raise MeasureError(f"the conversion at {point[0] * 1e9:.2f} ns has no residue before it")
        read = reads[point[5]]
        middle = (start + point[5]) / 2
        inside = (time >= middle) & (time <= read)
        initial = float(sample(time, vout, start)[0])
        try:
            tail = fit_tail(time[inside], vout[inside], read, point[3] - initial)
        except MeasureError as error:
            raise MeasureError(f"the amplify phase ending at {point[5] * 1e9:.2f} ns: {error}") from None
        conversions.append(Conversion(point[0], point[1], point[2], point[3], every[index - 1][3], initial, tail))
    return conversions


# ------------------------------------------------------------------ stage figures
def settle_term(conversions):
    """Least-squares s in v_inf - v_read = s (v_inf - v_start) over the conversions that give a
    final value, and its standard error from their scatter and their own errors."""
    kept = [conversion for conversion in conversions if conversion.tail.kind != CREEPING]
    if len(kept) < 2:
        raise MeasureError(f"{len(kept)} conversions give a final value, at least 2 needed for the settle term")
    deficit = np.array([-conversion.error for conversion in kept])
    step = np.array([conversion.step for conversion in kept])
    sigma = np.array([conversion.tail.final_sigma for conversion in kept])
    information = float(step @ step)
    if information <= 0:
        raise MeasureError("no conversion steps the output")
    settle = float(deficit @ step) / information
    scatter = float(np.sum((deficit - settle * step) ** 2)) / (len(kept) - 1) / information
    carried = float(np.sum((step * sigma) ** 2)) / information ** 2
    return settle, math.sqrt(scatter + carried)


def memory_term(conversions):
    """mu and its standard error from v_read = a vin - b D + c + mu v_prev."""
    vin = np.array([conversion.vin for conversion in conversions])
    chosen = np.array([conversion.chosen for conversion in conversions], dtype=float)
    previous = np.array([conversion.previous for conversion in conversions])
    read = np.array([conversion.read for conversion in conversions])
    matrix = np.column_stack([vin, -chosen, np.ones_like(vin), previous])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasureError("the memory fit is singular: the conversions do not vary Vin, D and the previous residue apart")
    coefficients, *_ = np.linalg.lstsq(matrix, read, rcond=None)
    residual = read - matrix @ coefficients
    variance = float(residual @ residual) / (len(read) - matrix.shape[1])
    covariance = variance * np.linalg.inv(matrix.T @ matrix)
    return float(coefficients[3]), math.sqrt(covariance[3, 3])


def stage_settling(name, conversions):
    settle, settle_sigma = settle_term(conversions)
    mu, mu_sigma = memory_term(conversions)
    resolved = [conversion.tail.tau for conversion in conversions if conversion.tail.resolved]
    tau = float(np.median(resolved)) if resolved else math.nan

    lines = []
    for conversion in conversions:
        tail = conversion.tail
        if tail.kind == CREEPING:
            lines.append(f"{name} at {conversion.start * 1e9:9.2f} ns: Vin {conversion.vin:+.5f} V, "
                         f"D {conversion.chosen:+d}, read {conversion.read:+.6f} V, creeps "
                         f"{tail.move * 1e6:.3f} uV over the window with no final value, left out")
            continue
        relative = -conversion.error / conversion.step if conversion.step else math.nan
        shape = f"tau {tail.tau * 1e9:7.3f} ns" if tail.resolved else "settled       "
        lines.append(f"{name} at {conversion.start * 1e9:9.2f} ns: Vin {conversion.vin:+.5f} V, "
                     f"D {conversion.chosen:+d}, read {conversion.read:+.6f} V, start {conversion.initial:+.6f} V, "
                     f"final {tail.final:+.6f} V, {shape}, error {conversion.error * 1e6:+9.3f} uV "
                     f"+- {tail.final_sigma * 1e6:.3f}, relative {relative:+.3e}")
    creeping = sum(conversion.tail.kind == CREEPING for conversion in conversions)
    lines.append(f"{name}: {len(resolved)} of {len(conversions)} tails decay above the fit's noise, "
                 f"{creeping} creep by less than {CREEP:g} of their step"
                 + (f", median tau {tau * 1e9:.3f} ns" if resolved else ""))
    found = StageSettling(settle, settle_sigma, mu, mu_sigma, tau, len(resolved), conversions)
    if found.settled:
        lines.append(f"{name}: settled below the fit's noise, settle {settle:+.3e} +- {settle_sigma:.3e}")
    else:
        lines.append(f"{name}: settle {settle:+.3e} +- {settle_sigma:.3e}")
    lines.append(f"{name}: memory mu {mu:+.3e} +- {mu_sigma:.3e}")
    found.lines = lines
    return found


def settling_terms(table, inputs, skip):
    """Settle, mu and tau of stage 1 from the input edge numbered skip, and of stage 2 on the same conversions."""
    stage1 = stage_conversions(table, ("v(inp)", "v(inn)"), ("v(o1p)", "v(o1n)"), "v(h1)", "v(l1)",
                               "v(p1e)", "v(p2e)", inputs, skip=skip)
    stage2 = stage_conversions(table, ("v(o1p)", "v(o1n)"), ("v(o2p)", "v(o2n)"), "v(h2)", "v(l2)",
                               "v(p2e)", "v(p1e)", inputs, first=stage1[0].start + 1e-12)
    return {"stage 1": stage_settling("stage 1", stage1), "stage 2": stage_settling("stage 2", stage2)}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="residue.txt")
    parser.add_argument("--skip", type=int, required=True, help="lead-in sampling edges not judged")
    parser.add_argument("--inputs", type=int, required=True, help="inputs judged after the lead-in")
    options = parser.parse_args(arguments)
    try:
        table = read_table(run_folder() / options.table, COLUMNS)
        stages = settling_terms(table, options.inputs, options.skip)
    except MeasureError as error:
        sys.exit(f"settling: {error}")
    for found in stages.values():
        for line in found.lines:
            print(line)
    for number, found in enumerate(stages.values(), start=1):
        print(f"settle_{number} = {found.settle:.4e}")
        print(f"settle_sigma_{number} = {found.settle_sigma:.4e}")
        print(f"mu_{number} = {found.mu:.4e}")
        print(f"mu_sigma_{number} = {found.mu_sigma:.4e}")
        print(f"tau_ns_{number} = {found.tau * 1e9:.4f}")


if __name__ == "__main__":
    main()

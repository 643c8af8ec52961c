# ----------------------------------------------------------------------------
# model.py  pipeline model with parameters from block simulations
# ----------------------------------------------------------------------------
"""Linearity and spectrum of the real-number pipeline model at one corner.

Every parameter comes from block simulations that this bench runs at the
corner it is given: the stage-1 and half-stage residue at eight inputs
(capacitor ratio, closed-loop gain and offset), the OTA DC gain of both loops,
the in-place trip points of all comparators, the stage-1 aperture skew, and
the sampled noise from .noise. The spreads of the mismatch runs are given on
the command line. The model (rtl/clockpipe_model.sv) then runs in Icarus
with the correction logic.
"""

import argparse
import contextlib
import io
import math
import pathlib
import subprocess
import sys

import numpy as np

from . import aperture, codes, residue, trip_points
from .loop import measure_point
from .simulate import ROOT, check_supply, environment, printed, run_all
from .waveform import MeasureError, read_table

VREF = 0.8
LSB = 1.6 / 256
BOLTZMANN = 1.380649e-23

# ------------------------------------------------------------------ parameter run
# Stage-1 inputs of the residue run, off the 50 mV grid of the residue and
# model_match benches and at least 50 mV from any threshold of stage 1 or 2.
# They give stage 1 and stage 2 two inputs at D = -1 and +1 and four at D = 0.
PARAMETER_INPUTS = (-0.675, 0.375, -0.075, 0.625, -0.325, 0.125, -0.125, 0.075)
LEAD_IN = 3

# ------------------------------------------------------------------ model runs
RAMP_PER_CODE = 80
RAMP_OVERRANGE = 1.03
SINE_SAMPLES = 4096
SINE_CYCLES = 2039
SINE_AMPLITUDE = 0.99 * VREF
SAMPLE_RATE = 10e6
DRAWS = 8

# longer records, outside CI: a sine histogram of 2^16 samples and a
# spectrum of 2^14 points, both coherent
LONG_HISTOGRAM_SAMPLES = 65536
LONG_HISTOGRAM_CYCLES = 4099
LONG_HISTOGRAM_AMPLITUDE = 1.02 * VREF
LONG_SPECTRUM_SAMPLES = 16384
LONG_SPECTRUM_CYCLES = 8111


# ------------------------------------------------------------------ block simulations
def pwl(levels, sign):
    """The residue deck's input source: lead-in at mid-scale, then one level a cycle."""
    points = ["+ 0 0.85"]
    previous = 0.85
    for index, level in enumerate(levels):
        value = 0.85 + sign * level / 2
        cycle = LEAD_IN + index
        points.append(f"+ {{t0+{cycle}*per+4n}} {previous:.4f} {{t0+{cycle}*per+5n}} {value:.4f}")
        previous = value
    return points


def residue_deck(levels):
    """benches/residue.sp with its 33 inputs replaced by levels."""
    text = (ROOT / "benches" / "residue.sp").read_text()
    lines = text.splitlines()
    out, skipping, replaced = [], False, 0
    for line in lines:
        if skipping:
            if line.rstrip().endswith(")"):
                skipping = False
            continue
        for name, node, sign in (("VINP", "inp_s", 1), ("VINN", "inn_s", -1)):
            if line.startswith(f"{name} {node} 0 pwl("):
                out.append(f"{name} {node} 0 pwl(")
                body = pwl(levels, sign)
                body[-1] += ")"
                out.extend(body)
                skipping, replaced = True, replaced + 1
                break
        else:
            out.append(line)
    if replaced != 2:
        raise MeasureError(f"residue.sp: {replaced} input sources replaced, 2 expected")
    text = "\n".join(out) + "\n"
    stop = ".tran 0.5n {37.3*per}"
    if stop not in text:
        raise MeasureError("residue.sp: its .tran line has changed")
    return text.replace(stop, f".tran 0.5n {{{LEAD_IN + len(levels) + 1.3}*per}}")


def fit_stage(points):
    """Ratio, closed-loop gain factor and offset from (start, vin, D, vout, error) points.

    vout = g ((1 + r) vin - D r Vref) + offset is linear in a = g (1 + r),
    b = g r Vref and the offset."""
    decisions = {point[2] for point in points}
    if decisions != {-1, 0, 1}:
        raise MeasureError(f"the parameter run reached D in {sorted(decisions)}, not all of -1, 0, +1")
    vin = np.array([point[1] for point in points])
    chosen = np.array([point[2] for point in points], dtype=float)
    vout = np.array([point[3] for point in points])
    matrix = np.column_stack([vin, -chosen, np.ones_like(vin)])
    (a, b, offset), *_ = np.linalg.lstsq(matrix, vout, rcond=None)
    if not (0 < b < a * VREF):
        raise MeasureError(f"the residue fit gives slope {a:.4f} and DAC step {b:.4f} V, no capacitor ratio")
    ratio = b / (a * VREF - b)
    return ratio, a / (1 + ratio), offset


def settle_error(gain_factor, ratio, gain_db, parasitic=0.0):
    """The settling error that, with the OTA's DC gain, gives the fitted gain factor."""
    gain = 10 ** (gain_db / 20)
    return 1 - gain_factor * (1 + (1 + ratio + parasitic) / gain)


def signed_skew(instants):
    """The largest skew over the ramp groups with its sign, comparators later when positive."""
    skews = [trip_points.estimate(instant.comparator) - instant.mdac for instant in instants.values()]
    return max(skews, key=abs)


def read_residue(folder, inputs, skip):
    """Stage-1 and stage-2 points of a residue run, at the corner's supply."""
    table = read_table(folder / "residue.txt", residue.COLUMNS)
    check_supply(table, "residue")
    with contextlib.redirect_stdout(io.StringIO()):
        return residue.stages(table, inputs, skip)[:2]


def lowest_gain_db(folder, loop):
    """The OTA's lowest DC gain over the three operating points of a loop deck."""
    return min(measure_point(folder / f"{loop}_{point}.txt", point, True).gain_db
               for point in ("balanced", "positive", "negative"))


def block_parameters(corner_temp):
    """Run the block decks and return the model parameters and the lines to print."""
    decks = ROOT / "benches"
    runs = run_all({
        "aperture": {"body": (decks / "aperture.sp").read_text()},
        "trip_points": {"body": (decks / "trip_points.sp").read_text()},
        "trip_points_half": {"body": (decks / "trip_points_half.sp").read_text()},
        "residue": {"body": residue_deck(PARAMETER_INPUTS)},
        "ota_loop": {"body": (decks / "ota_loop.sp").read_text()},
        "half_loop": {"body": (decks / "half_loop.sp").read_text()},
        "sampling_noise": {"body": (decks / "sampling_noise.sp").read_text(), "sparse": True},
    })
    lines = []

    # stage 1 and the half stage from the residue run
    first, second = read_residue(runs["residue"][0], len(PARAMETER_INPUTS), LEAD_IN)
    fits = {"stage 1": fit_stage(first), "half stage": fit_stage(second)}

    # OTA DC gain and amplify-phase noise from the loop decks
    gains, amplify_noise = {}, {}
    for deck, loop, key in (("ota_loop", "full", "stage 1"), ("half_loop", "stage", "half stage")):
        folder, log = runs[deck]
        gains[key] = lowest_gain_db(folder, loop)
        amplify_noise[key] = printed(log, f"output_noise_{loop}_uv") * 1e-6

    # sampled noise, and the poly resistor's own noise against sqrt(kT/C)
    _, log = runs["sampling_noise"]
    sampled = {"stage 1": printed(log, "sampled_noise_full_uv") * 1e-6,
               "half stage": printed(log, "sampled_noise_half_uv") * 1e-6}
    poly = printed(log, "poly_noise_uv") * 1e-6
    expected = math.sqrt(BOLTZMANN * (corner_temp + 273.15) / 1e-12)
    if not 0.9 < poly / expected < 1.1:
        raise MeasureError(f"the kit's poly resistor holds {poly * 1e6:.2f} uV on 1 pF, "
                           f"sqrt(kT/C) is {expected * 1e6:.2f} uV: its noise is not modelled")
    lines.append(f"poly resistor noise on 1 pF {poly * 1e6:.2f} uV against sqrt(kT/C) {expected * 1e6:.2f} uV")

    # in-place trip points and aperture, through the benches' own measurements
    trips = trip_points.measure_runs({deck: runs[deck][0] for deck in trip_points.DECKS}, 3, 24, check_supply)
    trip_worst = trip_points.trip_error_mv(trips)
    for name, (trip, ideal) in trips.items():
        lines.append(trip_points.describe(name, trip, ideal))
    folder, _ = runs["aperture"]
    table = read_table(folder / "aperture.txt", aperture.COLUMNS)
    check_supply(table, "aperture")
    _, _, instants = aperture.measure(table, 3, 25e6)
    for (name, sign), instant in instants.items():
        lines.append(aperture.describe(name, sign, instant))
    skew = signed_skew(instants)

    errors = {name: trip_points.estimate(trip) - ideal for name, (trip, ideal) in trips.items()}

    # input-referred sampled noise: stage 1 at gain 1, the half stage at gain 2
    noise = math.sqrt(sampled["stage 1"] ** 2 + (amplify_noise["stage 1"] / 2) ** 2
                      + (sampled["half stage"] / 2) ** 2 + (amplify_noise["half stage"] / 4) ** 2)

    measured = {
        "fits": fits, "gains": gains, "errors": errors, "skew": skew, "noise": noise,
        "sampled": sampled, "amplify": amplify_noise, "trip_worst": trip_worst,
        "aperture_worst": aperture.skew_ns(instants),
    }
    return measured, lines


# ------------------------------------------------------------------ parameter files
def trip_position(stage):
    """The trip-point bench's position whose errors stand for a stage's comparators:
    stage 1 on the input, stage 2 behind stage 1, and stages 3 to 6 behind a
    half stage."""
    if stage in (1, 2):
        return f"stage {stage}"
    if 3 <= stage <= 6:
        return "half stage"
    raise MeasureError(f"the pipeline has no stage {stage}")


def parameter_text(stages, flash, noise, skew, vref=VREF):
    """The model's parameter file: stages holds six (ratio, gain in V/V, settle,
    offset, threshold_high, threshold_low), flash the low, mid and high errors."""
    lines = [f"vref {vref:.6g}", f"noise_rms {noise:.6e}", f"aperture_skew {skew:.6e}"]
    for stage, (ratio, gain, settle, offset, high, low) in enumerate(stages, start=1):
        lines += [f"stage{stage}.ratio {ratio:.8f}",
                  f"stage{stage}.parasitic 0",
                  f"stage{stage}.gain {gain:.6e}",
                  f"stage{stage}.settle {settle:.6e}",
                  f"stage{stage}.offset {offset:.6e}",
                  f"stage{stage}.threshold_high {high:.6e}",
                  f"stage{stage}.threshold_low {low:.6e}"]
    lines += [f"flash.threshold_{key} {value:.6e}" for key, value in zip(("low", "mid", "high"), flash)]
    return "\n".join(lines) + "\n"


def parameters(measured, offsets=None, ratios=None, noise=True, vref=VREF):
    """Model parameter text; offsets adds to the threshold errors, ratios replaces the ratios."""
    offsets = offsets or {}
    stages = []
    for stage in range(1, 7):
        block = "stage 1" if stage == 1 else "half stage"
        ratio, gain_factor, offset = measured["fits"][block]
        gain_db = measured["gains"][block]
        settle = settle_error(gain_factor, ratio, gain_db)
        if ratios:
            ratio = ratios[stage - 1]
        position = trip_position(stage)
        stages.append((ratio, 10 ** (gain_db / 20), settle, offset,
                       measured["errors"][f"{position} H"] + offsets.get((stage, "H"), 0),
                       measured["errors"][f"{position} L"] + offsets.get((stage, "L"), 0)))
    flash = [measured["errors"][name] + offsets.get((7, key), 0)
             for key, name in (("low", "flash F1"), ("mid", "flash F2"), ("high", "flash F3"))]
    return parameter_text(stages, flash, measured["noise"] if noise else 0, measured["skew"], vref)


def three_sigma_offsets(measured, sigma):
    """Every comparator moved by 3 sigma further in the direction of its own in-place error."""
    offsets = {}
    for stage in range(1, 7):
        for side in ("H", "L"):
            error = measured["errors"][f"{trip_position(stage)} {side}"]
            offsets[(stage, side)] = math.copysign(3 * sigma, error)
    for key, name in (("low", "flash F1"), ("mid", "flash F2"), ("high", "flash F3")):
        offsets[(7, key)] = math.copysign(3 * sigma, measured["errors"][name])
    return offsets


# ------------------------------------------------------------------ model runs
def vvp(name, folder, *plusargs):
    binary = ROOT / "build" / "rtl" / f"{name}.vvp"
    if not binary.exists():
        raise MeasureError(f"{binary} is missing: run make rtl")
    process = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=folder, capture_output=True, text=True)
    log = process.stdout + process.stderr
    if process.returncode != 0 or "FATAL" in log.upper():
        raise MeasureError(f"{name} failed with status {process.returncode}: {log.strip()[-300:]}")
    return log


def convert(folder, label, parameter_text, vin, slope, seed):
    """Codes of the model for inputs vin with slopes slope."""
    (folder / f"{label}.params").write_text(parameter_text)
    np.savetxt(folder / f"{label}.inputs", np.column_stack([vin, slope]), fmt="%.12e")
    vvp("model_codes_tb", folder, f"+model_params={label}.params", f"+inputs={label}.inputs",
        f"+codes={label}.codes", f"+seed={seed}")
    read_vin, found = codes.read_codes(folder / f"{label}.codes")
    if len(found) != len(vin) or not np.allclose(read_vin, vin, atol=1e-9):
        raise MeasureError(f"{label}: the model wrote {len(found)} codes for {len(vin)} inputs")
    return found


def ramp_inputs():
    count = RAMP_PER_CODE * 256
    vin = np.linspace(-RAMP_OVERRANGE * VREF, RAMP_OVERRANGE * VREF, count)
    return vin, np.zeros_like(vin)


def sine_inputs(samples=SINE_SAMPLES, cycles=SINE_CYCLES, amplitude=SINE_AMPLITUDE):
    index = np.arange(samples)
    phase = 2 * np.pi * cycles * index / samples
    frequency = cycles / samples * SAMPLE_RATE
    return amplitude * np.sin(phase), amplitude * 2 * np.pi * frequency * np.cos(phase)


def long_figures(measured, options, folder):
    """A sine histogram over 2^16 samples, comparators at 3 sigma and the
    measured ratios, and a 2^14-point spectrum, each printed as it came."""
    offsets = three_sigma_offsets(measured, options.comparator_sigma_mv * 1e-3)
    vin, slope = sine_inputs(LONG_HISTOGRAM_SAMPLES, LONG_HISTOGRAM_CYCLES, LONG_HISTOGRAM_AMPLITUDE)
    found = convert(folder, "long_histogram", parameters(measured, offsets), vin, slope, options.seed)
    histogram = codes.sine_linearity(found)
    vin, slope = sine_inputs(LONG_SPECTRUM_SAMPLES, LONG_SPECTRUM_CYCLES)
    found = convert(folder, "long_spectrum", parameters(measured), vin, slope, options.seed)
    spectrum = codes.spectrum(found, LONG_SPECTRUM_CYCLES)
    return [f"dnl_sine_lsb = {histogram.dnl_lsb:.4f}", f"inl_sine_lsb = {histogram.inl_lsb:.4f}",
            f"sndr_long_db = {spectrum.sndr_db:.3f}", f"sfdr_long_db = {spectrum.sfdr_db:.3f}"]


def model_figures(measured, options):
    folder = pathlib.Path(environment("SIGNOFF_DIR")) / "model"
    folder.mkdir(parents=True, exist_ok=True)
    lines = []

    # linearity: comparators at their in-place error plus 3 sigma, ratios drawn
    # from the measured spreads with fixed seeds, worst over the draws
    offsets = three_sigma_offsets(measured, options.comparator_sigma_mv * 1e-3)
    generator = np.random.default_rng(options.seed)
    vin, slope = ramp_inputs()
    worst_dnl = worst_inl = None
    for draw in range(DRAWS):
        ratios = [measured["fits"]["stage 1"][0] * (1 + generator.normal(0, options.ratio_sigma_pct / 100))]
        ratios += [measured["fits"]["half stage"][0] * (1 + generator.normal(0, options.half_ratio_sigma_pct / 100))
                   for _ in range(5)]
        text = parameters(measured, offsets, ratios)
        found = convert(folder, f"ramp{draw}", text, vin, slope, options.seed + draw)
        linearity = codes.ramp_linearity(found)
        lines.append(f"ramp draw {draw}: ratios " + " ".join(f"{ratio:.5f}" for ratio in ratios)
                     + f", DNL {linearity.dnl_signed:+.3f} LSB at code {linearity.dnl_code},"
                     f" INL {linearity.inl_signed:+.3f} LSB at code {linearity.inl_code}"
                     + (f", missing codes {linearity.missing}" if linearity.missing else ""))
        worst_dnl = max(worst_dnl or 0, linearity.dnl_lsb)
        worst_inl = max(worst_inl or 0, linearity.inl_lsb)

    # spectrum near Nyquist at the measured means, with and without the noise estimate
    vin, slope = sine_inputs()
    spectra = {}
    for label, noise in (("sine", True), ("sine_noiseless", False)):
        found = convert(folder, label, parameters(measured, noise=noise), vin, slope, options.seed)
        spectra[label] = codes.spectrum(found, SINE_CYCLES)

    # threshold-error sweep at the corner's parameters
    (folder / "threshold.params").write_text(parameters(measured, noise=False))
    log = vvp("model_threshold_tb", folder, "+model_params=threshold.params")
    limit = printed(log, "threshold_limit_mv")
    lines += [line for line in log.splitlines() if line.strip()[:1] in "-0123456789" or "error_mv" in line]
    if options.long:
        lines += long_figures(measured, options, folder)
    return worst_dnl, worst_inl, spectra, limit, lines


# ------------------------------------------------------------------ main
def report(measured, lines):
    for line in lines:
        print(line)
    for block in ("stage 1", "half stage"):
        ratio, gain_factor, offset = measured["fits"][block]
        settle = settle_error(gain_factor, ratio, measured["gains"][block])
        print(f"{block}: Cs/Cf {ratio:.5f}, closed-loop gain factor {gain_factor:.6f}, OTA gain "
              f"{measured['gains'][block]:.2f} dB, settling error {settle:+.3e}, output offset {offset * 1e3:+.3f} mV, "
              f"sampled noise {measured['sampled'][block] * 1e6:.1f} uV, amplify-phase output noise "
              f"{measured['amplify'][block] * 1e6:.1f} uV")
    print(f"aperture skew used {measured['skew'] * 1e9:+.4f} ns")
    print(f"trip_error_mv = {measured['trip_worst']:.3f}")
    print(f"aperture_skew_ns = {measured['aperture_worst']:.4f}")
    print("sampled noise below: an estimate from .noise, added to the model as a seeded draw")
    print(f"noise_uv = {measured['noise'] * 1e6:.2f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--comparator-sigma-mv", type=float, required=True,
                        help="comparator offset sigma of the mismatch run")
    parser.add_argument("--ratio-sigma-pct", type=float, required=True,
                        help="stage-1 effective Cs/Cf sigma of the mismatch run")
    parser.add_argument("--half-ratio-sigma-pct", type=float, required=True,
                        help="half-stage effective Cs/Cf sigma of the mismatch run")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--long", action="store_true", help="also the longer records, outside CI")
    options = parser.parse_args(arguments)
    try:
        temperature = float(environment("SIGNOFF_TEMP"))
        measured, lines = block_parameters(temperature)
        report(measured, lines)
        dnl, inl, spectra, limit, model_lines = model_figures(measured, options)
    except MeasureError as error:
        sys.exit(f"model: {error}")
    for line in model_lines:
        print(line)
    print(f"sndr_noiseless_db = {spectra['sine_noiseless'].sndr_db:.3f}")
    print(f"threshold_limit_mv = {limit:.1f}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"sndr_db = {spectra['sine'].sndr_db:.3f}")
    print(f"sfdr_db = {spectra['sine'].sfdr_db:.3f}")


if __name__ == "__main__":
    main()

# ----------------------------------------------------------------------------
# model.py  pipeline model with parameters from block simulations
# ----------------------------------------------------------------------------
"""Linearity and spectrum of the real-number pipeline model at one corner.

Every parameter comes from block simulations that this bench runs at the
corner it is given: the stage-1 and half-stage residues at forced decisions
(capacitor ratio, closed-loop gain factor, offset and the reference they
see), the OTA DC gain of both loops, the in-place trip points of all
comparators, the stage-1 aperture skew, and the sampled noise from .noise.
The spreads come from seeded mismatch draws in the same run: the
forced-decision deck once a draw, and one deck of many comparators. The
model (rtl/clockpipe_model.sv) then runs in Icarus with the correction
logic, and DNL, INL, SNDR and SFDR are judged at every 3-sigma corner of
the spreads.
"""

import argparse
import contextlib
import io
import itertools
import math
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import aperture, codes, model_widths, residue, spreads, trip_points
from .loop import measure_point
from .simulate import ROOT, check_supply, environment, printed, run_all
from .waveform import MeasureError, read_table

VREF = 0.8
LSB = 1.6 / 256
BOLTZMANN = 1.380649e-23

# ------------------------------------------------------------------ short residue decks
# lead-in cycles of residue_deck, which model_match uses for its inputs at
# the stage-1 thresholds
LEAD_IN = 3

# ------------------------------------------------------------------ model runs
SINE_SAMPLES = 4096
SINE_CYCLES = 2039
SINE_AMPLITUDE = 0.99 * VREF
SAMPLE_RATE = 10e6

# ------------------------------------------------------------------ mismatch draws
# One forced-decision run a draw and one run of many comparators, all seeded
# from the bench's seed, so every corner sees the same draws. 20 draws give
# a sigma within about 16 % (one standard error).
MDAC_DRAWS = 20
COMPARATOR_DRAWS = 24
MONTE_CARLO = 1000
# The 28 block decks of a corner run three at a time, longest first. Eight
# at a time, with four corners and the other benches beside them, put about
# 40 runs on 8 cores and 21 of 23 GB in use, and the aperture and trip-point
# decks, which are the bench's longest path, ran 32 minutes instead of about
# 5 (design notes 10.6).
WORKERS = 3
MODEL_WORKERS = 4
WIDTH_SPAN = 1.1 * VREF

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


def draw_jobs(seed):
    """The forced-decision deck at nominal and once a seeded draw, and one
    seeded deck of many comparators."""
    decks = ROOT / "benches"
    forced = (decks / "forced_pairs.sp").read_text()
    jobs = {"forced_pairs": {"body": forced},
            "comparator_draws": {"body": spreads.comparator_deck((decks / "comparator_draws.sp").read_text(),
                                                                 COMPARATOR_DRAWS), "seed": seed}}
    for draw in range(MDAC_DRAWS):
        jobs[f"forced_pairs_{draw}"] = {"body": forced, "seed": seed + 1 + draw}
    return jobs


def read_forced(folder):
    table = read_table(folder / "forced_pairs.txt", spreads.COLUMNS)
    check_supply(table, folder.name)
    return spreads.forced_terms(table)


def measured_spreads(runs, nominal):
    """Spreads of the effective ratio and the input-referred offset of both
    MDACs over the draws, and of the comparator offset, with the lines to print."""
    lines, steps, offsets = [], {block: [] for block in nominal}, {block: [] for block in nominal}
    for draw in range(MDAC_DRAWS):
        terms = read_forced(runs[f"forced_pairs_{draw}"][0])
        for block, term in terms.items():
            steps[block].append(term.step)
            offsets[block].append(term.offset_in_mv)
        lines.append(f"mdac draw {draw}: " + ", ".join(
            f"{block} g r {term.step:.6f} offset {term.offset_in_mv:+.3f} mV" for block, term in terms.items()))
    comparators = spreads.comparator_offsets(runs["comparator_draws"][1], COMPARATOR_DRAWS)
    lines.append("comparator draws: " + " ".join(f"{value:+.2f}" for value in comparators) + " mV")

    found = {"comparator_mv": spreads.spread(comparators)[1], "ratio_pct": {}, "offset_mv": {}}
    for block in nominal:
        mean, sigma = spreads.spread(steps[block])
        found["ratio_pct"][block] = 100 * sigma / mean
        found["offset_mv"][block] = spreads.spread(offsets[block])
    return found, lines


def block_parameters(corner_temp, seed):
    """Run the block decks and the mismatch draws, and return the model
    parameters and the lines to print."""
    decks = ROOT / "benches"
    runs = run_all({
        "aperture": {"body": (decks / "aperture.sp").read_text()},
        "trip_points": {"body": (decks / "trip_points.sp").read_text()},
        "trip_points_half": {"body": (decks / "trip_points_half.sp").read_text()},
        "ota_loop": {"body": (decks / "ota_loop.sp").read_text()},
        "half_loop": {"body": (decks / "half_loop.sp").read_text()},
        "sampling_noise": {"body": (decks / "sampling_noise.sp").read_text(), "sparse": True},
        **draw_jobs(seed),
    }, workers=WORKERS)
    lines = []

    # stage 1 and the half stage at forced decisions, nominal and drawn
    terms = read_forced(runs["forced_pairs"][0])
    found_spreads, draw_lines = measured_spreads(runs, terms)
    lines += draw_lines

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
        "terms": terms, "gains": gains, "errors": errors, "skew": skew, "noise": noise,
        "sampled": sampled, "amplify": amplify_noise, "trip_worst": trip_worst,
        "aperture_worst": aperture.skew_ns(instants), "spreads": found_spreads,
        "vref": terms["stage 1"].vref,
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


FLASH = (("low", "flash F1"), ("mid", "flash F2"), ("high", "flash F3"))


def block_of(stage):
    return "stage 1" if stage == 1 else "half stage"


def stage_values(measured, shifts=None):
    """Per stage (ratio, gain, settle, offset, threshold_high, threshold_low)
    and the flash errors, with shifts applied: "ratio" relative by stage,
    "offset" in V at the stage input by stage, and "comparator" in V by
    (stage, side) and (7, flash key)."""
    shifts = shifts or {}
    ratio_shift, offset_shift = shifts.get("ratio", {}), shifts.get("offset", {})
    comparator_shift = shifts.get("comparator", {})
    stages = []
    for stage in range(1, 7):
        block = block_of(stage)
        term = measured["terms"][block]
        gain_db = measured["gains"][block]
        settle = settle_error(term.gain_factor, term.ratio, gain_db)
        ratio = term.ratio * (1 + ratio_shift.get(stage, 0))
        offset = term.offset + offset_shift.get(stage, 0) * term.gain_factor * (1 + term.ratio)
        position = trip_position(stage)
        stages.append((ratio, 10 ** (gain_db / 20), settle, offset,
                       measured["errors"][f"{position} H"] + comparator_shift.get((stage, "H"), 0),
                       measured["errors"][f"{position} L"] + comparator_shift.get((stage, "L"), 0)))
    flash = [measured["errors"][name] + comparator_shift.get((7, key), 0) for key, name in FLASH]
    return stages, flash


def parameters(measured, shifts=None, noise=True):
    """Model parameter text at the measured terms, with shifts as in stage_values."""
    stages, flash = stage_values(measured, shifts)
    return parameter_text(stages, flash, measured["noise"] if noise else 0, measured["skew"], measured["vref"])


def width_set(measured, shifts):
    """One set row of the code-width bench."""
    stages, flash = stage_values(measured, shifts)
    return model_widths.set_row(ratios=[stage[0] for stage in stages], offsets=[stage[3] for stage in stages],
                                highs=[stage[4] for stage in stages], lows=[stage[5] for stage in stages],
                                flash=flash)


def three_sigma_offsets(measured, sigma):
    """Every comparator moved by 3 sigma further in the direction of its own in-place error."""
    offsets = {}
    for stage in range(1, 7):
        for side in ("H", "L"):
            error = measured["errors"][f"{trip_position(stage)} {side}"]
            offsets[(stage, side)] = math.copysign(3 * sigma, error)
    for key, name in FLASH:
        offsets[(7, key)] = math.copysign(3 * sigma, measured["errors"][name])
    return offsets


# The 3-sigma corners: the stage-1 ratio, the stage-2 ratio, the ratios of
# stages 3 to 6 together, the stage-1 offset and the half-stage offsets
# together, each at +3 or -3 sigma, with every comparator at its in-place
# error and 3 sigma further.
CORNER_FACTORS = ("stage 1 ratio", "stage 2 ratio", "stages 3-6 ratio", "stage 1 offset", "stages 2-6 offset")


def corner_shifts(measured, signs):
    found = measured["spreads"]
    ratio_sigma = {block: found["ratio_pct"][block] / 100 for block in ("stage 1", "half stage")}
    offset_sigma = {block: found["offset_mv"][block][1] * 1e-3 for block in ("stage 1", "half stage")}
    first_ratio, second_ratio, rest_ratio, first_offset, rest_offset = signs
    ratio = {1: 3 * first_ratio * ratio_sigma["stage 1"], 2: 3 * second_ratio * ratio_sigma["half stage"]}
    ratio.update({stage: 3 * rest_ratio * ratio_sigma["half stage"] for stage in range(3, 7)})
    offset = {1: 3 * first_offset * offset_sigma["stage 1"]}
    offset.update({stage: 3 * rest_offset * offset_sigma["half stage"] for stage in range(2, 7)})
    return {"ratio": ratio, "offset": offset,
            "comparator": three_sigma_offsets(measured, found["comparator_mv"] * 1e-3)}


def monte_carlo_shifts(measured, generator):
    """One draw of every ratio, offset and comparator from the measured spreads."""
    found = measured["spreads"]
    ratio, offset = {}, {}
    for stage in range(1, 7):
        block = block_of(stage)
        ratio[stage] = generator.normal(0, found["ratio_pct"][block] / 100)
        offset[stage] = generator.normal(0, found["offset_mv"][block][1] * 1e-3)
    sigma = found["comparator_mv"] * 1e-3
    comparator = {(stage, side): generator.normal(0, sigma) for stage in range(1, 7) for side in ("H", "L")}
    comparator.update({(7, key): generator.normal(0, sigma) for key, _ in FLASH})
    return {"ratio": ratio, "offset": offset, "comparator": comparator}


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


def sine_inputs(samples=SINE_SAMPLES, cycles=SINE_CYCLES, amplitude=SINE_AMPLITUDE):
    index = np.arange(samples)
    phase = 2 * np.pi * cycles * index / samples
    frequency = cycles / samples * SAMPLE_RATE
    return amplitude * np.sin(phase), amplitude * 2 * np.pi * frequency * np.cos(phase)


def sine_spectrum(folder, label, text, seed, samples=SINE_SAMPLES, cycles=SINE_CYCLES):
    vin, slope = sine_inputs(samples, cycles)
    return codes.spectrum(convert(folder, label, text, vin, slope, seed), cycles)


def corner_label(signs):
    return ", ".join(f"{name} {'+' if sign > 0 else '-'}3s" for name, sign in zip(CORNER_FACTORS, signs))


def widths_linearity(measured, folder, label, shifts):
    """Linearity from the exact code widths of the static transfer, one a set of shifts."""
    sets = [width_set(measured, shift) for shift in shifts]
    widths = model_widths.code_widths(folder, label, parameters(measured, noise=False), sets,
                                      -WIDTH_SPAN, WIDTH_SPAN, runs=MODEL_WORKERS)
    return model_widths.linearity(widths)


def corner_figures(measured, options, folder):
    """DNL, INL, SNDR and SFDR at every 3-sigma corner, the worst of each, and the lines to print."""
    corners = list(itertools.product((1, -1), repeat=len(CORNER_FACTORS)))
    shifts = [corner_shifts(measured, signs) for signs in corners]
    linearity = widths_linearity(measured, folder, "corners", shifts)
    with ThreadPoolExecutor(max_workers=MODEL_WORKERS) as pool:
        spectra = list(pool.map(
            lambda item: sine_spectrum(folder, f"sine_corner{item[0]}", parameters(measured, item[1]), options.seed),
            enumerate(shifts)))

    lines = []
    for index, (signs, found, spectrum) in enumerate(zip(corners, linearity, spectra)):
        lines.append(f"corner {index:2d} ({corner_label(signs)}): DNL {found.dnl_signed:+.3f} LSB at code "
                     f"{found.dnl_code}, INL {found.inl_signed:+.3f} LSB at code {found.inl_code}, "
                     f"SNDR {spectrum.sndr_db:.2f} dB, SFDR {spectrum.sfdr_db:.2f} dB"
                     + (f", missing codes {found.missing}" if found.missing else ""))
    worst = {
        "dnl": max(range(len(corners)), key=lambda index: linearity[index].dnl_lsb),
        "inl": max(range(len(corners)), key=lambda index: linearity[index].inl_lsb),
        "sndr": min(range(len(corners)), key=lambda index: spectra[index].sndr_db),
        "sfdr": min(range(len(corners)), key=lambda index: spectra[index].sfdr_db),
    }
    for name, index in worst.items():
        lines.append(f"worst {name.upper()} at corner {index} ({corner_label(corners[index])})")
    figures = {"dnl_lsb": linearity[worst["dnl"]].dnl_lsb, "inl_lsb": linearity[worst["inl"]].inl_lsb,
               "sndr_db": spectra[worst["sndr"]].sndr_db, "sfdr_db": spectra[worst["sfdr"]].sfdr_db}
    return figures, shifts[worst["dnl"]], lines


def monte_carlo_figures(measured, options, folder):
    """Mean + 3 sigma of DNL and INL over seeded draws from the measured spreads."""
    generator = np.random.default_rng(options.seed)
    shifts = [monte_carlo_shifts(measured, generator) for _ in range(MONTE_CARLO)]
    linearity = widths_linearity(measured, folder, "monte_carlo", shifts)
    dnl = np.array([found.dnl_lsb for found in linearity])
    inl = np.array([found.inl_lsb for found in linearity])
    lines = [f"Monte Carlo, {MONTE_CARLO} draws of seed {options.seed}: DNL mean {dnl.mean():.4f} sigma "
             f"{dnl.std(ddof=1):.4f} largest {dnl.max():.4f} LSB, INL mean {inl.mean():.4f} sigma "
             f"{inl.std(ddof=1):.4f} largest {inl.max():.4f} LSB, "
             f"{sum(bool(found.missing) for found in linearity)} draws with missing codes"]
    figures = {"dnl_mc_lsb": dnl.mean() + 3 * dnl.std(ddof=1), "inl_mc_lsb": inl.mean() + 3 * inl.std(ddof=1)}
    return figures, lines


def long_figures(measured, options, folder, shifts):
    """A sine histogram over 2^16 samples at the worst DNL corner, and a
    2^14-point spectrum at the measured terms, each printed as it came."""
    vin, slope = sine_inputs(LONG_HISTOGRAM_SAMPLES, LONG_HISTOGRAM_CYCLES, LONG_HISTOGRAM_AMPLITUDE)
    found = convert(folder, "long_histogram", parameters(measured, shifts), vin, slope, options.seed)
    histogram = codes.sine_linearity(found)
    spectrum = sine_spectrum(folder, "long_spectrum", parameters(measured), options.seed,
                             LONG_SPECTRUM_SAMPLES, LONG_SPECTRUM_CYCLES)
    return [f"dnl_sine_lsb = {histogram.dnl_lsb:.4f}", f"inl_sine_lsb = {histogram.inl_lsb:.4f}",
            f"sndr_long_db = {spectrum.sndr_db:.3f}", f"sfdr_long_db = {spectrum.sfdr_db:.3f}"]


def model_figures(measured, options):
    folder = pathlib.Path(environment("SIGNOFF_DIR")) / "model"
    folder.mkdir(parents=True, exist_ok=True)
    figures, worst_shifts, lines = corner_figures(measured, options, folder)
    monte_carlo, monte_carlo_lines = monte_carlo_figures(measured, options, folder)
    figures.update(monte_carlo)
    lines += monte_carlo_lines

    # spectrum near Nyquist at the measured terms, with and without the noise estimate
    for label, noise in (("sine", True), ("sine_noiseless", False)):
        spectrum = sine_spectrum(folder, label, parameters(measured, noise=noise), options.seed)
        lines.append(f"{label} at the measured terms: SNDR {spectrum.sndr_db:.3f} dB, SFDR {spectrum.sfdr_db:.3f} dB")
        if not noise:
            figures["sndr_noiseless_db"] = spectrum.sndr_db

    # threshold-error sweep at the corner's parameters
    (folder / "threshold.params").write_text(parameters(measured, noise=False))
    log = vvp("model_threshold_tb", folder, "+model_params=threshold.params")
    figures["threshold_limit_mv"] = printed(log, "threshold_limit_mv")
    lines += [line for line in log.splitlines() if line.strip()[:1] in "-0123456789" or "error_mv" in line]
    if options.long:
        lines += long_figures(measured, options, folder, worst_shifts)
    return figures, lines


# ------------------------------------------------------------------ main
def report(measured, lines):
    for line in lines:
        print(line)
    for block in ("stage 1", "half stage"):
        term = measured["terms"][block]
        settle = settle_error(term.gain_factor, term.ratio, measured["gains"][block])
        print(f"{block}: Cs/Cf {term.ratio:.5f}, forced-decision step {term.step:.6f} of VREFP - VREFN "
              f"{term.vref:.6f} V, closed-loop gain factor {term.gain_factor:.6f}, OTA gain "
              f"{measured['gains'][block]:.2f} dB, settling error {settle:+.3e}, output offset "
              f"{term.offset * 1e3:+.3f} mV, sampled noise {measured['sampled'][block] * 1e6:.1f} uV, "
              f"amplify-phase output noise {measured['amplify'][block] * 1e6:.1f} uV")
    found = measured["spreads"]
    for block, prefix in (("stage 1", ""), ("half stage", "half_")):
        mean, sigma = found["offset_mv"][block]
        print(f"{block} over {MDAC_DRAWS} draws: g r sigma {found['ratio_pct'][block]:.4f} %, "
              f"input-referred offset mean {mean:+.3f} mV sigma {sigma:.3f} mV")
        print(f"{prefix}ratio_sigma_pct = {found['ratio_pct'][block]:.5f}")
        print(f"{prefix}offset_3sigma_mv = {spreads.worst_at_three_sigma(mean, sigma):.3f}")
    print(f"comparator_sigma_mv = {found['comparator_mv']:.3f}")
    print(f"aperture skew used {measured['skew'] * 1e9:+.4f} ns")
    print(f"trip_error_mv = {measured['trip_worst']:.3f}")
    print(f"aperture_skew_ns = {measured['aperture_worst']:.4f}")
    print("sampled noise below: an estimate from .noise, added to the model as a seeded draw")
    print(f"noise_uv = {measured['noise'] * 1e6:.2f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--long", action="store_true", help="also the longer records, outside CI")
    options = parser.parse_args(arguments)
    try:
        temperature = float(environment("SIGNOFF_TEMP"))
        measured, lines = block_parameters(temperature, options.seed)
        report(measured, lines)
        figures, model_lines = model_figures(measured, options)
    except MeasureError as error:
        sys.exit(f"model: {error}")
    for line in model_lines:
        print(line)
    for name in ("sndr_noiseless_db", "threshold_limit_mv", "dnl_lsb", "inl_lsb", "sndr_db", "sfdr_db",
                 "dnl_mc_lsb", "inl_mc_lsb"):
        print(f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    main()

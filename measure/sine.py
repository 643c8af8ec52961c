# ----------------------------------------------------------------------------
# sine.py  whole-converter SINAD, SFDR and ENOB on a sine
# ----------------------------------------------------------------------------
"""SINAD, SFDR, ENOB and figure of merit of the whole converter on a coherent sine.

benches/sine.sp is run four times side by side, once for each block of 16
samples, and the codes of the four runs are joined in block order into one
record of 64 samples holding 31 cycles. Each block starts its sine 31 * 16 * k
/ 64 turns on, so the sampling instants of the four runs follow one another
on one sine.

Codes and sampled inputs are read as the convert bench reads them. SINAD is
taken from a three-parameter least-squares fit at the known frequency, as the
fitted amplitude over the rms of the residual, and ENOB is (SINAD - 1.76) /
6.02. SFDR is the carrier over the largest other bin of the 64-point
spectrum, with no window and DC excluded. The same figures are given for an
ideal 8-bit quantiser of the sampled inputs and, when a parameter file is
given, for the model at the same inputs.

Note that 31 cycles in 64 samples make sample n + 32 the negative of sample
n, so the record holds only 32 levels. An ideal quantiser then gives 48 to
51 dB at -0.5 dBFS depending on the phase, against 49.4 dB for a long
record, and the transistors' figures are read beside the ideal quantiser's
on the same inputs.

Power is the mean over the judged samples of the four runs, and the figure
of merit is P / (2^ENOB fs).
"""

import argparse
import math
import pathlib
import re
import sys
from typing import NamedTuple

import numpy as np

from . import codes
from .convert import average_power, ideal_code, sampled_words
from .simulate import ROOT, check_supply, run_all
from .waveform import MeasureError, read_table, run_folder

RECORD = 64
CYCLES = 31
BLOCKS = 4
LENGTH = RECORD // BLOCKS
SKIP = 6
SAMPLE_RATE = 10e6
VREF = 0.8
TABLE = "sine.txt"
COLUMNS = ["time", "v(vdd)", "v(inp)", "v(inn)", "v(clkd)", "v(xadc.p1e)", "power"] + [f"v(d{bit})" for bit in range(8)]


class Block(NamedTuple):
    instants: np.ndarray
    vin: np.ndarray
    codes: np.ndarray
    power: float


class Fit(NamedTuple):
    amplitude: float
    offset: float
    cosine: float
    sine: float
    sinad_db: float
    enob: float


class Figures(NamedTuple):
    fit: Fit
    sfdr_db: float
    spur_bin: int


# ------------------------------------------------------------------ decks
def block_deck(text, block):
    """The sine deck with its block parameter set to block."""
    pattern = re.compile(r"^\.param\s+block\s*=\s*\S+\s*$", re.MULTILINE | re.IGNORECASE)
    if len(pattern.findall(text)) != 1:
        raise MeasureError("the sine deck must set .param block exactly once")
    return pattern.sub(f".param block   = {block}", text)


def run_blocks(deck):
    text = deck.read_text()
    jobs = {f"block{block}": {"body": block_deck(text, block)} for block in range(BLOCKS)}
    runs = run_all(jobs, workers=BLOCKS)
    return [runs[f"block{block}"][0] for block in range(BLOCKS)]


# ------------------------------------------------------------------ reading
def measure_block(table, skip=SKIP, length=LENGTH):
    """Sampling instants, held inputs, codes and mean power of one block."""
    time = table["time"]
    _, rises, _, _, instants, vin, found = sampled_words(table, skip, length)

    start = rises[rises < instants[0]][-1]
    later = rises[rises > instants[-1]]
    if not later.size:
        raise MeasureError("no CLKD rise after the last judged sample")
    power = average_power(time, table["power"], start, later[0])
    return Block(instants, vin, np.array(found, dtype=int), power)


def read_block(folder, skip=SKIP, length=LENGTH, supply=True):
    table = read_table(pathlib.Path(folder) / TABLE, COLUMNS)
    if supply:
        check_supply(table, pathlib.Path(folder).name)
    return measure_block(table, skip, length)


def join(blocks):
    """One record from the blocks in order: inputs, codes and mean power."""
    if len(blocks) != BLOCKS:
        raise MeasureError(f"{len(blocks)} blocks, {BLOCKS} expected")
    for index, block in enumerate(blocks):
        if len(block.codes) != LENGTH or len(block.vin) != LENGTH:
            raise MeasureError(f"block {index} holds {len(block.codes)} samples, {LENGTH} expected")
    vin = np.concatenate([block.vin for block in blocks])
    found = np.concatenate([block.codes for block in blocks])

    # Every block judges the same cycles of its own run, so the powers are
    # means over equal windows.
    power = float(np.mean([block.power for block in blocks]))
    return vin, found, power


# ------------------------------------------------------------------ figures
def sine_fit(values, cycles=CYCLES):
    """Three-parameter fit at cycles / N of the sample rate."""
    values = np.asarray(values, dtype=float)
    codes.check_cycles(len(values), cycles)
    phase = 2 * np.pi * cycles * np.arange(len(values)) / len(values)
    matrix = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    (cosine, sine, offset), *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = values - matrix @ np.array([cosine, sine, offset])
    amplitude = math.hypot(cosine, sine)
    noise = math.sqrt(np.mean(residual ** 2))
    if amplitude <= 1e-9 * np.max(np.abs(values)):
        raise MeasureError("the record holds no sine at the test frequency")
    sinad = 20 * math.log10(amplitude / math.sqrt(2) / noise) if noise > 0 else math.inf
    return Fit(amplitude, offset, cosine, sine, sinad, (sinad - 1.76) / 6.02)


def figures(values, cycles=CYCLES):
    fit = sine_fit(values, cycles)
    spectrum = codes.spectrum(values, cycles)
    return Figures(fit, spectrum.sfdr_db, spectrum.spur_bin)


def ideal_codes(vin, vref=VREF):
    """Mid-rise 8-bit quantiser: code c holds (c - 128) LSB up to (c - 127) LSB."""
    scaled = np.floor(codes.CODES / 2 * (np.asarray(vin) / vref + 1))
    return np.clip(scaled, 0, codes.CODES - 1).astype(int)


def input_slopes(vin, cycles=CYCLES, sample_rate=SAMPLE_RATE):
    """Slope of the fitted input sine at each sample, for the model's aperture."""
    fit = sine_fit(vin, cycles)
    phase = 2 * np.pi * cycles * np.arange(len(vin)) / len(vin)
    frequency = cycles / len(vin) * sample_rate
    return 2 * np.pi * frequency * (fit.sine * np.cos(phase) - fit.cosine * np.sin(phase))


def delay(reference, later, cycles=CYCLES, samples=RECORD, sample_rate=SAMPLE_RATE):
    """The time by which the sine of fit later is taken after that of fit
    reference, within half a period."""
    lag = math.atan2(reference.sine, reference.cosine) - math.atan2(later.sine, later.cosine)
    lag = (lag + math.pi) % (2 * math.pi) - math.pi
    return lag / (2 * math.pi * cycles / samples * sample_rate)


def figure_of_merit(power, enob, sample_rate=SAMPLE_RATE):
    return power / (2 ** enob * sample_rate)


def model_codes(parameter_file, vin, seed):
    # The model bench is imported here, so that the transistor figures
    # never wait on the model's own imports.
    from . import model

    path = pathlib.Path(parameter_file)
    if not path.is_file():
        raise MeasureError(f"{path}: no such parameter file")
    folder = run_folder() / "model"
    folder.mkdir(parents=True, exist_ok=True)
    return model.convert(folder, "sine_transistor_inputs", path.read_text(), vin, input_slopes(vin), seed)


# ------------------------------------------------------------------ report
def describe(prefix, result):
    return [f"{prefix}sinad_db = {result.fit.sinad_db:.3f}",
            f"{prefix}sfdr_db = {result.sfdr_db:.3f}",
            f"{prefix}enob = {result.fit.enob:.3f}"]


def report(blocks, vin, found, ideal, model_found=None):
    lines = []
    for index, (value, code) in enumerate(zip(vin, found)):
        block, position = divmod(index, LENGTH)
        line = (f"sample {index:2d} (block {block}, {blocks[block].instants[position] * 1e9:7.1f} ns): "
                f"Vin {value:+.5f} V, code {code:3d}, ideal {ideal[index]:3d}")
        if model_found is not None:
            line += f", model {model_found[index]:3d}"
        lines.append(line)
    for index, block in enumerate(blocks):
        lines.append(f"block {index} power {block.power * 1e3:.4f} mW")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--deck", default=str(ROOT / "benches" / "sine.sp"))
    parser.add_argument("--skip", type=int, default=SKIP, help="lead-in sampling edges not judged")
    parser.add_argument("--model-params", metavar="FILE", help="model parameter file, for the model's codes")
    parser.add_argument("--seed", type=int, default=1, help="seed of the model's noise draw")
    parser.add_argument("--tables-only", action="store_true",
                        help="measure the block tables already in $SIGNOFF_DIR, simulating nothing")
    options = parser.parse_args(arguments)

    try:
        if options.tables_only:
            folders = [run_folder() / f"block{block}" for block in range(BLOCKS)]
        else:
            folders = run_blocks(pathlib.Path(options.deck))
        blocks = [read_block(folder, options.skip) for folder in folders]
        vin, found, power = join(blocks)

        # A swapped block or a wrong start phase leaves the inputs off the
        # 31-cycle sine, which no fit of the codes would show.
        codes.check_coherent(vin, CYCLES)

        transistors = figures(found)
        ideal = ideal_codes(vin)
        quantiser = figures(ideal)
        model_found = model_codes(options.model_params, vin, options.seed) if options.model_params else None
        modelled = figures(model_found) if model_found is not None else None
    except MeasureError as problem:
        sys.exit(f"sine: {problem}")

    for line in report(blocks, vin, found, ideal, model_found):
        print(line)
    held = sine_fit(vin)
    print(f"input amplitude {held.amplitude:.5f} V, code amplitude {transistors.fit.amplitude:.3f} LSB, "
          f"code offset {transistors.fit.offset - ideal_code(0.0):+.3f} LSB from mid-scale")
    print(f"the codes hold the input {delay(held, transistors.fit) * 1e12:+.0f} ps after the instant it is read")
    print(f"largest spur in bin {transistors.spur_bin}")
    for line in describe("", transistors):
        print(line)
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"fom_pj = {figure_of_merit(power, transistors.fit.enob) * 1e12:.4f}")
    for line in describe("ideal_", quantiser):
        print(line)
    if modelled is not None:
        print(f"model parameters {options.model_params}")
        for line in describe("model_", modelled):
            print(line)


if __name__ == "__main__":
    main()

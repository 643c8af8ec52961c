# ----------------------------------------------------------------------------
# codes.py  code-density linearity and coherent-sine spectrum
# ----------------------------------------------------------------------------
"""DNL and INL from a code histogram, SNDR and SFDR from a coherent sine.

The table is the model's output, one sample a line as "vin code", with an
optional first line naming the two columns. Codes run from 0 to 255 and are
whole numbers. A relative file name is looked up in $SIGNOFF_DIR when that is
set, and in the working directory otherwise.

Linearity follows the histogram test of code transition levels in "IEEE
Standard for Terminology and Test Methods for Analog-to-Digital Converters".
A slow ramp has uniform density, so the width of a code is its count. A sine
has arcsine density, so transition k lies at -cos(pi * C(k - 1) / S) in units
of the amplitude, where C is the cumulative count and S the number of samples.
The amplitude and offset of the sine drop out of the normalised widths. Both
end codes must be hit, because they hold the overrange and set transitions 1
and 255. Codes 0 and 255 are then excluded, and every width of codes 1 to 254
is divided by their mean. This is the endpoint fit, through transitions 1 and
255, so the DNL sums to zero. INL at code c is the running sum of DNL over
codes 1 to c, which is the error of the transition from c to c + 1 against
that line. A missing code has DNL -1. A histogram whose mean count over codes
1 to 254 is below MINIMUM_MEAN_COUNT is refused.

The spectrum is taken from N codes holding exactly M cycles, with M and N
coprime, 0 < M < N / 2 and no window. DC is excluded. SNDR is the power in bin
M over the power in every other bin, and SFDR is bin M over the largest other
bin. The vin column must itself be coherent, so a truncated table or a wrong
cycle count is refused.
"""

import argparse
import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .waveform import MeasureError

BITS = 8
CODES = 2 ** BITS
LSB = 1.6 / CODES
MINIMUM_MEAN_COUNT = 64
COHERENT_SHARE = 0.99


class Linearity(NamedTuple):
    dnl: np.ndarray
    inl: np.ndarray
    dnl_lsb: float
    dnl_signed: float
    dnl_code: int
    inl_lsb: float
    inl_signed: float
    inl_code: int
    missing: list


class Spectrum(NamedTuple):
    sndr_db: float
    sfdr_db: float
    enob_bits: float
    spur_bin: int


# ------------------------------------------------------------------ reading

def table_path(name):
    path = Path(name)
    folder = os.environ.get("SIGNOFF_DIR")
    if not path.is_absolute() and folder:
        path = Path(folder) / path
    return path


def read_codes(path):
    """The vin and code columns of a model table, as float and int arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")

    vin, codes = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if not vin and not codes and [word.lower() for word in words] == ["vin", "code"]:
            continue
        if len(words) != 2:
            raise MeasureError(f"{path}:{number}: {len(words)} values, not vin and code")
        try:
            value, code = float(words[0]), float(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number") from None
        if not (math.isfinite(value) and math.isfinite(code)):
            raise MeasureError(f"{path}:{number}: nan or inf")
        if code != int(code):
            raise MeasureError(f"{path}:{number}: code {words[1]} is not a whole number")
        if not 0 <= code < CODES:
            raise MeasureError(f"{path}:{number}: code {int(code)} lies outside 0 to {CODES - 1}")
        vin.append(value)
        codes.append(int(code))

    if not codes:
        raise MeasureError(f"{path}: no samples")
    return np.array(vin), np.array(codes, dtype=int)


# ------------------------------------------------------------------ linearity

def code_histogram(codes):
    codes = np.asarray(codes)
    if codes.size and (codes.min() < 0 or codes.max() >= CODES):
        raise MeasureError(f"a code lies outside 0 to {CODES - 1}")
    return np.bincount(codes, minlength=CODES)


def check_histogram(counts, minimum_count):
    if counts[0] == 0 or counts[-1] == 0:
        raise MeasureError("the input does not reach both end codes, so transitions 1 and 255 are unknown")
    mean = counts[1:-1].mean()
    if mean < minimum_count:
        raise MeasureError(f"{mean:.1f} samples a code on average, at least {minimum_count} needed")


def from_widths(widths):
    """DNL and INL by code from the widths of codes 1 to 254, in any unit."""
    widths = np.asarray(widths, dtype=float)
    if widths.shape != (CODES - 2,) or widths.sum() <= 0:
        raise MeasureError("no code widths to judge")

    dnl = np.full(CODES, np.nan)
    dnl[1:-1] = widths / widths.mean() - 1
    inl = np.full(CODES, np.nan)
    inl[1:-1] = np.cumsum(dnl[1:-1])

    dnl_code = int(np.nanargmax(np.abs(dnl)))
    inl_code = int(np.nanargmax(np.abs(inl)))
    missing = [int(code) for code in np.nonzero(widths == 0)[0] + 1]
    return Linearity(dnl, inl, abs(dnl[dnl_code]), float(dnl[dnl_code]), dnl_code,
                     abs(inl[inl_code]), float(inl[inl_code]), inl_code, missing)


def ramp_linearity(codes, minimum_count=MINIMUM_MEAN_COUNT):
    counts = code_histogram(codes)
    check_histogram(counts, minimum_count)
    return from_widths(counts[1:-1])


def sine_linearity(codes, minimum_count=MINIMUM_MEAN_COUNT):
    counts = code_histogram(codes)
    check_histogram(counts, minimum_count)
    cumulative = np.cumsum(counts) / counts.sum()
    transitions = -np.cos(np.pi * cumulative[:-1])
    return from_widths(np.diff(transitions))


# ------------------------------------------------------------------ spectrum

def check_cycles(samples, cycles):
    if samples < 8:
        raise MeasureError(f"{samples} samples are too few for a spectrum")
    if not 0 < cycles < samples / 2:
        raise MeasureError(f"{cycles} cycles in {samples} samples is not between 0 and Nyquist")
    if math.gcd(samples, cycles) != 1:
        raise MeasureError(f"{cycles} cycles and {samples} samples share a factor of {math.gcd(samples, cycles)}")


def bin_powers(values):
    """One-sided power of every bin from 0 to N / 2, Nyquist counted once."""
    values = np.asarray(values, dtype=float)
    power = np.abs(np.fft.rfft(values)) ** 2
    power[1:] *= 2
    if len(values) % 2 == 0:
        power[-1] /= 2
    return power / len(values) ** 2


def check_coherent(vin, cycles):
    """Refuse a vin column that does not hold exactly the given cycles."""
    check_cycles(len(vin), cycles)
    power = bin_powers(vin)
    share = power[cycles] / power[1:].sum() if power[1:].sum() > 0 else 0.0
    if share < COHERENT_SHARE:
        raise MeasureError(f"vin holds {100 * share:.1f}% of its power in bin {cycles}, so it is not "
                           f"{cycles} whole cycles in {len(vin)} samples")


def spectrum(codes, cycles):
    check_cycles(len(codes), cycles)
    power = bin_powers(codes)
    power[0] = 0.0

    signal = power[cycles]
    others = power.copy()
    others[cycles] = 0.0
    spur = int(np.argmax(others))
    if signal <= others[spur]:
        raise MeasureError(f"bin {spur} is larger than the signal bin {cycles}")

    sndr = 10 * math.log10(signal / others.sum())
    sfdr = 10 * math.log10(signal / others[spur])
    return Spectrum(sndr, sfdr, (sndr - 1.76) / 6.02, spur)


# ------------------------------------------------------------------ command line

def print_linearity(result):
    print(f"dnl_lsb = {result.dnl_lsb:.4f}")
    print(f"inl_lsb = {result.inl_lsb:.4f}")
    print(f"worst dnl {result.dnl_signed:+.4f} LSB at code {result.dnl_code}")
    print(f"worst inl {result.inl_signed:+.4f} LSB at code {result.inl_code}")
    if result.missing:
        print("missing codes: " + " ".join(str(code) for code in result.missing))


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--ramp", metavar="FILE", help="slow ramp table, for DNL and INL")
    source.add_argument("--sine", metavar="FILE", help="coherent full-scale sine table, for SNDR and SFDR")
    parser.add_argument("--cycles", type=int, help="sine cycles in the table")
    parser.add_argument("--samples", type=int, help="samples the table must hold")
    parser.add_argument("--histogram", action="store_true", help="also DNL and INL of the sine")
    options = parser.parse_args(arguments)
    if options.sine and options.cycles is None:
        parser.error("--sine needs --cycles")
    if options.ramp and (options.cycles is not None or options.histogram):
        parser.error("--cycles and --histogram go with --sine")

    try:
        vin, codes = read_codes(table_path(options.ramp or options.sine))
        if options.samples is not None and len(codes) != options.samples:
            raise MeasureError(f"{len(codes)} samples, {options.samples} expected")
        if options.ramp:
            linearity = ramp_linearity(codes)
        else:
            check_coherent(vin, options.cycles)
            result = spectrum(codes, options.cycles)
            linearity = sine_linearity(codes) if options.histogram else None
    except MeasureError as problem:
        sys.exit(f"codes: {problem}")

    if options.sine:
        print(f"sndr_db = {result.sndr_db:.3f}")
        print(f"sfdr_db = {result.sfdr_db:.3f}")
        print(f"enob_bits = {result.enob_bits:.3f}")
        print(f"largest spur in bin {result.spur_bin}")
    if linearity is not None:
        print_linearity(linearity)


if __name__ == "__main__":
    main()

# ----------------------------------------------------------------------------
# model_widths.py  exact code widths of the pipeline model by set
# ----------------------------------------------------------------------------
"""Code widths of the pipeline model's static transfer for many parameter sets.

The testbench tb/model_widths_tb.sv reads a base parameter file and one set a
line, each set replacing the ratio, offset and both thresholds of every stage
and the three flash thresholds. It splits the input span into intervals of
constant stage decisions, and every step is placed to within RESOLUTION of the
model's own decision. The transfer is static (slope 0), so the base file's
noise and aperture skew have no effect.

The intervals tile the span, so the widths of a set add up to the span except
for rounding. The sums over 256 codes in double precision and the 13
significant digits that the testbench prints leave less than 1e-12 V, so
SUM_TOLERANCE is set at the resolution, well above that. Each width is good
to twice RESOLUTION (1e-9 V, 1.6e-7 LSB).

Code 0 runs from the low end of the span to transition 1 and code 255 from
transition 255 to the high end, so their widths depend on the span alone and
are not judged. Each must exceed RESOLUTION, or the span missed transition 1
or 255. A code narrower than RESOLUTION is missing (DNL -1) in linearity().
"""

import subprocess
from pathlib import Path

import numpy as np

from . import codes
from .simulate import ROOT
from .waveform import MeasureError

STAGES = 6
CODES = 256
STAGE_FIELDS = ("ratio", "offset", "threshold_high", "threshold_low")
FLASH_FIELDS = ("threshold_low", "threshold_mid", "threshold_high")
COLUMNS = len(STAGE_FIELDS) * STAGES + len(FLASH_FIELDS)
BINARY = ROOT / "build" / "rtl" / "model_widths_tb.vvp"

RESOLUTION = 1e-9
SUM_TOLERANCE = 1e-9


# ------------------------------------------------------------------ sets

def column_names():
    """Parameter keys of the 27 set columns, in the testbench's order."""
    names = [f"stage{stage}.{field}" for field in STAGE_FIELDS for stage in range(1, STAGES + 1)]
    return names + [f"flash.{field}" for field in FLASH_FIELDS]


def set_row(ratios, offsets, highs, lows, flash):
    """One set: six stage ratios, offsets in V, high and low threshold errors
    in V, and the flash's low, mid and high threshold errors in V."""
    groups = {"ratios": ratios, "offsets": offsets, "highs": highs, "lows": lows}
    row = []
    for name, values in groups.items():
        values = [float(value) for value in values]
        if len(values) != STAGES:
            raise MeasureError(f"{len(values)} {name} given, one for each of {STAGES} stages needed")
        row += values
    flash = [float(value) for value in flash]
    if len(flash) != len(FLASH_FIELDS):
        raise MeasureError(f"{len(flash)} flash thresholds given, low, mid and high needed")
    return np.array(row + flash)


def check_sets(sets):
    sets = np.asarray(sets, dtype=float)
    if sets.ndim != 2 or sets.shape[0] == 0 or sets.shape[1] != COLUMNS:
        raise MeasureError(f"sets of shape {sets.shape}, one row of {COLUMNS} columns a set needed")
    if not np.isfinite(sets).all():
        raise MeasureError("a set holds nan or inf")
    return sets


def write_sets(path, sets):
    sets = check_sets(sets)
    np.savetxt(path, sets, fmt="%.12e")
    return len(sets)


# ------------------------------------------------------------------ widths file

def read_widths(path, count, span):
    """count lines of 256 widths in V, each line adding up to span."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no widths written")
    lines = [line.split("#")[0] for line in path.read_text().splitlines()]
    lines = [line for line in lines if line.strip()]
    if len(lines) != count:
        raise MeasureError(f"{path}: {len(lines)} lines of widths for {count} sets")

    widths = np.empty((count, CODES))
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if len(words) != CODES:
            raise MeasureError(f"{path}:{number}: {len(words)} widths, not {CODES}")
        try:
            row = np.array([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: a width is not a number") from None
        if not np.isfinite(row).all():
            raise MeasureError(f"{path}:{number}: nan or inf")
        if (row < 0).any():
            raise MeasureError(f"{path}:{number}: code {int(np.argmin(row))} has a negative width")
        if abs(row.sum() - span) > SUM_TOLERANCE:
            raise MeasureError(f"{path}:{number}: widths add up to {row.sum():.12e} V, "
                               f"the span is {span:.12e} V")
        for code in (0, CODES - 1):
            if row[code] <= RESOLUTION:
                raise MeasureError(f"{path}:{number}: the span does not reach code {code}, "
                                   f"so transitions 1 and 255 are not both inside it")
        widths[number - 1] = row
    return widths


# ------------------------------------------------------------------ runs

def start_run(folder, part, params, low, high):
    """One vvp on the sets file of one part, its output in a log of its own."""
    log = (folder / f"{part}.log").open("w")
    try:
        process = subprocess.Popen(
            ["vvp", "-n", str(BINARY), f"+model_params={params}", f"+sets={part}.sets",
             f"+widths={part}.widths", f"+low={low:.17g}", f"+high={high:.17g}"],
            cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    except OSError as error:
        log.close()
        raise MeasureError(f"vvp does not start: {error}") from None
    return process, log


def finish_run(folder, part, process, log, count):
    status = process.wait()
    log.close()
    text = (folder / f"{part}.log").read_text()
    if status != 0 or "FATAL" in text.upper():
        raise MeasureError(f"model_widths_tb failed on {part} with status {status}: {text.strip()[-300:]}")
    if f"model_widths_tb: {count} sets written" not in text:
        raise MeasureError(f"model_widths_tb wrote no count of {count} sets for {part}: {text.strip()[-300:]}")


def code_widths(folder, label, base_text, sets, low, high, runs=1):
    """Widths in V of codes 0 to 255, one row a set, split over at most runs vvp processes."""
    folder = Path(folder)
    sets = check_sets(sets)
    if not BINARY.is_file():
        raise MeasureError(f"{BINARY} is missing: run make rtl")
    if runs < 1:
        raise MeasureError(f"{runs} runs asked for")
    if not low < high:
        raise MeasureError(f"the span from {low} V to {high} V is empty")

    params = f"{label}.params"
    (folder / params).write_text(base_text)
    parts = [(f"{label}_{index}", chunk) for index, chunk in enumerate(np.array_split(sets, min(runs, len(sets))))]
    for part, chunk in parts:
        write_sets(folder / f"{part}.sets", chunk)
        (folder / f"{part}.widths").unlink(missing_ok=True)

    # All parts are waited for, so that no vvp outlives a failure.
    running = []
    try:
        for part, chunk in parts:
            running.append((part, chunk, *start_run(folder, part, params, low, high)))
    finally:
        problems = []
        for part, chunk, process, log in running:
            try:
                finish_run(folder, part, process, log, len(chunk))
            except MeasureError as error:
                problems.append(str(error))
    if problems:
        raise MeasureError(problems[0])

    return np.vstack([read_widths(folder / f"{part}.widths", len(chunk), high - low) for part, chunk in parts])


# ------------------------------------------------------------------ linearity

def linearity(widths):
    """DNL and INL in LSB by set, as codes.Linearity with the endpoint fit
    over codes 1 to 254. Widths below RESOLUTION count as missing codes."""
    widths = np.asarray(widths, dtype=float)
    if widths.ndim != 2 or widths.shape[1] != CODES:
        raise MeasureError(f"widths of shape {widths.shape}, {CODES} a set needed")
    inner = np.where(widths[:, 1:-1] < RESOLUTION, 0.0, widths[:, 1:-1])
    return [codes.from_widths(row) for row in inner]

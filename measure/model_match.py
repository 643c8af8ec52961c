# ----------------------------------------------------------------------------
# model_match.py  model against the extracted stage-1 residue
# ----------------------------------------------------------------------------
"""Largest difference between the model's stage-1 residue and the
transistors' over the 33 inputs of the residue deck and the inputs at and
next to the stage-1 thresholds.

The model's stage-1 parameters come from this bench's own runs at the
corner, through the model bench's own reading: the forced-decision deck
(capacitor ratio with VREFP - VREFN apart, closed-loop gain factor, offset
and the reference itself) and the OTA loop. Both residues use the D that
the transistor stage chose, so an input at a threshold is judged on its
residue, not its decision.

The settle term that the model takes is still the rest of the gain factor
after the OTA gain. The settle and the memory of the previous residue read
over the amplify phases of the 33-input run (measure/settling.py) are
printed beside it for both stages; the model takes neither.

The 33 inputs hold +-0.200 V, exactly +-Vref/4. A second short residue deck
runs +-0.199 V and +-0.201 V. For each of these inputs the D that the model
would choose at its own thresholds is printed beside the transistors' D.
The model is given no threshold error here, so its D is that of ideal
comparators at +-Vref/4 on the held input, with the model's strict
comparison.
"""

import argparse
import pathlib
import sys

import numpy as np

from . import residue, settling
from .model import (LEAD_IN, lowest_gain_db, parameter_text, read_forced, read_residue, residue_deck, settle_error,
                    vvp)
from .simulate import ROOT, environment, run_all
from .waveform import MeasureError, read_table

INPUTS = 33
VREF = 0.8
WORKERS = 2

# ------------------------------------------------------------------ threshold inputs
# Consecutive levels of a residue deck, the mid-scale lead-in included, are
# kept at least SPACING apart. A spacer level is run, and not judged, where
# two wanted levels would fall closer.
THRESHOLD_INPUTS = (0.199, -0.201, 0.201, -0.199)
SPACING = 0.16
SPACERS = (-0.6, 0.6, -0.4, 0.4)
NEAR = 0.01

# stage-1 threshold errors given to the model, high then low
THRESHOLDS = (0.0, 0.0)


def spaced_levels(wanted, spacing=SPACING):
    """Deck levels holding wanted in its order, with spacers where needed, and the indices of the wanted ones."""
    levels, indices, previous = [], [], 0.0
    for level in wanted:
        if abs(level - previous) < spacing:
            spacer = next((value for value in SPACERS
                           if abs(value - previous) >= spacing and abs(level - value) >= spacing), None)
            if spacer is None:
                raise MeasureError(f"no spacer level fits between {previous:+.3f} V and {level:+.3f} V")
            levels.append(spacer)
        indices.append(len(levels))
        levels.append(level)
        previous = level
    return levels, indices


def model_decision(vin, threshold_high, threshold_low, vref=VREF):
    """The model's D at its own thresholds, with the comparison of its stage equations."""
    return int(vin > vref / 4 + threshold_high) + int(vin > -vref / 4 + threshold_low) - 1


def at_threshold(point, vref=VREF):
    """True for a point whose held input is within NEAR of +-Vref/4."""
    return abs(abs(point[1]) - vref / 4) < NEAR


def stage_parameters(terms, gain_db):
    """Parameter text with stage 1 as measured; the rest ideal, as only stage 1's residue is read."""
    measured = (terms.ratio, 10 ** (gain_db / 20), settle_error(terms.gain_factor, terms.ratio, gain_db),
                terms.offset, *THRESHOLDS)
    ideal = (1, 1e12, 0, 0, 0, 0)
    return parameter_text([measured] + [ideal] * 5, (0, 0, 0), noise=0, skew=0, vref=terms.vref)


def model_residues(folder, parameter_text, points):
    """The model's stage-1 residue at each transistor point's input and D."""
    (folder / "match.params").write_text(parameter_text)
    np.savetxt(folder / "match.inputs", [(point[1], point[2]) for point in points], fmt=["%.12e", "%d"])
    vvp("model_residue_tb", folder, "+model_params=match.params", "+inputs=match.inputs", "+residues=match.residues")
    try:
        table = np.loadtxt(folder / "match.residues", ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"match.residues: {error}") from None
    if table.shape != (len(points), 3):
        raise MeasureError(f"match.residues holds {table.shape} values, {len(points)} rows of 3 expected")
    for row, point in zip(table, points):
        if abs(row[0] - point[1]) > 1e-9 or int(round(row[1])) != point[2]:
            raise MeasureError(f"match.residues row {row} does not answer input {point[1]:+.5f} V, D {point[2]:+d}")
    return table[:, 2]


def largest_difference_mv(transistor, model):
    if len(transistor) == 0 or len(transistor) != len(model):
        raise MeasureError(f"{len(transistor)} transistor residues against {len(model)} from the model")
    return 1e3 * float(np.max(np.abs(np.asarray(model) - np.asarray(transistor))))


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(arguments)
    try:
        decks = ROOT / "benches"
        levels, wanted = spaced_levels(THRESHOLD_INPUTS)

        # the 33-input deck first, as it runs longest
        runs = run_all({
            "residue": {"body": (decks / "residue.sp").read_text()},
            "forced_pairs": {"body": (decks / "forced_pairs.sp").read_text()},
            "thresholds": {"body": residue_deck(levels)},
            "ota_loop": {"body": (decks / "ota_loop.sp").read_text()},
        }, workers=WORKERS)
        judged = read_residue(runs["residue"][0], INPUTS, 3)[0]
        # The settling and memory terms read over the amplify phases of the
        # same run are printed, and no figure of this bench or of the model
        # takes them, so a tail that the reader cannot fit is printed as such
        # instead of stopping the bench.
        try:
            tails = settling.settling_terms(read_table(runs["residue"][0] / "residue.txt", residue.COLUMNS),
                                            INPUTS, 3)
        except MeasureError as error:
            tails = str(error)
        near = read_residue(runs["thresholds"][0], len(levels), LEAD_IN)[0]
        near = [near[index] for index in wanted]
        terms = read_forced(runs["forced_pairs"][0])["stage 1"]
        gain_db = lowest_gain_db(runs["ota_loop"][0], "full")

        folder = pathlib.Path(environment("SIGNOFF_DIR")) / "model"
        folder.mkdir(parents=True, exist_ok=True)
        model = model_residues(folder, stage_parameters(terms, gain_db), judged + near)
        transistor = [point[3] for point in judged + near]
        worst = largest_difference_mv(transistor, model)
        threshold = [(point, value) for point, value in zip(judged, model) if at_threshold(point)]
        threshold += list(zip(near, model[len(judged):]))
        if len(threshold) != 2 + len(THRESHOLD_INPUTS):
            raise MeasureError(f"{len(threshold)} inputs within {NEAR * 1e3:g} mV of +-Vref/4, "
                               f"{2 + len(THRESHOLD_INPUTS)} expected")
    except MeasureError as error:
        sys.exit(f"model_match: {error}")

    print(f"stage 1 parameters: Cs/Cf {terms.ratio:.5f}, VREFP - VREFN {terms.vref:.6f} V, closed-loop gain "
          f"factor {terms.gain_factor:.6f}, OTA gain {gain_db:.2f} dB, output offset {terms.offset * 1e3:+.3f} mV")
    print(f"stage 1 settle term given to the model, the rest of the gain factor after the OTA gain: "
          f"{settle_error(terms.gain_factor, terms.ratio, gain_db):+.3e}")
    if isinstance(tails, str):
        print(f"settle and memory read over the amplify phase: not read, {tails}")
    else:
        for name, found in tails.items():
            for line in found.lines[-3:]:
                print(line)
            print(f"{name}: settle read over the amplify phase {found.settle:+.3e} +- {found.settle_sigma:.3e}, "
                  f"memory mu {found.mu:+.3e} +- {found.mu_sigma:.3e}; the model takes neither")
    for point, value in zip(judged, model):
        print(f"Vin {point[1]:+.5f} V, D {point[2]:+d}: transistors {point[3]:+.5f} V, model {value:+.5f} V, "
              f"difference {(value - point[3]) * 1e3:+.3f} mV")
    for point, value in sorted(threshold, key=lambda pair: pair[0][1]):
        chosen = model_decision(point[1], *THRESHOLDS)
        print(f"threshold input Vin {point[1]:+.7f} V: D transistors {point[2]:+d}, D model {chosen:+d}, "
              f"residue difference {(value - point[3]) * 1e3:+.3f} mV")
    print(f"residue_error_mv = {worst:.4f}")


if __name__ == "__main__":
    main()

# ----------------------------------------------------------------------------
# model_match.py  model against the extracted stage-1 residue
# ----------------------------------------------------------------------------
"""Largest difference between the model's stage-1 residue and the
transistors' over the 33 inputs of the residue deck.

The model's stage-1 parameters come from this bench's own runs at the
corner: the residue at the eight parameter inputs (off the 33-input grid)
and the OTA loop. Both residues use the D that the transistor stage chose,
so an input at a threshold is judged on its residue, not its decision.
"""

import argparse
import pathlib
import sys

import numpy as np

from .model import (LEAD_IN, PARAMETER_INPUTS, fit_stage, lowest_gain_db, parameter_text, read_residue,
                    residue_deck, settle_error, vvp)
from .simulate import ROOT, environment, run_all
from .waveform import MeasureError

INPUTS = 33


def stage_parameters(ratio, gain_factor, offset, gain_db):
    """Parameter text with stage 1 as measured; the rest ideal, as only stage 1's residue is read."""
    measured = (ratio, 10 ** (gain_db / 20), settle_error(gain_factor, ratio, gain_db), offset, 0, 0)
    ideal = (1, 1e12, 0, 0, 0, 0)
    return parameter_text([measured] + [ideal] * 5, (0, 0, 0), noise=0, skew=0)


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
        runs = run_all({
            "residue": {"body": (decks / "residue.sp").read_text()},
            "parameters": {"body": residue_deck(PARAMETER_INPUTS)},
            "ota_loop": {"body": (decks / "ota_loop.sp").read_text()},
        })
        judged = read_residue(runs["residue"][0], INPUTS, 3)[0]
        ratio, gain_factor, offset = fit_stage(read_residue(runs["parameters"][0], len(PARAMETER_INPUTS), LEAD_IN)[0])
        gain_db = lowest_gain_db(runs["ota_loop"][0], "full")
        folder = pathlib.Path(environment("SIGNOFF_DIR")) / "model"
        folder.mkdir(parents=True, exist_ok=True)
        model = model_residues(folder, stage_parameters(ratio, gain_factor, offset, gain_db), judged)
        transistor = [point[3] for point in judged]
        worst = largest_difference_mv(transistor, model)
    except MeasureError as error:
        sys.exit(f"model_match: {error}")

    print(f"stage 1 parameters: Cs/Cf {ratio:.5f}, closed-loop gain factor {gain_factor:.6f}, "
          f"OTA gain {gain_db:.2f} dB, output offset {offset * 1e3:+.3f} mV")
    for point, value in zip(judged, model):
        print(f"Vin {point[1]:+.5f} V, D {point[2]:+d}: transistors {point[3]:+.5f} V, model {value:+.5f} V, "
              f"difference {(value - point[3]) * 1e3:+.3f} mV")
    print(f"residue_error_mv = {worst:.4f}")


if __name__ == "__main__":
    main()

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
import contextlib
import io
import pathlib
import sys

import numpy as np

from . import residue
from .model import LEAD_IN, PARAMETER_INPUTS, VREF, fit_stage, residue_deck, residue_loop_point, settle_error, vvp
from .simulate import ROOT, check_supply, environment, run_all
from .waveform import MeasureError, read_table

INPUTS = 33


def stage_points(folder, count, skip):
    table = read_table(folder / "residue.txt", residue.COLUMNS)
    check_supply(table, "residue")
    with contextlib.redirect_stdout(io.StringIO()):
        return residue.stage(table, "stage 1", ("v(inp)", "v(inn)"), ("v(o1p)", "v(o1n)"), "v(h1)", "v(l1)",
                             "v(p1e)", "v(p2e)", count, skip=skip)


def stage_parameters(ratio, gain_factor, offset, gain_db):
    """Parameter text with stage 1 as measured; the rest ideal, as only stage 1's residue is read."""
    lines = ["vref 0.8", "noise_rms 0", "aperture_skew 0"]
    for stage in range(1, 7):
        if stage == 1:
            values = (ratio, 10 ** (gain_db / 20), settle_error(gain_factor, ratio, gain_db), offset)
        else:
            values = (1, 1e12, 0, 0)
        lines += [f"stage{stage}.ratio {values[0]:.8f}", f"stage{stage}.parasitic 0",
                  f"stage{stage}.gain {values[1]:.6e}", f"stage{stage}.settle {values[2]:.6e}",
                  f"stage{stage}.offset {values[3]:.6e}", f"stage{stage}.threshold_high 0",
                  f"stage{stage}.threshold_low 0"]
    lines += ["flash.threshold_low 0", "flash.threshold_mid 0", "flash.threshold_high 0"]
    return "\n".join(lines) + "\n"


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
        judged = stage_points(runs["residue"][0], INPUTS, 3)
        ratio, gain_factor, offset = fit_stage(stage_points(runs["parameters"][0], len(PARAMETER_INPUTS), LEAD_IN))
        gain_db = min(residue_loop_point(runs["ota_loop"][0], "full", point)
                      for point in ("balanced", "positive", "negative"))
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

# ----------------------------------------------------------------------------
# test_mismatch_mdac.py  MDAC ratio, gain and offset from known stages
# ----------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np
import pytest

from measure import mismatch_mdac
from measure.mismatch_mdac import Conversion, fit, pairs
from measure.waveform import MeasureError
from printed import printed_figures

PERIOD = 100e-9
STEP = 0.5e-9
LEAD = 2
LEVELS = (0.04, 0.12, 0.20, 0.28, 0.36)
SEQUENCE = [(-0.20, 0), (0.36, 1), (0.12, 0), (-0.20, -1), (0.36, 0), (-0.28, 0), (0.20, 0), (-0.12, 0),
            (0.12, 1), (-0.36, -1), (-0.04, -1), (-0.28, -1), (0.20, 1), (-0.04, 0), (0.28, 0), (-0.36, 0),
            (0.28, 1), (0.04, 1), (-0.12, -1), (0.04, 0)]


@dataclass
class Stage:
    ratio: float = 1.0
    factor: float = 1.0
    offset: float = 0.0
    bend: float = 0.0
    dac: float = 1.0

    def residue(self, vin, decision, vref):
        gain = self.factor * (1 + self.ratio)
        linear = gain * (vin + self.offset) - self.dac * self.factor * self.ratio * decision * vref
        return linear + self.bend * linear ** 3


def square(time, rise, fall):
    phase = time % PERIOD
    return np.where((phase >= rise) & (phase < fall), 1.8, 0.0)


def settled(time, start, before, after, ramp_start):
    """A residue that reads before until ramp_start into its window and after from 1.5 ns later."""
    share = np.clip(((time - start) % PERIOD - ramp_start) / 1.5e-9, 0, 1)
    return before + (after - before) * share


def bench(first=Stage(), first_edge=None, half=Stage(), half_edge=None, sequence=SEQUENCE, vref=0.8,
          decisions=None):
    """The deck's table for two stages with forced decisions.

    Each conversion of stage 1 holds its input at the fall of phase 1e (50 ns
    into its cycle) and shows its residue until the fall of phase 2e
    (98.75 ns), settling from the first stage to first_edge between 97 and
    98.5 ns. The half stage holds the same input at the fall of phase 2e and
    shows its residue until the next fall of phase 1e."""
    first_edge = first_edge or first
    half_edge = half_edge or half
    decisions = decisions or [decision for _, decision in sequence]
    levels = [0.0] * LEAD + [level for level, _ in sequence]
    forced = [0] * LEAD + list(decisions)
    cycles = len(levels) + 1
    time = np.arange(0, PERIOD * cycles + 10e-9, STEP)
    cycle = np.minimum((time // PERIOD).astype(int), len(levels) - 1)
    vin = np.array(levels)[cycle]
    decision = np.array(forced)[cycle]

    # stage 1 converts from 50 ns into a cycle to 50 ns into the next
    held = np.clip(((time - 50e-9) // PERIOD).astype(int), 0, len(levels) - 1)
    x, d = np.array(levels)[held], np.array(forced)[held]
    out1 = settled(time, 50e-9, first.residue(x, d, vref), first_edge.residue(x, d, vref), 47e-9)

    # the half stage converts from 99 ns into a cycle to 99 ns into the next
    held = np.clip(((time - 99e-9) // PERIOD).astype(int), 0, len(levels) - 1)
    x, d = np.array(levels)[held], np.array(forced)[held]
    out2 = settled(time, 99e-9, half.residue(x, d, vref), half_edge.residue(x, d, vref), 48e-9)
    half_decision = d

    def logic(value):
        return np.where(value, 1.8, 0.0)

    return {"time": time, "v(vdd)": np.full(time.size, 1.8),
            "v(inp)": 0.85 + vin / 2, "v(inn)": 0.85 - vin / 2,
            "v(o1p)": 0.85 + out1 / 2, "v(o1n)": 0.85 - out1 / 2,
            "v(h1)": logic(decision > 0), "v(l1)": logic(decision >= 0),
            "v(i2p)": 0.85 + vin / 2, "v(i2n)": 0.85 - vin / 2,
            "v(o2p)": 0.85 + out2 / 2, "v(o2n)": 0.85 - out2 / 2,
            "v(h2)": logic(half_decision > 0), "v(l2)": logic(half_decision >= 0),
            "v(vrefp)": np.full(time.size, 0.85 + vref / 2), "v(vrefn)": np.full(time.size, 0.85 - vref / 2),
            "v(p1e)": square(time, 2e-9, 50e-9), "v(p2e)": square(time, 52e-9, 99e-9)}


def figures(table, monkeypatch, capsys, tmp_path, inputs=10):
    return printed_figures(mismatch_mdac, "mismatch_mdac.txt", table, ["--skip", "2", "--inputs", str(inputs)],
                           monkeypatch, capsys, tmp_path)


def conversions(stage=Stage(), sequence=SEQUENCE, vref=0.8):
    return [Conversion(index, level, decision, stage.residue(level, decision, vref), vref)
            for index, (level, decision) in enumerate(sequence)]


# ------------------------------------------------------------------ figures
def test_ideal_stages_read_zero(monkeypatch, capsys, tmp_path):
    printed = figures(bench(), monkeypatch, capsys, tmp_path)
    for name in ("ratio_pct", "half_ratio_pct", "gain_pct", "factor_pct", "offset_mv", "half_offset_mv",
                 "ratio_edge_pct", "half_ratio_edge_pct", "offset_edge_mv", "half_offset_edge_mv"):
        assert printed[name] == pytest.approx(0, abs=1e-6)


def test_known_stages_at_both_instants(monkeypatch, capsys, tmp_path):
    table = bench(first=Stage(ratio=1.004, factor=0.999, offset=-2e-3),
                  first_edge=Stage(ratio=1.004, factor=0.997, offset=-2.5e-3),
                  half=Stage(ratio=0.99, factor=0.998, offset=3e-3),
                  half_edge=Stage(ratio=0.99, factor=1.001, offset=1e-3))
    printed = figures(table, monkeypatch, capsys, tmp_path)
    assert printed["ratio_pct"] == pytest.approx(100 * (0.999 * 1.004 - 1), abs=1e-6)
    assert printed["gain_pct"] == pytest.approx(100 * (0.999 * 2.004 / 2 - 1), abs=1e-6)
    assert printed["factor_pct"] == pytest.approx(-0.1, abs=1e-6)
    assert printed["offset_mv"] == pytest.approx(-2.0, abs=1e-6)
    assert printed["ratio_edge_pct"] == pytest.approx(100 * (0.997 * 1.004 - 1), abs=1e-6)
    assert printed["factor_edge_pct"] == pytest.approx(-0.3, abs=1e-6)
    assert printed["offset_edge_mv"] == pytest.approx(-2.5, abs=1e-6)
    assert printed["half_ratio_pct"] == pytest.approx(100 * (0.998 * 0.99 - 1), abs=1e-6)
    assert printed["half_gain_pct"] == pytest.approx(100 * (0.998 * 1.99 / 2 - 1), abs=1e-6)
    assert printed["half_offset_mv"] == pytest.approx(3.0, abs=1e-6)
    assert printed["half_ratio_edge_pct"] == pytest.approx(100 * (1.001 * 0.99 - 1), abs=1e-6)
    assert printed["half_offset_edge_mv"] == pytest.approx(1.0, abs=1e-6)


def test_reference_error_is_not_a_ratio_error(monkeypatch, capsys, tmp_path):
    printed = figures(bench(first=Stage(ratio=1.002), vref=0.796), monkeypatch, capsys, tmp_path)
    assert printed["ratio_pct"] == pytest.approx(0.2, abs=1e-6)
    assert printed["reference_pct"] == pytest.approx(-0.5, abs=1e-6)
    assert printed["half_reference_pct"] == pytest.approx(-0.5, abs=1e-6)


def test_unequal_steps_in_both_orders():
    stage = Stage(bend=0.02)
    forward = fit(conversions(stage))
    backward = fit(conversions(stage, SEQUENCE[::-1]))
    assert len({round(value, 9) for _, value in forward.steps}) > 1
    assert forward.ratio_pct == pytest.approx(backward.ratio_pct, abs=1e-9)
    assert forward.gain_pct == pytest.approx(backward.gain_pct, abs=1e-9)

    # a bend in the output makes each pair's step its own, and the ratio is their mean
    def out(y):
        return y + 0.02 * y ** 3

    inputs = np.array(LEVELS + tuple(-level for level in LEVELS))
    slope = np.polyfit(inputs, out(2 * inputs), 1)[0]
    steps = [np.sign(x) * (out(2 * x) - out(2 * x - 0.8 * np.sign(x))) / 0.8 for x in inputs]
    assert forward.ratio_pct == pytest.approx(100 * (np.mean(steps) - 1), abs=1e-9)
    assert forward.gain_pct == pytest.approx(100 * (slope / 2 - 1), abs=1e-9)
    assert forward.ratio_pct > 0.05


def test_pairs_match_each_input_once():
    found = pairs(conversions())
    assert len(found) == 10
    assert all(abs(zero.vin - signed.vin) < 1e-12 and zero.decision == 0 for zero, signed in found)


# ------------------------------------------------------------------ faults
def test_factor_of_two_in_the_dac_fails():
    with pytest.raises(MeasureError):
        fit(conversions(Stage(dac=2.0)))
    with pytest.raises(MeasureError):
        fit(conversions(Stage(dac=0.5)))


def test_swapped_dac_sign_fails():
    with pytest.raises(MeasureError):
        fit(conversions(Stage(dac=-1.0)))


def test_unit_gain_fails():
    with pytest.raises(MeasureError):
        fit(conversions(Stage(ratio=0.0)))


def test_decision_against_the_input_fails(monkeypatch, capsys, tmp_path):
    decisions = [decision for _, decision in SEQUENCE]
    decisions[1] = -1
    with pytest.raises(SystemExit):
        figures(bench(decisions=decisions), monkeypatch, capsys, tmp_path)


def test_input_outside_region_fails():
    sequence = [(0.45 if level == 0.36 else level, decision) for level, decision in SEQUENCE]
    with pytest.raises(MeasureError):
        fit(conversions(sequence=sequence))


def test_residue_outside_swing_fails():
    with pytest.raises(MeasureError):
        fit(conversions(Stage(offset=0.05)))


def test_unpaired_input_fails():
    sequence = list(SEQUENCE)
    sequence[2] = (0.125, 0)
    with pytest.raises(MeasureError):
        fit(conversions(sequence=sequence))


def test_asymmetric_inputs_fail():
    sequence = [(level + 0.01 if level > 0 else level, decision) for level, decision in SEQUENCE]
    with pytest.raises(MeasureError):
        fit(conversions(sequence=sequence))


def test_missing_table_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        mismatch_mdac.main(["--skip", "2", "--inputs", "10"])


def test_missing_column_fails(monkeypatch, capsys, tmp_path):
    table = bench()
    del table["v(vrefn)"]
    with pytest.raises(SystemExit):
        figures(table, monkeypatch, capsys, tmp_path)


def test_short_run_fails(monkeypatch, capsys, tmp_path):
    with pytest.raises(SystemExit):
        figures(bench(sequence=SEQUENCE[:18]), monkeypatch, capsys, tmp_path)


def test_more_inputs_than_run_fails(monkeypatch, capsys, tmp_path):
    with pytest.raises(SystemExit):
        figures(bench(), monkeypatch, capsys, tmp_path, inputs=11)


def test_garbled_table_fails(monkeypatch, capsys, tmp_path):
    figures(bench(), monkeypatch, capsys, tmp_path)
    path = tmp_path / "mismatch_mdac.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(lines[40].split()[3], "0.8.5", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit):
        mismatch_mdac.main(["--skip", "2", "--inputs", "10"])


def test_swapped_outputs_fail(monkeypatch, capsys, tmp_path):
    table = bench()
    table["v(o1p)"], table["v(o1n)"] = table["v(o1n)"], table["v(o1p)"]
    with pytest.raises(SystemExit):
        figures(table, monkeypatch, capsys, tmp_path)


def test_swapped_strobes_fail(monkeypatch, capsys, tmp_path):
    table = bench()
    table["v(p1e)"], table["v(p2e)"] = table["v(p2e)"], table["v(p1e)"]
    with pytest.raises(SystemExit):
        figures(table, monkeypatch, capsys, tmp_path)


# ------------------------------------------------------------------ input read
def test_kick_at_the_sampling_edge_is_not_read(monkeypatch, capsys, tmp_path):
    table = bench(first=Stage(ratio=1.004, offset=-2e-3))
    kick = (np.abs(table["time"] % PERIOD - 50e-9) < 1e-12) | (np.abs(table["time"] % PERIOD - 99e-9) < 1e-12)
    for name, sign in (("v(inp)", 1), ("v(inn)", -1), ("v(i2p)", 1), ("v(i2n)", -1)):
        table[name] = table[name] + sign * 0.005 * kick
    printed = figures(table, monkeypatch, capsys, tmp_path)
    assert printed["ratio_pct"] == pytest.approx(0.4, abs=1e-6)
    assert printed["gain_pct"] == pytest.approx(0.2, abs=1e-6)
    assert printed["offset_mv"] == pytest.approx(-2.0, abs=1e-6)
    assert printed["half_gain_pct"] == pytest.approx(0.0, abs=1e-6)

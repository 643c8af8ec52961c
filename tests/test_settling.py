# ----------------------------------------------------------------------------
# test_settling.py  residue tails, settle and memory against known stages
# ----------------------------------------------------------------------------
import math
import pathlib

import numpy as np
import pytest

from measure import model_match, settling
from measure.residue import COLUMNS
from measure.waveform import MeasureError

from printed import printed_figures

CASES = pathlib.Path(__file__).parent / "cases"
PERIOD = 100e-9
STEP = 0.1e-9
SKIP = 3
INPUTS = (-0.725, 0.475, -0.275, 0.675, 0.125, -0.575, 0.325, -0.025, 0.575, -0.425, 0.225, -0.125)


# ------------------------------------------------------------------ synthetic residue deck
def strobe(time, rise, fall):
    """1.8 V from rise to fall in each period, with 0.1 ns edges centred on both."""
    phase = np.mod(time, PERIOD)
    up = np.clip((phase - rise) / 0.1e-9 + 0.5, 0, 1)
    down = np.clip((fall - phase) / 0.1e-9 + 0.5, 0, 1)
    return 1.8 * np.minimum(up, down)


def decided(value):
    return 1 if value > 0.2 else (0 if value > -0.2 else -1)


def residue_table(inputs=INPUTS, tau=(8e-9, 5e-9), mu=(0.02, -0.03), noise=0.0, tail="exponential", seed=3):
    """The residue deck's columns for two stages that amplify over 55-95 ns and 105-145 ns of each
    period from a reset output, with their time constants and memory of the previous read residue."""
    levels = [0.0] * SKIP + list(inputs) + [0.0, 0.0]
    time = np.arange(0, PERIOD * len(levels), STEP)
    table = {"time": time, "v(vdd)": np.full_like(time, 1.8),
             "v(p1e)": strobe(time, 5e-9, 45e-9), "v(p2e)": strobe(time, 55e-9, 95e-9)}
    outputs = {stage: np.zeros_like(time) for stage in (1, 2)}
    high = {stage: np.zeros_like(time) for stage in (1, 2)}
    low = {stage: np.zeros_like(time) for stage in (1, 2)}

    # stage 1 samples at 45 ns and amplifies in its own cycle, stage 2 samples
    # at 95 ns and amplifies in the next
    previous = {1: 0.0, 2: 0.0}
    offsets = {1: 1e-3, 2: -2e-3}
    for index, level in enumerate(levels):
        base = index * PERIOD
        for stage, sampled, amplify in ((1, 45e-9, 55e-9), (2, 95e-9, 105e-9)):
            chosen = decided(level)
            final = 2 * level - chosen * 0.8 + offsets[stage] + mu[stage - 1] * previous[stage]
            held = (time >= base + sampled) & (time < base + sampled + PERIOD)
            high[stage][held] = 1.8 * (chosen == 1)
            low[stage][held] = 1.8 * (chosen >= 0)
            level = previous[stage] = shaped(outputs[stage], time, base + amplify, base + amplify + 40e-9,
                                             final, tau[stage - 1], tail)

    generator = np.random.default_rng(seed)
    vin = np.array(levels)[(time // PERIOD).astype(int)]
    for name, value in (("inp", vin), ("o1p", outputs[1]), ("o2p", outputs[2])):
        value = value if name == "inp" else value + generator.normal(0, noise, value.shape)
        table[f"v({name})"] = 0.85 + value / 2
        table[f"v({name[:-1]}n)"] = 0.85 - value / 2
    for stage in (1, 2):
        table[f"v(h{stage})"] = high[stage]
        table[f"v(l{stage})"] = low[stage]
    return {name: table[name] for name in COLUMNS}


def shaped(output, time, start, end, final, tau, tail):
    """Write one amplify phase from a reset output into output; the value 0.5 ns before its end."""
    inside = (time >= start) & (time < end)
    elapsed = time[inside] - start
    if tail == "exponential":
        output[inside] = final * (1 - np.exp(-elapsed / tau))
    else:
        output[inside] = final * elapsed / (end - start)
    read = end - 0.5e-9
    if tail == "exponential":
        return final * (1 - math.exp(-(read - start) / tau))
    return final * (read - start) / (end - start)


# ------------------------------------------------------------------ tail fit
def test_rising_and_falling_tails_give_back_tau_and_final_value():
    time = np.arange(0, 20e-9, 0.25e-9)
    for sign in (1, -1):
        value = 0.3 - sign * 1e-3 * np.exp(-time / 6e-9)
        tail = settling.fit_tail(time, value, time[-1], 0.3)
        assert tail.resolved
        assert tail.tau == pytest.approx(6e-9, rel=1e-4)
        assert tail.final == pytest.approx(0.3, abs=1e-9)
        assert tail.amplitude == pytest.approx(-sign * 1e-3, rel=1e-4)


def test_tail_below_the_noise_is_taken_as_settled():
    generator = np.random.default_rng(5)
    time = np.arange(0, 20e-9, 0.25e-9)
    value = 0.3 + generator.normal(0, 20e-6, time.shape) + 1e-3 * np.exp(-(time + 20e-9) / 1e-9)
    tail = settling.fit_tail(time, value, time[-1], 0.3)
    assert not tail.resolved
    assert tail.final == pytest.approx(0.3, abs=10e-6)
    assert tail.final_sigma == pytest.approx(20e-6, rel=0.3)


def test_tail_that_does_not_decay_fails():
    time = np.arange(0, 20e-9, 0.25e-9)
    with pytest.raises(MeasureError, match="does not decay"):
        settling.fit_tail(time, 0.3 + 1e-3 * time / 20e-9, time[-1], 0.3)
    with pytest.raises(MeasureError, match="does not decay"):
        settling.fit_tail(time, 0.3 + 1e-4 * np.exp(time / 10e-9), time[-1], 0.3)


def test_small_creep_is_kept_apart_and_a_jump_fails():
    time = np.arange(0, 20e-9, 0.25e-9)
    tail = settling.fit_tail(time, 0.3 + 1e-5 * time / 20e-9, time[-1], 0.3)
    assert tail.kind == settling.CREEPING and not tail.resolved
    with pytest.raises(MeasureError, match="does not converge"):
        settling.fit_tail(time, 0.3 + 1e-3 * (time < 0.1e-9), time[-1], 0.3)


def test_creeping_conversion_is_left_out_of_the_settle_term():
    def conversion(step, error, kind=settling.DECAYING):
        tail = settling.Tail(step, 0.0, 1e-8, 1e-6, 1e-7, kind)
        return settling.Conversion(0.0, 0.0, 0, step + error, 0.0, 0.0, tail)

    kept = [conversion(0.4, -4e-5), conversion(-0.2, 2e-5), conversion(0.1, -1e-5)]
    settle, sigma = settling.settle_term(kept)
    assert settle == pytest.approx(1e-4, rel=1e-6) and sigma < 1e-6
    assert settling.settle_term(kept + [conversion(0.3, 0.1, settling.CREEPING)])[0] == pytest.approx(settle)
    with pytest.raises(MeasureError):
        settling.settle_term(kept[:1] + [conversion(0.3, 0.1, settling.CREEPING)])


def test_tail_with_too_few_samples_fails():
    time = np.arange(0, 2e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        settling.fit_tail(time, np.full_like(time, 0.3), time[-1], 0.3)


# ------------------------------------------------------------------ stage figures
def test_known_tau_settle_and_memory_come_back():
    stages = settling.settling_terms(residue_table(), len(INPUTS), SKIP)
    for name, tau, mu in (("stage 1", 8e-9, 0.02), ("stage 2", 5e-9, -0.03)):
        found = stages[name]
        error = math.exp(-39.5e-9 / tau)
        assert found.tau == pytest.approx(tau, rel=1e-3)
        assert found.resolved == len(INPUTS)
        assert found.settle == pytest.approx(error, rel=1e-3)
        assert not found.settled
        # the reset output reads (1 - error) of every term, memory included
        assert found.mu == pytest.approx((1 - error) * mu, abs=1e-6)
        assert found.mu_sigma < 1e-6
        for conversion in found.conversions:
            assert conversion.error == pytest.approx(-error * conversion.tail.final, abs=1e-8)


def test_memory_sign_is_kept():
    stages = settling.settling_terms(residue_table(mu=(-0.02, 0.03)), len(INPUTS), SKIP)
    assert stages["stage 1"].mu == pytest.approx(-0.02 * (1 - math.exp(-39.5 / 8)), abs=1e-6)
    assert stages["stage 2"].mu == pytest.approx(0.03 * (1 - math.exp(-39.5 / 5)), abs=1e-6)


def test_settled_stage_gives_the_term_with_its_uncertainty():
    stages = settling.settling_terms(residue_table(tau=(1e-9, 1e-9), noise=20e-6), len(INPUTS), SKIP)
    for found in stages.values():
        assert found.resolved == 0 and math.isnan(found.tau)
        assert found.settled
        assert 0 < found.settle_sigma < 1e-4
        assert any("below the fit's noise" in line for line in found.lines)
        assert found.mu == pytest.approx(0.02 if found is stages["stage 1"] else -0.03, abs=5 * found.mu_sigma)


def test_stage_that_ramps_instead_of_settling_fails():
    with pytest.raises(MeasureError, match="does not decay"):
        settling.settling_terms(residue_table(tail="ramp"), len(INPUTS), SKIP)


def test_too_few_conversions_fail():
    with pytest.raises(MeasureError):
        settling.settling_terms(residue_table(), len(INPUTS) + 2, SKIP)
    with pytest.raises(MeasureError, match="at least"):
        settling.settling_terms(residue_table(inputs=INPUTS[:4]), 4, SKIP)


def test_printed_figures(tmp_path, monkeypatch, capsys):
    figures = printed_figures(settling, "residue.txt", residue_table(), ["--skip", "3", "--inputs", "12"],
                              monkeypatch, capsys, tmp_path)
    assert figures["tau_ns_1"] == pytest.approx(8, rel=1e-3)
    assert figures["settle_2"] == pytest.approx(math.exp(-39.5 / 5), rel=1e-3)


@pytest.mark.parametrize("case", ["settling_garbled.txt", "settling_no_stage2.txt"])
def test_garbled_table_fails(case, tmp_path, monkeypatch):
    (tmp_path / "residue.txt").write_text((CASES / case).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        settling.main(["--skip", "3", "--inputs", "12"])
    assert stop.value.code not in (0, None)


# ------------------------------------------------------------------ threshold inputs of the model match
def test_threshold_levels_are_spaced():
    for wanted in ((0.199, 0.201, -0.199, -0.201), (0.199, 0.201), (-0.201, -0.199, 0.05)):
        levels, judged = model_match.spaced_levels(wanted)
        sequence = [0.0] + list(levels)
        assert min(abs(b - a) for a, b in zip(sequence, sequence[1:])) >= model_match.SPACING - 1e-12
        assert sorted(levels[index] for index in judged) == sorted(wanted)
        assert max(abs(level) for level in levels) <= 0.8


def test_model_decision_at_its_thresholds():
    assert [model_match.model_decision(vin, 0, 0) for vin in (-0.201, -0.199, 0.199, 0.201)] == [-1, 0, 0, 1]
    # exactly at a threshold the model's comparison is strict
    assert model_match.model_decision(0.2, 0, 0) == 0 and model_match.model_decision(-0.2, 0, 0) == -1
    assert model_match.model_decision(0.199, -2e-3, 0) == 1
    assert model_match.model_decision(-0.199, 0, 2e-3) == -1


def test_threshold_points_are_picked_by_their_held_input():
    points = [(0.0, vin, 0, 0.0, 0.0, 0.0) for vin in (-0.25, -0.2001, -0.15, 0.1999, 0.25)]
    assert [point[1] for point in points if model_match.at_threshold(point)] == [-0.2001, 0.1999]

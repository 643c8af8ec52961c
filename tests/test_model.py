# ----------------------------------------------------------------------------
# test_model.py  model parameters, deck set-up and model match
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from measure import model, model_match, simulate
from measure.trip_points import Trip
from measure.waveform import MeasureError


# ------------------------------------------------------------------ residue fit
def points(ratio, factor, offset, inputs):
    """(start, vin, D, vout, error) points of a stage with the model's equation."""
    found = []
    for index, vin in enumerate(inputs):
        chosen = 1 if vin > 0.2 else (-1 if vin < -0.2 else 0)
        vout = factor * ((1 + ratio) * vin - chosen * ratio * 0.8) + offset
        found.append((index * 1e-7, vin, chosen, vout, 0.0))
    return found


def test_fit_gives_back_ratio_factor_and_offset():
    ratio, factor, offset = model.fit_stage(points(1.004, 0.9993, 1.5e-3, model.PARAMETER_INPUTS))
    assert ratio == pytest.approx(1.004, abs=1e-9)
    assert factor == pytest.approx(0.9993, abs=1e-9)
    assert offset == pytest.approx(1.5e-3, abs=1e-12)


def test_fit_tells_ratio_from_gain():
    # a ratio below 1 and a gain factor above it, both ways round
    low = model.fit_stage(points(0.99, 1.0, 0.0, model.PARAMETER_INPUTS))
    high = model.fit_stage(points(1.0, 0.99, 0.0, model.PARAMETER_INPUTS))
    assert low[0] == pytest.approx(0.99) and low[1] == pytest.approx(1.0)
    assert high[0] == pytest.approx(1.0) and high[1] == pytest.approx(0.99)


def test_fit_needs_every_decision():
    with pytest.raises(MeasureError, match="not all"):
        model.fit_stage(points(1.0, 1.0, 0.0, [-0.1, 0.0, 0.1]))


def test_parameter_inputs_reach_every_decision_of_both_stages():
    first = {1 if vin > 0.2 else (-1 if vin < -0.2 else 0) for vin in model.PARAMETER_INPUTS}
    residues = [2 * vin - (1 if vin > 0.2 else (-1 if vin < -0.2 else 0)) * 0.8 for vin in model.PARAMETER_INPUTS]
    second = {1 if value > 0.2 else (-1 if value < -0.2 else 0) for value in residues}
    assert first == second == {-1, 0, 1}
    grid = np.round(np.arange(-0.8, 0.801, 0.05), 4)
    assert not set(np.round(model.PARAMETER_INPUTS, 4)) & set(grid)


def test_settle_error_is_the_rest_of_the_gain_factor():
    # 80 dB and a ratio of 1: the gain alone costs 2e-4
    factor = (1 - 1e-3) / (1 + 2 / 1e4)
    assert model.settle_error(factor, 1.0, 80) == pytest.approx(1e-3, abs=1e-12)
    assert model.settle_error(1 / (1 + 2 / 1e4), 1.0, 80) == pytest.approx(0, abs=1e-12)


# ------------------------------------------------------------------ residue deck
def test_residue_deck_replaces_both_inputs_and_the_stop_time():
    text = model.residue_deck([0.1, -0.3])
    assert "{t0+3*per+5n} 0.9000" in text and "{t0+4*per+5n} 0.7000" in text
    assert "{t0+3*per+5n} 0.8000" in text and "{t0+4*per+5n} 1.0000" in text
    assert ".tran 0.5n {6.3*per}" in text
    assert "1.250 {t0+9*per+5n} 0.750" not in text
    assert text.count(" pwl(") == 2


# ------------------------------------------------------------------ thresholds and skew
def measured(errors=None):
    names = ("stage 1 H", "stage 1 L", "stage 2 H", "stage 2 L", "half stage H", "half stage L",
             "flash F1", "flash F2", "flash F3")
    return {
        "fits": {"stage 1": (1.002, 0.999, 1e-3), "half stage": (0.997, 0.998, -2e-3)},
        "gains": {"stage 1": 90.0, "half stage": 80.0},
        "errors": errors or dict(zip(names, (0.004, -0.006, 0.005, -0.001, -0.002, 0.003, 0.001, -0.001, 0.002))),
        "skew": -0.4e-9, "noise": 2.5e-4,
    }


def test_three_sigma_widens_each_error_on_its_own_side():
    offsets = model.three_sigma_offsets(measured(), 0.005)
    assert offsets[(1, "H")] == pytest.approx(0.015)
    assert offsets[(1, "L")] == pytest.approx(-0.015)
    assert offsets[(2, "H")] == pytest.approx(0.015)
    assert offsets[(3, "H")] == pytest.approx(-0.015)
    assert offsets[(6, "L")] == pytest.approx(0.015)
    assert offsets[(7, "mid")] == pytest.approx(-0.015)


def test_parameter_text_holds_every_key_once():
    text = model.parameters(measured(), model.three_sigma_offsets(measured(), 0.005))
    keys = [line.split()[0] for line in text.splitlines()]
    assert len(keys) == len(set(keys)) == 3 + 6 * 7 + 3
    values = dict(line.split() for line in text.splitlines())
    assert float(values["stage1.ratio"]) == pytest.approx(1.002)
    assert float(values["stage4.ratio"]) == pytest.approx(0.997)
    assert float(values["stage1.threshold_high"]) == pytest.approx(0.019)
    assert float(values["stage2.threshold_high"]) == pytest.approx(0.020)
    assert float(values["stage2.threshold_low"]) == pytest.approx(-0.016)
    assert float(values["stage3.threshold_low"]) == pytest.approx(0.018)
    assert float(values["stage6.threshold_high"]) == pytest.approx(-0.017)
    assert float(values["stage1.gain"]) == pytest.approx(10 ** 4.5, rel=1e-5)
    assert float(values["aperture_skew"]) == pytest.approx(-0.4e-9)
    assert float(model.parameters(measured(), noise=False).split("\n")[1].split()[1]) == 0


def test_trip_positions_of_the_stages():
    assert [model.trip_position(stage) for stage in range(1, 7)] == [
        "stage 1", "stage 2", "half stage", "half stage", "half stage", "half stage"]
    with pytest.raises(MeasureError):
        model.trip_position(7)


class Instant:
    def __init__(self, comparator, mdac):
        self.comparator, self.mdac = comparator, mdac


@pytest.mark.parametrize("order", [1, -1])
def test_signed_skew_keeps_the_largest_and_its_sign(order):
    groups = [Instant(Trip(0.1e-9, 0.3e-9), 0.0), Instant(Trip(-0.6e-9, -0.4e-9), 0.1e-9)]
    instants = dict(enumerate(groups[::order]))
    assert model.signed_skew(instants) == pytest.approx(-0.6e-9)


# ------------------------------------------------------------------ model inputs
def test_sine_is_coherent_and_its_slope_is_the_derivative():
    vin, slope = model.sine_inputs()
    spectrum = np.abs(np.fft.rfft(vin))
    assert np.argmax(spectrum) == model.SINE_CYCLES
    step = 1 / model.SAMPLE_RATE
    assert slope[0] == pytest.approx(model.SINE_AMPLITUDE * 2 * math.pi * model.SINE_CYCLES / model.SINE_SAMPLES / step)


def test_ramp_covers_every_code_densely():
    vin, slope = model.ramp_inputs()
    assert vin[0] < -0.8 and vin[-1] > 0.8 and not slope.any()
    assert len(vin) / 256 >= 64


# ------------------------------------------------------------------ model match
@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_in_both_orders(order):
    transistor = np.array([0.100, -0.200, 0.300])[::order]
    modelled = np.array([0.1005, -0.2030, 0.3010])[::order]
    assert model_match.largest_difference_mv(transistor, modelled) == pytest.approx(3.0)


def test_largest_difference_needs_equal_lengths():
    with pytest.raises(MeasureError):
        model_match.largest_difference_mv([0.1, 0.2], [0.1])
    with pytest.raises(MeasureError):
        model_match.largest_difference_mv([], [])


def test_match_parameters_hold_stage_one_only():
    values = dict(line.split() for line in model_match.stage_parameters(1.01, 0.999, 2e-3, 80).splitlines())
    assert float(values["stage1.ratio"]) == pytest.approx(1.01)
    assert float(values["stage1.offset"]) == pytest.approx(2e-3)
    assert float(values["stage2.ratio"]) == 1 and float(values["stage2.settle"]) == 0


# ------------------------------------------------------------------ deck set-up
def test_deck_text_puts_the_corner_after_the_deck_defaults():
    body = "title line\n.param vdd = 1.8\n.include $ROOT/cells/x.spice\n.control\nrun\n.endc\n.end\n"
    lines = simulate.deck_text(body, "* header\n.param vdd=1.7\n", "/tmp/cells.spice").splitlines()
    assert lines[0] == "title line"
    assert f".include {simulate.ROOT}/cells/x.spice" in lines
    # the last .param wins in ngspice, so the corner's supply must follow the default
    assert lines.index(".param vdd=1.7") > lines.index(".param vdd = 1.8")
    assert lines.index(".param vdd=1.7") < lines.index(".control")
    assert lines.index(".include /tmp/cells.spice") < lines.index(".control")


def test_deck_text_without_control_goes_before_end():
    lines = simulate.deck_text("title\n.param vdd = 1.8\n.end\n", "* header\n", "cells.spice").splitlines()
    assert lines.index("* header") < lines.index(".end")
    with pytest.raises(MeasureError):
        simulate.deck_text("title\nR1 a 0 1k\n", "* header\n", "cells.spice")


def test_deck_without_a_title_fails():
    with pytest.raises(MeasureError):
        simulate.deck_text("* comment first\n.end\n", "", "cells.spice")


def test_sparse_header_drops_klu_only(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1 reltol=1e-4 klu\n.temp 25\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert ".option seed=1 reltol=1e-4\n" in simulate.header_text(sparse=True)
    assert "klu" in simulate.header_text()


def test_printed_reads_one_value():
    assert simulate.printed("a = 1\noutput_noise_full_uv = 432.9\n", "output_noise_full_uv") == 432.9
    with pytest.raises(MeasureError):
        simulate.printed("x = 1\n", "output_noise_full_uv")
    with pytest.raises(MeasureError):
        simulate.printed("output_noise_full_uv = \n", "output_noise_full_uv")
    with pytest.raises(MeasureError):
        simulate.printed("y = 1\ny = 2\n", "y")


def test_run_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="signoff"):
        simulate.run("deck", "title\n.end\n")


def test_supply_check_refuses_a_run_at_another_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.7")
    simulate.check_supply({"v(vdd)": np.array([0.0, 1.7])}, "deck")
    with pytest.raises(MeasureError, match="1.8000 V"):
        simulate.check_supply({"v(vdd)": np.array([0.0, 1.8])}, "deck")

# ----------------------------------------------------------------------------
# test_model.py  model parameters, deck set-up and model match
# ----------------------------------------------------------------------------
import itertools
import math
import subprocess

import numpy as np
import pytest

from measure import model, model_match, model_widths, simulate
from measure.spreads import StageTerms
from measure.trip_points import Trip
from measure.waveform import MeasureError


# ------------------------------------------------------------------ settle term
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
        "terms": {"stage 1": StageTerms(step=1.002 * 0.999, ratio=1.002, gain_factor=0.999, offset=1e-3, vref=0.79),
                  "half stage": StageTerms(step=0.997 * 0.998, ratio=0.997, gain_factor=0.998, offset=-2e-3,
                                           vref=0.79)},
        "gains": {"stage 1": 90.0, "half stage": 80.0},
        "errors": errors or dict(zip(names, (0.004, -0.006, 0.005, -0.001, -0.002, 0.003, 0.001, -0.001, 0.002))),
        "skew": -0.4e-9, "noise": 2.5e-4, "vref": 0.79,
        "spreads": {"comparator_mv": 5.0, "ratio_pct": {"stage 1": 0.05, "half stage": 0.08},
                    "offset_mv": {"stage 1": (0.2, 1.0), "half stage": (-0.3, 4.0)}},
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
    text = model.parameters(measured(), {"comparator": model.three_sigma_offsets(measured(), 0.005)})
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
    assert float(values["vref"]) == pytest.approx(0.79)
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


# ------------------------------------------------------------------ 3-sigma corners
@pytest.mark.parametrize("signs", [(1, -1, 1, -1, 1), (-1, 1, -1, 1, -1)])
def test_corner_shifts_take_each_spread_with_its_sign(signs):
    shifts = model.corner_shifts(measured(), signs)
    assert shifts["ratio"][1] == pytest.approx(signs[0] * 3 * 0.0005)
    assert shifts["ratio"][2] == pytest.approx(signs[1] * 3 * 0.0008)
    assert [shifts["ratio"][stage] for stage in range(3, 7)] == pytest.approx([signs[2] * 3 * 0.0008] * 4)
    assert shifts["offset"][1] == pytest.approx(signs[3] * 3e-3)
    assert [shifts["offset"][stage] for stage in range(2, 7)] == pytest.approx([signs[4] * 12e-3] * 5)
    assert shifts["comparator"][(1, "H")] == pytest.approx(0.015)
    assert shifts["comparator"][(1, "L")] == pytest.approx(-0.015)


def test_shifts_reach_the_parameters():
    shifts = {"ratio": {1: 0.001, 4: -0.002}, "offset": {1: 0.002, 5: -0.001}, "comparator": {(2, "L"): 0.01}}
    stages, flash = model.stage_values(measured(), shifts)
    assert stages[0][0] == pytest.approx(1.002 * 1.001)
    assert stages[3][0] == pytest.approx(0.997 * 0.998)
    assert stages[1][0] == pytest.approx(0.997)
    assert stages[0][3] == pytest.approx(1e-3 + 0.002 * 0.999 * 2.002)
    assert stages[4][3] == pytest.approx(-2e-3 - 0.001 * 0.998 * 1.997)
    assert stages[1][5] == pytest.approx(-0.001 + 0.01)
    assert flash == pytest.approx([0.001, -0.001, 0.002])


def test_every_corner_is_taken_once():
    assert len(model.CORNER_FACTORS) == 5
    labels = {model.corner_label(signs) for signs in itertools.product((1, -1), repeat=5)}
    assert len(labels) == 32


def test_widths_linearity_gives_one_figure_a_set_and_follows_the_ratio(tmp_path, monkeypatch):
    output = tmp_path / "model_widths_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", "model_widths_tb", "-o", str(output),
                            str(simulate.ROOT / "rtl" / "clockpipe_model_pkg.sv"),
                            str(simulate.ROOT / "tb" / "model_widths_tb.sv")], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    monkeypatch.setattr(model_widths, "BINARY", output)
    shifts = [{}, {"ratio": {1: 0.01}}, {}]
    found = model.widths_linearity(measured(), tmp_path, "test", shifts)
    assert len(found) == 3
    assert found[0].dnl_lsb == pytest.approx(found[2].dnl_lsb)
    # a 1 % stage-1 ratio error moves its transitions by 4 mV, 0.64 LSB
    assert found[1].dnl_lsb > found[0].dnl_lsb + 0.4


def test_monte_carlo_draws_are_seeded_and_follow_the_spreads():
    first = model.monte_carlo_shifts(measured(), np.random.default_rng(3))
    again = model.monte_carlo_shifts(measured(), np.random.default_rng(3))
    assert first["ratio"] == again["ratio"] and first["comparator"] == again["comparator"]
    generator = np.random.default_rng(5)
    draws = [model.monte_carlo_shifts(measured(), generator) for _ in range(4000)]
    assert np.std([draw["ratio"][1] for draw in draws]) == pytest.approx(0.0005, rel=0.05)
    assert np.std([draw["ratio"][3] for draw in draws]) == pytest.approx(0.0008, rel=0.05)
    assert np.std([draw["offset"][2] for draw in draws]) == pytest.approx(0.004, rel=0.05)
    assert np.std([draw["comparator"][(7, "mid")] for draw in draws]) == pytest.approx(0.005, rel=0.05)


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
    terms = StageTerms(step=1.01 * 0.999, ratio=1.01, gain_factor=0.999, offset=2e-3, vref=0.7988)
    values = dict(line.split() for line in model_match.stage_parameters(terms, 80).splitlines())
    assert float(values["stage1.ratio"]) == pytest.approx(1.01)
    assert float(values["stage1.offset"]) == pytest.approx(2e-3)
    # the reference that the forced-decision deck read, not the nominal 0.8 V
    assert float(values["vref"]) == pytest.approx(0.7988)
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

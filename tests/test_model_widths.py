# ----------------------------------------------------------------------------
# test_model_widths.py  exact code widths of the pipeline model
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import model, model_widths
from measure.model_widths import (CODES, RESOLUTION, code_widths, column_names, finish_run, linearity,
                                  read_widths, set_row, start_run)
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
IDEAL = (CASES / "model_ideal.params").read_text()
BASE = (CASES / "model_widths_base.params").read_text()

VREF = 0.8
LSB = VREF / 128
LOW = -VREF - 2 * LSB
HIGH = VREF + 2 * LSB
FIRST_TRANSITION = -VREF + LSB
GOOD_SPAN = 1.6125


# ------------------------------------------------------------------ helpers

@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    """The testbench built from the current sources, which must compile without a warning."""
    output = tmp_path_factory.mktemp("vvp") / "model_widths_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_widths_tb", "-o", str(output),
                            str(ROOT / "rtl" / "clockpipe_model_pkg.sv"), str(ROOT / "tb" / "model_widths_tb.sv")],
                           capture_output=True, text=True)
    assert built.returncode == 0 and not (built.stdout + built.stderr).strip(), built.stdout + built.stderr
    return output


@pytest.fixture(autouse=True)
def fresh_binary(binary, monkeypatch):
    monkeypatch.setattr(model_widths, "BINARY", binary)


def one_set(ratios=None, offsets=None, highs=None, lows=None, flash=(0.0, 0.0, 0.0)):
    """Ideal set with the given stages changed, for example highs={1: 0.25}."""
    fields = {"ratios": [1.0] * 6, "offsets": [0.0] * 6, "highs": [0.0] * 6, "lows": [0.0] * 6}
    for name, changes in (("ratios", ratios), ("offsets", offsets), ("highs", highs), ("lows", lows)):
        for stage, value in (changes or {}).items():
            fields[name][stage - 1] = value
    return set_row(**fields, flash=flash)


def with_values(text, values):
    for key, value in values.items():
        text, count = re.subn(rf"^{re.escape(key)}\s+\S+$", f"{key} {value:.12e}", text, flags=re.MULTILINE)
        assert count == 1, key
    return text


# ------------------------------------------------------------------ known answers

def test_ideal_parameters_give_one_lsb_a_code(tmp_path):
    widths = code_widths(tmp_path, "ideal", IDEAL, [one_set()], LOW, HIGH)
    assert widths.shape == (1, CODES)
    np.testing.assert_allclose(widths[0, 1:-1], LSB, rtol=0, atol=1e-9)
    assert widths[0, 0] == pytest.approx(FIRST_TRANSITION - LOW, abs=1e-9)
    assert widths[0, -1] == pytest.approx(HIGH - (VREF - LSB), abs=1e-9)

    [result] = linearity(widths)
    assert result.dnl_lsb < 1e-4 and result.inl_lsb < 1e-4
    assert result.missing == []


@pytest.mark.parametrize("changes", [{"highs": {1: 0.1}}, {"highs": {1: -0.15}},
                                     {"lows": {1: 0.15}}, {"lows": {1: -0.1}}])
def test_stage1_threshold_inside_the_redundancy_keeps_the_widths(tmp_path, changes):
    sets = [one_set(), one_set(**changes)]
    ideal, moved = code_widths(tmp_path, "moved", IDEAL, sets, LOW, HIGH)
    np.testing.assert_allclose(moved, ideal, rtol=0, atol=1e-8)


@pytest.mark.parametrize("error", [0.01, -0.01])
def test_stage1_ratio_error_widens_and_narrows_the_codes_at_its_trips(tmp_path, error):
    # With ratio 1 + e the stage-1 residue steps by (1 + e) vref at each trip
    # instead of vref, which adds 0.8 e / (2 + e) V (about 0.4 V x e) of input
    # to the two codes at each trip. In steps of vref / (64 (2 + e)) every
    # other code is 1 wide. The d = 0 side of a trip ends 16 e beyond the code
    # edge there and the outer side begins 48 e before it, so for e > 0 the
    # inner codes (96, 159) gain 48 e and the outer ones (95, 160) 16 e, and
    # for e < 0 the inner codes lose 16 |e| and the outer ones 48 |e|.
    # Transitions 1 and 255 lie 254 + 128 e steps apart, which sets the
    # endpoint fit.
    step = VREF / (64 * (2 + error))
    inner, outer = (1 + 48 * error, 1 + 16 * error) if error > 0 else (1 + 16 * error, 1 + 48 * error)
    expected = np.ones(CODES - 2)
    for code in (96, 159):
        expected[code - 1] = inner
    for code in (95, 160):
        expected[code - 1] = outer
    mean = 1 + 128 * error / 254
    dnl = expected / mean - 1

    widths = code_widths(tmp_path, "ratio", IDEAL, [one_set(ratios={1: 1 + error})], LOW, HIGH)
    np.testing.assert_allclose(widths[0, 1:-1], expected * step, rtol=0, atol=1e-8)

    [result] = linearity(widths)
    np.testing.assert_allclose(result.dnl[1:-1], dnl, rtol=0, atol=1e-6)
    np.testing.assert_allclose(result.inl[1:-1], np.cumsum(dnl), rtol=0, atol=1e-5)
    worst_codes = (96, 159) if error > 0 else (95, 160)
    worst = (1 + 48 * error) / mean - 1
    assert result.dnl_code in worst_codes
    assert result.dnl_signed == pytest.approx(worst, abs=1e-6)
    assert worst == pytest.approx(0.4726 if error > 0 else -0.4774, abs=1e-4)
    assert result.missing == []


@pytest.mark.parametrize("changes, wide, missing", [
    ({"highs": {1: 0.25}}, 191, list(range(192, 200))),
    ({"lows": {1: -0.25}}, 64, list(range(56, 64))),
])
def test_threshold_beyond_the_redundancy_loses_codes(tmp_path, changes, wide, missing):
    # The trip at +-0.45 V lets the d = 0 residue reach +-0.9 V, so the back
    # end sits at its end code for 0.05 V of input. The eight codes that the
    # other side of the trip would have started with are never produced.
    widths = code_widths(tmp_path, "lost", IDEAL, [one_set(**changes)], LOW, HIGH)
    assert widths[0, wide] == pytest.approx(9 * LSB, abs=1e-8)

    [result] = linearity(widths)
    assert result.missing == missing
    np.testing.assert_allclose(result.dnl[missing], -1, rtol=0, atol=1e-9)
    assert result.dnl_code == wide
    assert result.dnl_signed == pytest.approx(8, abs=1e-5)


def test_parallel_runs_keep_the_order_of_the_sets(tmp_path):
    sets = [one_set(ratios={1: 1.01}), one_set(), one_set(highs={1: 0.25})]
    single = code_widths(tmp_path, "single", IDEAL, sets, LOW, HIGH)
    split = code_widths(tmp_path, "split", IDEAL, sets, LOW, HIGH, runs=5)
    np.testing.assert_array_equal(split, single)
    assert sorted(path.name for path in tmp_path.glob("split_*.sets")) == [f"split_{index}.sets" for index in range(3)]
    assert not np.allclose(single[0], single[1])


# ------------------------------------------------------------------ against the model's ramp

def test_widths_agree_with_a_ramp_through_the_model(tmp_path):
    # Ratios below 1 and finite gain keep the transfer monotonic, so that
    # every code is one interval and each point's code follows from the edges.
    generator = np.random.default_rng(7)
    row = set_row(ratios=1 - generator.uniform(0.002, 0.015, 6),
                  offsets=generator.uniform(-3e-3, 3e-3, 6),
                  highs=generator.uniform(-0.06, 0.06, 6),
                  lows=generator.uniform(-0.06, 0.06, 6),
                  flash=generator.uniform(-0.06, 0.06, 3))
    [widths] = code_widths(tmp_path, "agree", BASE, [row], LOW, HIGH)
    edges = LOW + np.cumsum(widths[:-1])

    # ramp of 1/32 LSB, and points 4 resolutions either side of every edge
    step = LSB / 32
    ramp = np.arange(LOW + step / 2, HIGH, step)
    probes = np.concatenate([edges - 4 * RESOLUTION, edges + 4 * RESOLUTION])
    text = with_values(BASE, dict(zip(column_names(), row)))
    vin = np.concatenate([ramp, probes])
    found = model.convert(tmp_path, "agree_ramp", text, vin, np.zeros_like(vin), 1)
    ramp_codes = found[:len(ramp)]
    assert (np.diff(ramp_codes) >= 0).all()
    assert ramp_codes[0] == 0 and ramp_codes[-1] == CODES - 1

    counts = np.bincount(ramp_codes, minlength=CODES)
    assert np.abs(counts[1:-1] * step - widths[1:-1]).max() <= step

    clear = np.abs(vin[:, None] - edges[None, :]).min(axis=1) > 2 * RESOLUTION
    expected = np.searchsorted(edges, vin, side="right")
    assert clear[len(ramp):].sum() >= 2 * (CODES - 1) - 20
    np.testing.assert_array_equal(found[clear], expected[clear])


# ------------------------------------------------------------------ refused inputs

def test_the_good_widths_file_reads():
    widths = read_widths(CASES / "model_widths_good.widths", 2, GOOD_SPAN)
    assert widths.shape == (2, CODES)
    assert widths[1, 1] == LSB


@pytest.mark.parametrize("name, count, span", [
    ("model_widths_garbled.widths", 2, GOOD_SPAN),
    ("model_widths_short.widths", 2, GOOD_SPAN),
    ("model_widths_good.widths", 3, GOOD_SPAN),
    ("model_widths_good.widths", 2, GOOD_SPAN - 2 * RESOLUTION),
    ("model_widths_absent.widths", 2, GOOD_SPAN),
])
def test_a_bad_widths_file_fails(name, count, span):
    with pytest.raises(MeasureError):
        read_widths(CASES / name, count, span)


def test_a_set_of_26_columns_fails(tmp_path):
    with pytest.raises(MeasureError):
        code_widths(tmp_path, "short", IDEAL, [one_set()[:-1]], LOW, HIGH)
    with pytest.raises(MeasureError):
        one_set(flash=(0.0, 0.0))

    # and in the testbench itself
    shutil.copy(CASES / "model_widths_26_columns.sets", tmp_path / "short.sets")
    (tmp_path / "ideal.params").write_text(IDEAL)
    process, log = start_run(tmp_path, "short", "ideal.params", LOW, HIGH)
    with pytest.raises(MeasureError, match="holds 26 values"):
        finish_run(tmp_path, "short", process, log, 1)


def test_a_missing_binary_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_widths, "BINARY", tmp_path / "model_widths_tb.vvp")
    with pytest.raises(MeasureError, match="make rtl"):
        code_widths(tmp_path, "absent", IDEAL, [one_set()], LOW, HIGH)


@pytest.mark.parametrize("low, high, code", [(LOW, VREF - 2 * LSB, 255), (-VREF + 2 * LSB, HIGH, 0)])
def test_a_span_short_of_an_end_code_fails(tmp_path, low, high, code):
    with pytest.raises(MeasureError, match=f"code {code}"):
        code_widths(tmp_path, "span", IDEAL, [one_set()], low, high)

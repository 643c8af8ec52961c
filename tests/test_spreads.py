# ----------------------------------------------------------------------------
# test_spreads.py  forced-decision terms, comparator draws and statistics
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import spreads
from measure.mismatch_mdac import Conversion
from measure.simulate import ROOT
from measure.waveform import MeasureError


def forced_points(stage, ratio, factor, offset, vref=0.8):
    """Conversions of one stage at the deck's forced decisions, from the MDAC equation."""
    levels = (0.1,) * 6 if stage == "stage 1" else (0.2, 0.6, 0.2, 0.6, 0.2, 0.2)
    found = []
    for index, ((sign, chosen), level) in enumerate(zip(spreads.FORCED[stage], levels)):
        vin = sign * level
        vout = factor * ((1 + ratio) * vin - chosen * ratio * vref) + offset
        found.append(Conversion(start=index * 1e-7, vin=vin, decision=chosen, vout=vout, vref=vref))
    return found


# ------------------------------------------------------------------ forced decisions
@pytest.mark.parametrize("stage", ["stage 1", "half stage"])
def test_terms_give_back_ratio_factor_offset_and_reference(stage):
    terms = spreads.stage_terms(spreads.check_forced(stage, forced_points(stage, 1.004, 0.9993, 1.5e-3, 0.79)))
    assert terms.ratio == pytest.approx(1.004, rel=1e-9)
    assert terms.gain_factor == pytest.approx(0.9993, rel=1e-9)
    assert terms.offset == pytest.approx(1.5e-3, rel=1e-6)
    assert terms.vref == pytest.approx(0.79)
    assert terms.step == pytest.approx(0.9993 * 1.004, rel=1e-9)
    assert terms.offset_in_mv == pytest.approx(1.5 / (0.9993 * 2.004), rel=1e-6)


def test_a_reference_error_is_not_taken_for_a_ratio_error():
    low = spreads.stage_terms(forced_points("stage 1", 1.0, 1.0, 0.0, 0.78))
    high = spreads.stage_terms(forced_points("stage 1", 1.0, 1.0, 0.0, 0.82))
    assert low.ratio == pytest.approx(1.0, abs=1e-9) and high.ratio == pytest.approx(1.0, abs=1e-9)


def test_ratio_and_gain_factor_are_told_apart():
    ratio = spreads.stage_terms(forced_points("stage 1", 0.99, 1.0, 0.0))
    factor = spreads.stage_terms(forced_points("stage 1", 1.0, 0.99, 0.0))
    assert ratio.ratio == pytest.approx(0.99) and ratio.gain_factor == pytest.approx(1.0)
    assert factor.ratio == pytest.approx(1.0) and factor.gain_factor == pytest.approx(0.99)


def test_a_swapped_forced_decision_fails():
    points = forced_points("stage 1", 1.0, 1.0, 0.0)
    points[1], points[3] = points[3], points[1]
    with pytest.raises(MeasureError, match="forces"):
        spreads.check_forced("stage 1", points)


def test_a_missing_conversion_fails():
    with pytest.raises(MeasureError, match="conversions"):
        spreads.check_forced("half stage", forced_points("half stage", 1.0, 1.0, 0.0)[:5])


def test_a_step_of_no_mdac_fails():
    with pytest.raises(MeasureError, match="no flip-around"):
        spreads.stage_terms(forced_points("stage 1", 1.0, 0.4, 0.0))


def test_the_deck_forces_what_the_table_expects():
    text = (ROOT / "benches" / "forced_pairs.sp").read_text()
    assert "wrdata forced_pairs.txt " + " ".join(spreads.COLUMNS[1:]) in " ".join(text.split())


# ------------------------------------------------------------------ comparator draws
def test_comparator_deck_repeats_the_block_and_sets_the_count():
    text = spreads.comparator_deck((ROOT / "benches" / "comparator_draws.sp").read_text(), 3)
    for index in range(3):
        assert f"XC_{index} " in text and f"VPREN_{index} " in text and f"innb_{index} " in text
    assert "XC_3 " not in text and "inna_0 " in text and "innb_0   inna_1" not in text
    assert text.count("let count = 3") == 1 and "let count = 1" not in text
    assert text.count("comparator\n") == 3


def test_comparator_deck_without_markers_fails():
    with pytest.raises(MeasureError, match="markers"):
        spreads.comparator_deck("title\nXC_0 a b comparator\n.end\n", 2)


def test_comparator_offsets_in_order():
    log = "noise\ncomparator 0 offset_mv = 1.5\ncomparator 1 offset_mv = -4.25\n"
    assert spreads.comparator_offsets(log, 2) == pytest.approx([1.5, -4.25])


@pytest.mark.parametrize("log", [
    "comparator 0 offset_mv = 1.5\n",
    "comparator 1 offset_mv = 1.5\ncomparator 0 offset_mv = 2\n",
    "comparator 0 offset_mv = 1.5\ncomparator 1 offset_mv = nan-ish\n",
    "comparator 0 offset_mv = 1.5\ncomparator 1 offset_mv = 99.9\n",
])
def test_missing_garbled_or_clipped_offsets_fail(log):
    with pytest.raises(MeasureError):
        spreads.comparator_offsets(log, 2)


# ------------------------------------------------------------------ statistics
def test_spread_is_the_sample_sigma():
    mean, sigma = spreads.spread([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0])
    assert mean == pytest.approx(4.5) and sigma == pytest.approx(np.std(np.arange(1, 9), ddof=1))


def test_spread_needs_enough_draws():
    with pytest.raises(MeasureError, match="at least"):
        spreads.spread([1.0, 2.0, 3.0])


@pytest.mark.parametrize("mean, sigma, worst", [(1.0, 2.0, 7.0), (-1.0, 2.0, -7.0), (0.0, 1.0, 3.0)])
def test_worst_at_three_sigma_keeps_the_sign(mean, sigma, worst):
    assert spreads.worst_at_three_sigma(mean, sigma) == pytest.approx(worst)

# ----------------------------------------------------------------------------
# test_mismatch_mdac.py  MDAC ratio and offset from known stages
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import mismatch_mdac
from measure.mismatch_mdac import chosen, held_points, inside, line, offset_mv, ratio_pct
from measure.waveform import MeasureError
from printed import printed_figures

PERIOD = 100e-9
STEP = 0.5e-9
INPUTS = [0.0, 0.0, -0.18, 0.09, -0.09]


def square(time, rise, fall):
    phase = time % PERIOD
    return np.where((phase >= rise) & (phase < fall), 1.8, 0.0)


def pipeline(ratio=1.0, offset=0.0, half_ratio=1.0, half_offset=0.0, inputs=INPUTS):
    """Two D = 0 stages with the given Cs/Cf and input-referred offsets.

    Stage 1 holds its input from the fall of phase 1e at 50 ns and shows its
    residue through phase 2. The half stage holds that residue from the fall
    of phase 2e at the cycle's end and shows its own through the next phase 1.
    """
    cycles = len(inputs) + 1
    time = np.arange(0, PERIOD * cycles + 10e-9, STEP)
    cycle = np.minimum((time // PERIOD).astype(int), len(inputs) - 1)
    vin = np.array(inputs)[cycle]
    out1 = (1 + ratio) * (vin + offset)
    previous = np.maximum((time // PERIOD).astype(int) - 1, 0)
    held1 = (1 + ratio) * (np.array(inputs + [inputs[-1]])[previous] + offset)
    out2 = (1 + half_ratio) * (held1 + half_offset)
    return {"time": time, "v(vdd)": np.full(time.size, 1.8),
            "v(inp)": 0.85 + vin / 2, "v(inn)": 0.85 - vin / 2,
            "v(o1p)": 0.85 + out1 / 2, "v(o1n)": 0.85 - out1 / 2,
            "v(o2p)": 0.85 + out2 / 2, "v(o2n)": 0.85 - out2 / 2,
            "v(p1e)": square(time, 2e-9, 50e-9), "v(p2e)": square(time, 52e-9, 99e-9)}


def figures(table, monkeypatch, capsys, tmp_path):
    return printed_figures(mismatch_mdac, "mismatch_mdac.txt", table, ["--skip", "2"], monkeypatch, capsys, tmp_path)


# ------------------------------------------------------------------ figures
def test_ideal_stages_read_zero(monkeypatch, capsys, tmp_path):
    printed = figures(pipeline(), monkeypatch, capsys, tmp_path)
    for name in ("ratio_pct", "half_ratio_pct", "offset_mv", "half_offset_mv"):
        assert printed[name] == pytest.approx(0, abs=1e-6)


def test_known_ratio_and_offset(monkeypatch, capsys, tmp_path):
    table = pipeline(ratio=1.004, offset=-2e-3, half_ratio=0.99, half_offset=3e-3)
    printed = figures(table, monkeypatch, capsys, tmp_path)
    assert printed["ratio_pct"] == pytest.approx(0.4, abs=1e-4)
    assert printed["half_ratio_pct"] == pytest.approx(-1.0, abs=1e-4)
    assert printed["offset_mv"] == pytest.approx(-2.0, abs=1e-4)
    assert printed["half_offset_mv"] == pytest.approx(3.0, abs=1e-4)
    assert printed["output_offset_mv"] == pytest.approx(-2.0 * 2.004, abs=1e-3)


def test_line_and_ratio():
    points = [(0, -0.1, -0.2 + 0.003), (1, 0.1, 0.2 + 0.003)]
    slope, intercept = line(points)
    assert slope == pytest.approx(2.0)
    assert offset_mv(slope, intercept) == pytest.approx(1.5)
    assert ratio_pct(2.001) == pytest.approx(0.1)


def test_point_order_does_not_matter():
    points = [(0, -0.18, -0.3597), (1, 0.09, 0.1803), (2, 0.18, 0.3606)]
    assert line(points) == pytest.approx(line(points[::-1]))


# ------------------------------------------------------------------ faults
def test_swapped_output_fails():
    with pytest.raises(MeasureError):
        ratio_pct(line([(0, -0.1, 0.2), (1, 0.1, -0.2)])[0])


def test_unit_gain_fails():
    with pytest.raises(MeasureError):
        ratio_pct(1.0)


def test_input_outside_region_fails():
    with pytest.raises(MeasureError):
        inside([(0, -0.1, -0.2), (1, 0.25, 0.5)])


def test_too_few_points_fail():
    time = np.arange(0, 300e-9, STEP)
    flat = np.zeros(time.size)
    points = held_points(time, flat, flat, np.array([50e-9, 150e-9]), np.array([99e-9, 199e-9]))
    assert len(chosen(points, 0, 2)) == 2
    with pytest.raises(MeasureError):
        chosen(points, 100e-9, 2)


def test_narrow_span_fails():
    with pytest.raises(MeasureError):
        line([(0, 0.01, 0.02), (1, 0.02, 0.04)])


def test_missing_table_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        mismatch_mdac.main(["--skip", "2"])


def test_missing_column_fails(monkeypatch, capsys, tmp_path):
    table = pipeline()
    del table["v(o2n)"]
    with pytest.raises(SystemExit):
        figures(table, monkeypatch, capsys, tmp_path)


def test_short_run_fails(monkeypatch, capsys, tmp_path):
    with pytest.raises(SystemExit):
        figures(pipeline(inputs=INPUTS[:4]), monkeypatch, capsys, tmp_path)

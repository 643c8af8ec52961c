# ----------------------------------------------------------------------------
# test_residue.py  residue error against known stage outputs
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure.residue import decision, error_pct, judged, residue_points

PERIOD = 100e-9


def stage_run(inputs, error=0.0, flip=False):
    """An ideal stage with its decisions, plus a fixed output error."""
    time = np.arange(0, PERIOD * (len(inputs) + 1), 0.5e-9)
    cycle = np.minimum((time // PERIOD).astype(int), len(inputs) - 1)
    vin = np.array(inputs)[cycle]
    chosen = np.where(vin > 0.2, 1, np.where(vin > -0.2, 0, -1))
    vout = 2 * vin - chosen * 0.8 + error
    high = np.where(chosen == 1, 1.8, 0.0)
    low = np.where(chosen >= 0, 1.8, 0.0)
    if flip:
        vout = -vout
    input_edges = np.arange(len(inputs)) * PERIOD + 49e-9
    output_edges = np.arange(len(inputs)) * PERIOD + 99e-9
    return residue_points(time, vin, vout, high, low, input_edges, output_edges, 0.9)


def test_decision_follows_the_decode():
    assert [decision(1, 1), decision(0, 1), decision(0, 0), decision(1, 0)] == [1, 0, -1, 1]


def test_ideal_stage_has_no_error():
    points = stage_run([-0.7, -0.3, 0.0, 0.1, 0.25, 0.7])
    assert len(points) == 6
    assert [point[2] for point in points] == [-1, -1, 0, 0, 1, 1]
    assert error_pct(points) == pytest.approx(0, abs=1e-9)


def test_known_error_in_percent_of_full_scale():
    points = stage_run([-0.5, 0.5], error=4.8e-3)
    assert error_pct(points) == pytest.approx(0.3, rel=1e-6)


def test_swapped_output_sign_is_caught():
    assert error_pct(stage_run([0.1, 0.3], flip=True)) > 10


def test_worst_is_taken_in_either_order():
    small = (0.0, 0.1, 0, 0.2, 1e-3)
    large = (1.0, 0.3, 1, -0.2, -3e-3)
    assert error_pct([small, large]) == error_pct([large, small]) == pytest.approx(100 * 3e-3 / 1.6)


def test_too_few_points_fail():
    from measure.waveform import MeasureError
    points = stage_run([0.1, 0.2, 0.3])
    assert len(judged(points, 40e-9, 3)) == 3
    with pytest.raises(MeasureError):
        judged(points, 140e-9, 3)
    with pytest.raises(MeasureError):
        error_pct([])


def test_settled_output_reads_no_drift():
    from measure.residue import drift_pct, drift_points
    time = np.arange(0, 200e-9, 0.1e-9)
    vout = np.full_like(time, 0.3)
    points = [(0.0, 0.15, 0, 0.3, 0.0, 99e-9), (100e-9, 0.15, 0, 0.3, 0.0, 199e-9)]
    reads = drift_points(time, vout, np.array([52e-9, 152e-9]), points)
    assert drift_pct(reads) == pytest.approx(0, abs=1e-12)


def test_slow_tail_drift_has_its_size_and_either_sign():
    from measure.residue import drift_pct, drift_points
    time = np.arange(0, 200e-9, 0.01e-9)
    # 1 mV tail from the start of each phase, 10 ns time constant, rising in the first and falling in the second
    start = np.where(time < 100e-9, 52e-9, 152e-9)
    sign = np.where(time < 100e-9, 1.0, -1.0)
    vout = 0.3 - sign * 1e-3 * np.exp(-np.clip(time - start, 0, None) / 10e-9)
    points = [(0.0, 0.15, 0, 0.3, 0.0, 99e-9), (100e-9, 0.15, 0, 0.3, 0.0, 199e-9)]
    reads = drift_points(time, vout, np.array([52e-9, 152e-9]), points)
    expected = 1e-3 * (np.exp(-23.5 / 10) - np.exp(-44 / 10))
    assert [late - mid > 0 for mid, late in reads] == [True, False]
    assert drift_pct(reads) == pytest.approx(100 * expected / 1.6, rel=1e-3)
    assert drift_pct(reads[::-1]) == drift_pct(reads)


def test_drift_needs_a_phase_start():
    from measure.residue import drift_pct, drift_points
    from measure.waveform import MeasureError
    time = np.arange(0, 200e-9, 0.1e-9)
    points = [(0.0, 0.15, 0, 0.3, 0.0, 99e-9)]
    with pytest.raises(MeasureError):
        drift_points(time, np.zeros_like(time), np.array([120e-9]), points)
    with pytest.raises(MeasureError):
        drift_points(time, np.zeros_like(time), np.array([97e-9]), points)
    with pytest.raises(MeasureError):
        drift_pct([])


# ------------------------------------------------------------------ read before the edge

def kicked_run(kick):
    """One stage-1 input of +0.25 V and its residue, with a kick on both from
    the midpoint of each strobe's 0.1 ns fall on."""
    from measure.residue import sampled_instants
    time = np.arange(0, 200e-9, 0.02e-9)
    input_edge, output_edge = 49e-9, 149e-9

    def strobe(edge):
        return np.clip(0.9 - (time - edge) / 0.1e-9 * 1.8, 0, 1.8)

    vin = 0.25 + kick * (time >= input_edge)
    vout = np.where(time < 100e-9, 0.0, -0.3 + 1e-3) + kick * (time >= output_edge)
    high = np.full_like(time, 1.8)
    low = np.full_like(time, 1.8)
    input_edges, output_edges = np.array([input_edge]), np.array([output_edge])
    reads = (sampled_instants(time, strobe(input_edge), input_edges, 0.9),
             sampled_instants(time, strobe(output_edge), output_edges, 0.9))
    return residue_points(time, vin, vout, high, low, input_edges, output_edges, 0.9,
                          input_reads=reads[0], output_reads=reads[1])


def test_kick_at_the_edge_is_not_read():
    for kick in (5e-3, -5e-3):
        points = kicked_run(kick)
        assert points[0][1] == pytest.approx(0.25, abs=1e-9)
        assert points[0][4] == pytest.approx(1e-3, abs=1e-9)


def test_read_instants_are_half_a_nanosecond_early():
    from measure.residue import sampled_instants
    time = np.arange(0, 100e-9, 0.01e-9)
    strobe = np.where(time < 50e-9, 1.8, 0.0)
    assert sampled_instants(time, strobe, np.array([50e-9]), 0.9) == pytest.approx([49.5e-9])


def test_strobe_already_low_before_the_edge_fails():
    from measure.residue import sampled_instants
    from measure.waveform import MeasureError
    time = np.arange(0, 100e-9, 0.01e-9)
    slow = np.clip(1.8 - (time - 49e-9) / 2e-9 * 1.8, 0, 1.8)
    with pytest.raises(MeasureError):
        sampled_instants(time, slow, np.array([50e-9]), 0.9)
    rising = np.where(time < 50e-9, 0.0, 1.8)
    with pytest.raises(MeasureError):
        sampled_instants(time, rising, np.array([50e-9]), 0.9)


def test_one_read_for_each_edge():
    from measure.waveform import MeasureError
    time = np.arange(0, 200e-9, 0.5e-9)
    flat = np.zeros_like(time)
    with pytest.raises(MeasureError):
        residue_points(time, flat, flat, flat, flat, np.array([49e-9, 149e-9]), np.array([99e-9]), 0.9,
                       input_reads=np.array([48.5e-9]))

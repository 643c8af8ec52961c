# ----------------------------------------------------------------------------
# test_tracking.py  sampled sine residue against the ideal one
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import tracking
from measure.tracking import LSB, fit_delay, samples, tracking_error_lsb
from measure.waveform import MeasureError
from printed import printed_figures

PERIOD = 100e-9
STEP = 0.05e-9
FIN = 7 / 16 / PERIOD
AMPLITUDE = 0.792


def square(time, rise, fall):
    phase = time % PERIOD
    return np.where((phase >= rise) & (phase < fall), 1.8, 0.0)


def stage_run(delay, cycles=20, extra=None, flip=False):
    """An ideal stage 1 that samples the source `delay` after each fall of P1E
    at 50 ns and holds 2 Vin - D Vref until the next stage's edge; extra adds
    volts to the residue of the samples it names."""
    extra = extra or {}
    time = np.arange(0, PERIOD * cycles + 5e-9, STEP)
    source = AMPLITUDE * np.sin(2 * np.pi * FIN * time)
    table = {"time": time, "v(vdd)": np.full(time.size, 1.8),
             "v(inp_s)": 0.85 + source / 2, "v(inn_s)": 0.85 - source / 2,
             "v(p1e)": square(time, 4e-9, 50e-9), "v(p2e)": square(time, 54e-9, PERIOD)}
    table["v(p2e)"][time < 1e-9] = 1.8
    vout = np.zeros(time.size)
    high = np.zeros(time.size)
    low = np.zeros(time.size)
    for cycle in range(cycles):
        instant = cycle * PERIOD + 50e-9 - STEP / 2
        held = AMPLITUDE * np.sin(2 * np.pi * FIN * (instant + delay))
        chosen = 1 if held > 0.2 else (0 if held > -0.2 else -1)
        out = 2 * held - chosen * 0.8 + extra.get(cycle, 0.0)
        if flip:
            chosen = -chosen
        window = (time >= instant + 5e-9) & (time < instant + PERIOD - 5e-9)
        vout[window] = out
        high[window] = 1.8 if chosen == 1 else 0.0
        low[window] = 1.8 if chosen >= 0 else 0.0
    table["v(o1p)"] = 0.85 + vout / 2
    table["v(o1n)"] = 0.85 - vout / 2
    table["v(h1)"] = high
    table["v(l1)"] = low
    return table


def run_main(table, monkeypatch, capsys, tmp_path):
    return printed_figures(tracking, "tracking.txt", table, ["--skip", "3", "--samples", "16"],
                           monkeypatch, capsys, tmp_path)


# ------------------------------------------------------------------ known answers
@pytest.mark.parametrize("delay", [0.4e-9, -0.4e-9])
def test_known_delay_is_found_with_its_sign(delay):
    table = stage_run(delay)
    source = table["v(inp_s)"] - table["v(inn_s)"]
    points = samples(table, 3, 16)
    assert fit_delay(table["time"], source, points) == pytest.approx(delay, abs=2e-12)


def test_ideal_stage_reads_no_error(monkeypatch, capsys, tmp_path):
    printed = run_main(stage_run(0.25e-9), monkeypatch, capsys, tmp_path)
    assert printed["delay_ns"] == pytest.approx(0.25, abs=2e-3)
    assert printed["error_lsb"] == pytest.approx(0.0, abs=0.01)


def test_one_sample_off_by_a_quarter_lsb_at_the_input(monkeypatch, capsys, tmp_path):
    # 3.125 mV at the output is 1.5625 mV, a quarter LSB, at the input
    printed = run_main(stage_run(0.25e-9, extra={9: 2 * LSB / 4}), monkeypatch, capsys, tmp_path)
    assert printed["error_lsb"] == pytest.approx(0.25, abs=0.03)


def test_output_error_is_halved_at_the_input():
    assert tracking_error_lsb([0.0, -2 * LSB, LSB]) == pytest.approx(1.0)
    assert tracking_error_lsb([LSB, -2 * LSB, 0.0]) == pytest.approx(1.0)


def test_decision_taken_with_the_wrong_sign_shows():
    table = stage_run(0.25e-9, flip=True)
    source = table["v(inp_s)"] - table["v(inn_s)"]
    points = samples(table, 3, 16)
    found = tracking.errors(table["time"], source, points, 0.25e-9)
    assert tracking_error_lsb(found) > 10


# ------------------------------------------------------------------ faults
def test_delay_beyond_the_search_fails():
    table = stage_run(3.5e-9)
    source = table["v(inp_s)"] - table["v(inn_s)"]
    with pytest.raises(MeasureError):
        fit_delay(table["time"], source, samples(table, 3, 16))


def test_too_few_samples_fail():
    with pytest.raises(MeasureError):
        samples(stage_run(0.25e-9, cycles=10), 3, 16)
    with pytest.raises(MeasureError):
        tracking_error_lsb([])


def test_missing_table_and_column_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        tracking.main(["--skip", "3", "--samples", "16"])
    assert "no such table" in str(stop.value.code)
    (tmp_path / "tracking.txt").write_text("time v(vdd)\n0 1.8\n1e-9 1.8\n2e-9 1.8\n")
    with pytest.raises(SystemExit) as stop:
        tracking.main(["--skip", "3", "--samples", "16"])
    assert "no column" in str(stop.value.code)

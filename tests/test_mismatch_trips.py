# ----------------------------------------------------------------------------
# test_mismatch_trips.py  signed trip-point errors and the worst comparator
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import mismatch_trips
from measure.mismatch_trips import BLOCKS, COMPARATORS, figure_name, signed_errors, worst
from measure.trip_points import Trip
from measure.waveform import MeasureError
from printed import printed_figures
from test_trip_points import known_run


NOMINAL = {name: ideal for name, (_, _, ideal) in COMPARATORS.items()}


def run_main(table, monkeypatch, capsys, tmp_path):
    return printed_figures(mismatch_trips, "mismatch_trips.txt", table, ["--skip", "2", "--tests", "15"], monkeypatch, capsys, tmp_path)


# ------------------------------------------------------------------ figures
def test_figure_names():
    assert figure_name("stage 1 H") == "trip_stage_1_h_mv"
    assert figure_name("flash F2") == "trip_flash_f2_mv"


def test_signed_errors_keep_their_sign():
    errors = signed_errors({"high": (Trip(0.204, 0.206), 0.2), "low": (Trip(-0.4101, -0.4099), -0.4)})
    assert errors["high"] == pytest.approx(5.0)
    assert errors["low"] == pytest.approx(-10.0)


def test_worst_is_taken_in_either_order():
    assert worst({"a": 3.0, "b": -7.5}) == ("b", pytest.approx(7.5))
    assert worst({"b": -7.5, "a": 3.0}) == ("b", pytest.approx(7.5))


def test_known_sample_end_to_end(monkeypatch, capsys, tmp_path):
    trips = dict(NOMINAL)
    trips["stage 1 L"] += 1e-3
    trips["flash F1"] -= 3e-3
    printed = run_main(known_run(trips, cycles=18, blocks=BLOCKS, comparators=COMPARATORS),
                       monkeypatch, capsys, tmp_path)
    assert printed["trip_stage_1_l_mv"] == pytest.approx(1.0, abs=1e-6)
    assert printed["trip_flash_f1_mv"] == pytest.approx(-3.0, abs=1e-6)
    assert printed["trip_worst_mv"] == pytest.approx(3.0, abs=1e-6)


# ------------------------------------------------------------------ faults
def test_search_that_never_crossed_fails():
    with pytest.raises(MeasureError):
        signed_errors({"a": (Trip(None, 0.24), 0.2)})
    with pytest.raises(MeasureError):
        signed_errors({"a": (Trip(0.16, None), 0.2)})


def test_nothing_measured_fails():
    with pytest.raises(MeasureError):
        signed_errors({})
    with pytest.raises(MeasureError):
        worst({})


def test_trip_outside_the_window_fails_the_sample(monkeypatch, capsys, tmp_path):
    trips = dict(NOMINAL)
    trips["half stage H"] += 0.05
    with pytest.raises(SystemExit):
        run_main(known_run(trips, cycles=18, blocks=BLOCKS, comparators=COMPARATORS), monkeypatch, capsys, tmp_path)


def test_missing_table_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        mismatch_trips.main(["--skip", "2", "--tests", "12"])
    assert "no such table" in str(stop.value.code)

# ----------------------------------------------------------------------------
# test_trip_points.py  in-place trip points from known comparators
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import trip_points
from measure.trip_points import COMPARATORS, DECKS, Trip, columns, estimate, measure, trip_error_mv, trip_point
from measure.waveform import MeasureError

PERIOD = 100e-9
STEP = 0.1e-9


def square(time, rise, fall):
    """1.8 V between rise and fall of every cycle, both in s into the cycle."""
    phase = time % PERIOD
    return np.where((phase >= rise) & (phase < fall), 1.8, 0.0)


def converter_run(levels, trips, cycles=12, blocks=None, comparators=COMPARATORS):
    """Ideal comparators with the given trip points, fed one level a cycle.

    Inputs change in the middle of phase 2, blocks strobed by phase 1e on
    its fall at 50 ns, those strobed by phase 2e on its fall at the cycle's
    start. A decision shows 1 ns after its strobe and is held.
    """
    blocks = ALL_BLOCKS if blocks is None else blocks
    time = np.arange(0, PERIOD * cycles + 5e-9, STEP)
    table = {"time": time, "v(vdd)": np.full(time.size, 1.8),
             "v(p1e)": square(time, 4e-9, 50e-9), "v(p2e)": square(time, 54e-9, PERIOD)}
    table["v(p2e)"][time < 1e-9] = 1.8
    strobes = {"v(p1e)": np.arange(50e-9, time[-1], PERIOD),
               "v(p2e)": np.concatenate([[1e-9], np.arange(PERIOD, time[-1], PERIOD)])}
    for block, (inputs, strobe, _) in blocks.items():
        sequence = levels[block]
        index = np.clip(((time - 75e-9) // PERIOD).astype(int) + 1, 0, len(sequence) - 1)
        vin = np.array(sequence)[index]
        table[inputs[0]] = 0.85 + vin / 2
        table[inputs[1]] = 0.85 - vin / 2
        for name, (owner, output, _) in comparators.items():
            if owner != block:
                continue
            value = np.zeros(time.size)
            for at in strobes[strobe]:
                held = vin[np.searchsorted(time, at) - 5] > trips[name]
                value[time >= at + 1e-9] = 1.8 if held else 0.0
            table[output] = value
    return table


def sweep(around, step, count):
    return [around + step * (k - count // 2) for k in range(count)]


ALL_BLOCKS = {block: entry for blocks in DECKS.values() for block, entry in blocks.items()}
NOMINAL = {name: ideal for name, (_, _, ideal) in COMPARATORS.items()}


def known_run(trips, cycles=12, blocks=None, comparators=COMPARATORS):
    """Each stage block sweeps both its thresholds, the flash its three, 2 mV apart."""
    blocks = ALL_BLOCKS if blocks is None else blocks
    levels = {}
    for block in blocks:
        if block == "flash":
            levels[block] = [0.2] * 2 + [value for triple in zip(sweep(-0.4, 2e-3, 5), sweep(0.0, 2e-3, 5),
                                                                 sweep(0.4, 2e-3, 5)) for value in triple]
        else:
            levels[block] = [0.0] * 2 + [value for pair in zip(sweep(0.2, 2e-3, 5), sweep(-0.2, 2e-3, 5))
                                         for value in pair]
    return converter_run(levels, trips, cycles, blocks, comparators)


def measure_all(table, skip, tests):
    return measure(table, skip, tests, ALL_BLOCKS)


def test_bracket_and_estimate():
    trip = trip_point([0.19, 0.21, 0.20, 0.205, 0.195], [False, True, False, True, False])
    assert trip == Trip(0.20, 0.205)
    assert estimate(trip) == pytest.approx(0.2025)


def test_open_bracket_keeps_its_bound():
    assert estimate(trip_point([0.15, 0.25], [False, False])) == pytest.approx(0.25)
    assert estimate(trip_point([0.15, 0.25], [True, True])) == pytest.approx(0.15)
    with pytest.raises(MeasureError):
        trip_point([], [])


def test_known_trip_points_in_millivolts():
    trips = dict(NOMINAL)
    trips["stage 1 H"] += 1e-3
    trips["half stage L"] -= 1e-3
    trips["flash F3"] += 3e-3
    found = measure_all(known_run(trips, cycles=18), skip=2, tests=15)
    errors = {name: 1e3 * (estimate(trip) - ideal) for name, (trip, ideal) in found.items()}
    assert errors["stage 1 H"] == pytest.approx(1.0, abs=1e-6)
    assert errors["half stage L"] == pytest.approx(-1.0, abs=1e-6)
    assert errors["flash F3"] == pytest.approx(3.0, abs=1e-6)
    assert errors["stage 1 L"] == pytest.approx(0.0, abs=1.01)
    assert errors["flash F2"] == pytest.approx(0.0, abs=1.01)
    assert trip_error_mv(found) == pytest.approx(3.0, abs=1e-6)


def test_decision_is_read_after_its_own_strobe():
    # Every level lies above its threshold, so any decision read before its
    # strobe (the previous cycle's, or the lead-in's) shows as a low.
    levels = {"stage 1": [0.0, 0.0] + [0.25] * 10, "stage 2": [0.0, 0.0] + [0.25] * 10,
              "half stage": [0.0, 0.0] + [0.25] * 10, "flash": [0.2, 0.2] + [0.45] * 10}
    found = measure_all(converter_run(levels, NOMINAL), skip=2, tests=8)
    assert found["stage 1 H"][0].below is None
    assert found["stage 2 H"][0].below is None
    assert found["half stage H"][0].below is None
    assert found["flash F3"][0].below is None


def test_worst_is_taken_in_either_order():
    small = (Trip(0.199, 0.201), 0.2)
    large = (Trip(-0.4091, -0.4089), -0.4)
    assert trip_error_mv({"a": small, "b": large}) == pytest.approx(9.0)
    assert trip_error_mv({"a": large, "b": small}) == pytest.approx(9.0)


def test_too_few_decisions_fail():
    with pytest.raises(MeasureError):
        measure_all(known_run(NOMINAL, cycles=6), skip=2, tests=8)


def test_missing_table_and_column_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        trip_points.main(["--skip", "3", "--tests", "24"])
    assert "no such table" in str(stop.value.code)

    (tmp_path / "trip_points.txt").write_text("time v(vdd)\n0 1.8\n1e-9 1.8\n2e-9 1.8\n")
    with pytest.raises(SystemExit) as stop:
        trip_points.main(["--skip", "3", "--tests", "24"])
    assert "no column" in str(stop.value.code)


def deck_tables(tmp_path, table):
    """Write one synthetic converter run as the table of each deck."""
    for deck, blocks in DECKS.items():
        names = columns(blocks)
        rows = np.column_stack([table[name] for name in names])
        np.savetxt(tmp_path / f"{deck}.txt", rows, header=" ".join(names), comments="")


def test_both_decks_end_to_end(tmp_path, monkeypatch, capsys):
    trips = dict(NOMINAL)
    trips["stage 2 H"] += 4e-3
    trips["half stage L"] -= 2e-3
    deck_tables(tmp_path, known_run(trips, cycles=18))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    trip_points.main(["--skip", "2", "--tests", "15"])
    out = capsys.readouterr().out
    assert "trip_error_mv = 4.000" in out
    for name in COMPARATORS:
        assert name in out


def test_position_missing_from_its_deck_fails(tmp_path, monkeypatch):
    deck_tables(tmp_path, known_run(NOMINAL, cycles=18))
    (tmp_path / "trip_points_half.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        trip_points.main(["--skip", "2", "--tests", "15"])
    assert "trip_points_half.txt: no such table" in str(stop.value.code)


def test_read_before_the_kick():
    """A level that moves by 20 mV in the last 0.3 ns before the strobe is
    read as it was before the move."""
    blocks = {"stage 1": DECKS["trip_points"]["stage 1"]}
    comparators = {name: entry for name, entry in COMPARATORS.items() if entry[0] == "stage 1"}
    table = known_run(NOMINAL, cycles=18, blocks=blocks, comparators=comparators)
    time = table["time"]
    near = (time % PERIOD > 49.7e-9) & (time % PERIOD < 50.5e-9)
    table["v(in1p)"] = np.where(near, table["v(in1p)"] - 0.01, table["v(in1p)"])
    table["v(in1n)"] = np.where(near, table["v(in1n)"] + 0.01, table["v(in1n)"])
    found = measure(table, 2, 15, blocks, comparators)
    assert 1e3 * (estimate(found["stage 1 H"][0]) - 0.2) == pytest.approx(0.0, abs=1.01)

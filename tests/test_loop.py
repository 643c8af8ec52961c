# ----------------------------------------------------------------------------
# test_loop.py  loop gain, crossover and phase margin
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from measure.loop import crossover, main, read_sweep, tian
from measure.waveform import MeasureError

FREQUENCY = np.logspace(1, 10, 361)
LOADING = 0.25


def two_pole(gain, first, second, frequency=FREQUENCY):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_pole_answer(gain, first, second):
    """Unity crossover and phase margin of a two-pole loop, solved exactly."""
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    square = (-b + math.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a)
    at = math.sqrt(square)
    return at, 180 - math.degrees(math.atan(at / first) + math.atan(at / second))


def ratios(loop):
    """Return ratios of a loop whose output resistance is LOADING times its load."""
    unloaded = loop * (1 + LOADING)
    return unloaded + LOADING, (1 + unloaded) / LOADING


def write(path, loop, ota_gain=None, frequency=FREQUENCY):
    tv, ti = ratios(loop)
    columns = [frequency, tv.real, tv.imag, ti.real, ti.imag]
    header = "frequency tv_re tv_im ti_re ti_im"
    if ota_gain is not None:
        columns.append(np.full(len(frequency), ota_gain))
        header += " ota_gain"
    rows = np.column_stack(columns)
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


def run(folder, monkeypatch, capsys, arguments):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    main(arguments)
    return figures(capsys.readouterr().out)


def test_tian_removes_the_loading():
    for loop in (3000.0, 2 - 5j, -0.3 + 0.8j):
        tv, ti = ratios(loop)
        assert tian(tv, ti) == pytest.approx(loop, rel=1e-12)
    assert tian(7 - 2j, 1e15) == pytest.approx(7 - 2j, rel=1e-9)


@pytest.mark.parametrize("second", [250e6, 600e6, 2e9])
def test_two_pole_crossover_and_margin(tmp_path, second):
    loop = two_pole(2000, 100e3, second)
    table = read_sweep(write(tmp_path / "t.txt", loop))
    at, margin = crossover(table["frequency"], tian(table["tv_re"] + 1j * table["tv_im"],
                                                    table["ti_re"] + 1j * table["ti_im"]))
    expected_at, expected_margin = two_pole_answer(2000, 100e3, second)
    assert at == pytest.approx(expected_at, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.1)


def test_first_crossing_is_taken():
    frequency = np.logspace(6, 9, 121)
    magnitude = np.interp(np.log10(frequency), [6, 7, 7.5, 8, 9], [10, 0.5, 2, 0.5, 0.01])
    at, _ = crossover(frequency, magnitude * np.exp(-1j * np.radians(45)))
    assert 1e6 < at < 1e7


def test_swapped_sign_is_caught():
    with pytest.raises(MeasureError):
        crossover(FREQUENCY, -two_pole(2000, 100e3, 600e6))


def test_no_crossing_fails():
    with pytest.raises(MeasureError):
        crossover(FREQUENCY, two_pole(0.5, 100e3, 600e6))
    with pytest.raises(MeasureError):
        crossover(FREQUENCY[:100], two_pole(2000, 100e3, 600e6, FREQUENCY[:100]))


def differential_points(folder, order):
    """Balanced point first, then two swing points with less gain and margin."""
    loops = {"balanced": (two_pole(2000, 100e3, 900e6), 2400),
             "positive": (two_pole(2000, 100e3, 400e6), 1500),
             "negative": (two_pole(2000, 100e3, 600e6), 1800)}
    for name in order:
        loop, gain = loops[name]
        write(folder / f"full_{name}.txt", loop, gain)


@pytest.mark.parametrize("order", [["balanced", "positive", "negative"], ["balanced", "negative", "positive"]])
def test_worst_point_in_either_order(tmp_path, monkeypatch, capsys, order):
    differential_points(tmp_path, order)
    found = run(tmp_path, monkeypatch, capsys, ["--loops", "full", "--points", *order, "--gain"])
    assert found["dc_gain_db"] == pytest.approx([20 * math.log10(1500)], abs=1e-3)
    assert found["phase_margin_deg"] == pytest.approx([two_pole_answer(2000, 100e3, 400e6)[1]], abs=0.1)
    assert found["crossover_hz"] == pytest.approx([two_pole_answer(2000, 100e3, 900e6)[0]], rel=2e-3)


@pytest.mark.parametrize("seconds", [(300e6, 800e6), (800e6, 300e6)])
def test_each_loop_prints_its_own_margin(tmp_path, monkeypatch, capsys, seconds):
    for loop, second in zip(("full", "half"), seconds):
        write(tmp_path / f"{loop}_common.txt", two_pole(500, 1e6, second))
    found = run(tmp_path, monkeypatch, capsys, ["--loops", "full", "half", "--points", "common"])
    assert found["phase_margin_deg"] == pytest.approx([two_pole_answer(500, 1e6, second)[1] for second in seconds],
                                                      abs=0.1)
    assert "dc_gain_db" not in found


def test_missing_point_fails(tmp_path, monkeypatch, capsys):
    differential_points(tmp_path, ["balanced", "positive"])
    with pytest.raises(SystemExit) as stop:
        run(tmp_path, monkeypatch, capsys, ["--loops", "full", "--points", "balanced", "positive", "negative"])
    assert stop.value.code not in (0, None)
    assert "=" not in capsys.readouterr().out


def test_missing_gain_column_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path / "full_balanced.txt", two_pole(2000, 100e3, 600e6))
    with pytest.raises(SystemExit) as stop:
        run(tmp_path, monkeypatch, capsys, ["--loops", "full", "--points", "balanced", "--gain"])
    assert stop.value.code not in (0, None)


@pytest.mark.parametrize("damage", ["garbled", "short", "nan", "empty"])
def test_damaged_table_fails(tmp_path, monkeypatch, capsys, damage):
    path = write(tmp_path / "full_balanced.txt", two_pole(2000, 100e3, 600e6), 2000)
    lines = path.read_text().splitlines()
    if damage == "garbled":
        lines[40] = lines[40].replace("e", "x", 1)
    elif damage == "short":
        lines[40] = " ".join(lines[40].split()[:-1])
    elif damage == "nan":
        lines[40] = " ".join(lines[40].split()[:-1] + ["nan"])
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit) as stop:
        run(tmp_path, monkeypatch, capsys, ["--loops", "full", "--points", "balanced", "--gain"])
    assert stop.value.code not in (0, None)


def test_run_folder_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        main(["--loops", "full", "--points", "balanced"])
    assert stop.value.code not in (0, None)


def test_closed_loop_bandwidth_of_one_pole():
    from measure.loop import closed_loop_bandwidth
    # T = A / (1 + s/p) closes to a single pole at p (1 + A)
    loop = 2000 / (1 + 1j * FREQUENCY / 100e3)
    assert closed_loop_bandwidth(FREQUENCY, loop) == pytest.approx(100e3 * 2001, rel=5e-3)


def test_closed_loop_bandwidth_of_a_peaking_loop_is_past_its_peak():
    from measure.loop import closed_loop_bandwidth
    loop = two_pole(2000, 100e3, 100e6)
    closed = np.abs(loop / (1 + loop))
    bandwidth = closed_loop_bandwidth(FREQUENCY, loop)
    assert bandwidth > FREQUENCY[np.argmax(closed)]
    assert np.interp(bandwidth, FREQUENCY, closed) == pytest.approx(closed[0] / math.sqrt(2), rel=1e-2)


def test_closed_loop_that_never_falls_fails():
    from measure.loop import closed_loop_bandwidth
    with pytest.raises(MeasureError):
        closed_loop_bandwidth(FREQUENCY, np.full(FREQUENCY.size, 1000.0 + 0j))

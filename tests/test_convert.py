# ----------------------------------------------------------------------------
# test_convert.py  code alignment, decisions and power
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import convert
from measure.convert import (LATENCY, LSB, STAGES, average_power, decision_instants, decision_times, decision_windows,
                             decisions, ideal_code, missing_decisions, words)
from measure.waveform import MeasureError, crossings

PERIOD = 100e-9


def clock_run(codes, latency=LATENCY, cycles=None):
    cycles = cycles or len(codes) + latency + 2
    time = np.arange(0, PERIOD * cycles, 0.25e-9)
    rises = np.arange(cycles) * PERIOD
    falls = rises + PERIOD / 2
    bits = []
    word = np.zeros_like(time, dtype=int)
    for index, code in enumerate(codes):
        word[time >= rises[index + latency]] = code
    for bit in range(8):
        bits.append(np.where((word >> bit) & 1, 1.8, 0.0))
    instants = rises[:len(codes)] + 48e-9
    return time, bits, rises, falls, instants


def test_ideal_code_centres():
    assert ideal_code(-127.5 * LSB) == pytest.approx(0)
    assert ideal_code(127.5 * LSB) == pytest.approx(255)
    assert ideal_code(0.0) == pytest.approx(127.5)


def test_words_follow_the_latency():
    codes = [0, 17, 255, 128, 1]
    time, bits, rises, falls, instants = clock_run(codes)
    assert words(time, bits, rises, falls, instants, 0.9) == codes


def test_wrong_latency_is_caught():
    codes = [0, 17, 255, 128, 1]
    time, bits, rises, falls, instants = clock_run(codes, latency=LATENCY + 1)
    assert words(time, bits, rises, falls, instants, 0.9) != codes


def test_bit_order_is_lsb_first():
    time, bits, rises, falls, instants = clock_run([1, 128])
    assert words(time, bits, rises, falls, instants, 0.9) == [1, 128]
    assert words(time, bits[::-1], rises, falls, instants, 0.9) == [128, 1]


def test_run_too_short_fails():
    time, bits, rises, falls, instants = clock_run([3, 4])
    with pytest.raises(MeasureError):
        words(time, bits, rises[:LATENCY + 1], falls, instants, 0.9)


def test_missing_decisions_are_named():
    full = [{0, 1, 2}] * 6
    assert missing_decisions(full, {0, 1, 2, 3}) == []
    short = [{0, 1, 2}] * 4 + [{1}, {0, 1, 2}]
    assert missing_decisions(short, {2}) == ["stage 5 code 0", "stage 5 code 2", "flash code 0", "flash code 1",
                                             "flash code 3"]


def test_average_power_of_a_known_waveform():
    time = np.linspace(0, 200e-9, 2001)
    power = np.where((time % 100e-9) < 50e-9, 4e-3, 2e-3)
    assert average_power(time, power, 0, 200e-9) == pytest.approx(3e-3, rel=1e-2)
    assert average_power(time, 2 * power, 0, 200e-9) == pytest.approx(6e-3, rel=1e-2)
    with pytest.raises(MeasureError):
        average_power(time, power, 0, 300e-9)


def test_decision_instants_follow_the_pipeline():
    rises = np.arange(10) * PERIOD
    falls = rises + PERIOD / 2
    reads = decision_instants(rises, falls, 2 * PERIOD + 48e-9)
    expected = [3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0]
    assert np.allclose(np.array(reads) / PERIOD, expected)


def test_decision_instants_past_the_run_fail():
    rises = np.arange(5) * PERIOD
    with pytest.raises(MeasureError):
        decision_instants(rises, rises + PERIOD / 2, 2 * PERIOD + 48e-9)


def test_decisions_read_each_stage_at_its_own_edge():
    cycles = 12
    time = np.arange(0, PERIOD * cycles, 0.25e-9)
    rises = np.arange(cycles) * PERIOD
    falls = rises + PERIOD / 2
    table = {}
    # stage k's decision on the sample of cycle 1 is valid only around its read
    # instant, with the opposite decision everywhere else
    reads = decision_instants(rises, falls, PERIOD + 48e-9)
    for stage in range(1, STAGES + 1):
        near = np.abs(time - reads[stage - 1]) < 10e-9
        table[f"v(h{stage})"] = np.where(near, 1.8, 0.0)
        table[f"v(l{stage})"] = np.where(near, 1.8, 0.0)
    near = np.abs(time - reads[STAGES]) < 10e-9
    for index in range(1, 4):
        table[f"v(f{index})"] = np.where(near, 1.8, 0.0) if index == 1 else np.zeros_like(time)
    by_stage, flash = decisions(time, table, rises, falls, [PERIOD + 48e-9], 0.9)
    assert by_stage == [{2}] * STAGES
    assert flash == {1}
    # read half a cycle off, every stage sees the other code
    by_stage, flash = decisions(time, table, rises + PERIOD / 2, falls + PERIOD / 2, [PERIOD + 48e-9 + PERIOD / 2],
                                0.9)
    assert by_stage == [{0}] * STAGES
    assert flash == {0}


# ------------------------------------------------------------------ decision times

def decision_run(odd_delays, even_delays, cycles=14, step=0.02e-9):
    """Every bit toggles in every cycle n, odd bits and the flash at fall n + odd_delays[n % len],
    even bits at fall n + even_delays[n % len]."""
    time = np.arange(0, PERIOD * cycles, step)
    rises = np.arange(cycles) * PERIOD
    falls = rises + PERIOD / 2
    table = {"time": time}

    def toggling(delays):
        edges = [fall + delays[index % len(delays)] for index, fall in enumerate(falls[:-1])]
        levels = np.zeros_like(time)
        for number, edge in enumerate(edges):
            levels[time >= edge] = 1.8 * ((number + 1) % 2)
        return levels

    for stage in range(1, STAGES + 1):
        delays = odd_delays if stage % 2 else even_delays
        table[f"v(h{stage})"] = toggling(delays)
        table[f"v(l{stage})"] = 1.8 - toggling(delays)
    for index in range(1, 4):
        table[f"v(f{index})"] = toggling(odd_delays)
    instants = rises[1:4] + 48e-9
    return time, table, rises, falls, instants


def test_decision_windows_use_the_capture_edges():
    rises = np.arange(10) * PERIOD
    falls = rises + PERIOD / 2
    windows = np.array(decision_windows(rises, falls, 2 * PERIOD + 48e-9)) / PERIOD
    assert np.allclose(windows[0], [2.0, 2.5, 3.0])
    assert np.allclose(windows[1], [2.5, 2.5, 3.5])
    assert np.allclose(windows[4], [4.0, 4.5, 5.0])
    assert np.allclose(windows[5], [4.5, 4.5, 5.5])
    assert np.allclose(windows[6], [5.0, 5.5, 6.0])


def test_decision_times_of_a_known_run():
    time, table, rises, falls, instants = decision_run([1.5e-9], [47e-9])
    odd, even = decision_times(time, table, rises, falls, instants, 0.9)
    assert odd == pytest.approx(1.5e-9, abs=0.05e-9)
    assert even == pytest.approx(47e-9, abs=0.05e-9)


def test_early_odd_decision_reads_negative():
    time, table, rises, falls, instants = decision_run([-0.8e-9], [47e-9])
    odd, _ = decision_times(time, table, rises, falls, instants, 0.9)
    assert odd == pytest.approx(-0.8e-9, abs=0.05e-9)


@pytest.mark.parametrize("odd_delays, even_delays", [([1.2e-9, 2.7e-9], [46e-9, 48.5e-9]),
                                                     ([2.7e-9, 1.2e-9], [48.5e-9, 46e-9])])
def test_decision_times_take_the_worst_cycle(odd_delays, even_delays):
    time, table, rises, falls, instants = decision_run(odd_delays, even_delays)
    odd, even = decision_times(time, table, rises, falls, instants, 0.9)
    assert odd == pytest.approx(2.7e-9, abs=0.05e-9)
    assert even == pytest.approx(48.5e-9, abs=0.05e-9)


@pytest.mark.parametrize("late", ["v(h3)", "v(f2)", "v(l4)"])
def test_decision_times_take_the_worst_bit(late):
    time, table, rises, falls, instants = decision_run([1.5e-9], [47e-9])
    slow = decision_run([3.5e-9], [49e-9])[1]
    table[late] = slow[late]
    odd, even = decision_times(time, table, rises, falls, instants, 0.9)
    if late == "v(l4)":
        assert odd == pytest.approx(1.5e-9, abs=0.05e-9)
        assert even == pytest.approx(49e-9, abs=0.05e-9)
    else:
        assert odd == pytest.approx(3.5e-9, abs=0.05e-9)
        assert even == pytest.approx(47e-9, abs=0.05e-9)


def test_decision_times_without_a_column_fail():
    time, table, rises, falls, instants = decision_run([1.5e-9], [47e-9])
    del table["v(f3)"]
    with pytest.raises(MeasureError):
        decision_times(time, table, rises, falls, instants, 0.9)


def test_decision_times_without_any_change_fail():
    time, table, rises, falls, instants = decision_run([1.5e-9], [47e-9])
    for stage in (2, 4, 6):
        table[f"v(h{stage})"] = np.zeros_like(time)
        table[f"v(l{stage})"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        decision_times(time, table, rises, falls, instants, 0.9)


def kicked_input_run(kick):
    """P1E falls at 50 ns of each cycle; the input holds 0.3 V and jumps by
    kick from the start of each fall, as a strobed comparator kicks it."""
    time = np.arange(0, 300e-9, 0.01e-9)
    phase = time % 100e-9
    p1e = np.where((phase >= 4e-9) & (phase < 49.95e-9), 1.8, 0.0)
    vin = np.where((phase >= 49.9e-9) & (phase < 52e-9), 0.3 + kick, 0.3)
    return {"time": time, "v(vdd)": np.full(time.size, 1.8), "v(xadc.p1e)": p1e,
            "v(inp)": 0.85 + vin / 2, "v(inn)": 0.85 - vin / 2}


@pytest.mark.parametrize("kick", [0.005, -0.005])
def test_input_is_read_before_the_kick(kick):
    table = kicked_input_run(kick)
    instants = crossings(table["time"], table["v(xadc.p1e)"], 0.9, "fall")
    held = convert.held_inputs(table, instants, 0.9)
    assert held == pytest.approx(np.full(len(instants), 0.3), abs=1e-9)


def test_input_read_with_the_strobe_already_low_fails():
    table = kicked_input_run(0.0)
    with pytest.raises(MeasureError):
        convert.held_inputs(table, np.array([55e-9]), 0.9)

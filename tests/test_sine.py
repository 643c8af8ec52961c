# ----------------------------------------------------------------------------
# test_sine.py  sine fit, spurs, block joining and the sine tables
# ----------------------------------------------------------------------------
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import sine
from measure.convert import LATENCY
from measure.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
IDEAL_PARAMS = CASES / "model_ideal.params"
AMPLITUDE = 0.755249
TEXTBOOK_DB = 6.02 * 8 + 1.76 + 20 * math.log10(AMPLITUDE / 0.8)
PERIOD = 100e-9
START = 200e-9
STEP = 0.5e-9
VDD = 1.8


def coherent(samples, cycles, amplitude=AMPLITUDE, turns=0.1234):
    index = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * (cycles * index / samples + turns))


# ------------------------------------------------------------------ ideal quantiser
def test_ideal_quantiser_gives_the_textbook_sinad():
    long = sine.figures(sine.ideal_codes(coherent(4096, 2039)), 2039)
    assert long.fit.sinad_db == pytest.approx(TEXTBOOK_DB, abs=0.3)
    assert long.fit.enob == pytest.approx((TEXTBOOK_DB - 1.76) / 6.02, abs=0.05)

    # 64 points hold too few code edges for the textbook figure, but far
    # fewer than the 6 dB of half the amplitude
    short = sine.figures(sine.ideal_codes(coherent(64, 31)))
    assert short.fit.sinad_db == pytest.approx(TEXTBOOK_DB, abs=2.5)
    half = sine.figures(sine.ideal_codes(coherent(64, 31, AMPLITUDE / 2)))
    assert half.fit.sinad_db < TEXTBOOK_DB - 3.5


def test_ideal_codes_are_mid_rise():
    lsb = 1.6 / 256
    assert sine.ideal_codes([0.0, -1e-6, 0.999 * lsb, lsb]).tolist() == [128, 127, 128, 129]
    assert sine.ideal_codes([-0.9, 0.9, -0.8, 0.8 - 1e-6]).tolist() == [0, 255, 0, 255]
    centres = (np.arange(256) - 127.5) * lsb
    assert sine.ideal_codes(centres).tolist() == list(range(256))


# ------------------------------------------------------------------ fit and spectrum
def test_fit_gives_amplitude_offset_and_sinad():
    index = np.arange(64)
    values = 100 * np.cos(2 * np.pi * 31 * index / 64 + 0.3) + 127.5 + np.cos(2 * np.pi * 7 * index / 64)
    fit = sine.sine_fit(values)
    assert fit.amplitude == pytest.approx(100, rel=1e-9)
    assert fit.offset == pytest.approx(127.5, abs=1e-9)
    assert fit.sinad_db == pytest.approx(40, abs=1e-6)
    assert fit.enob == pytest.approx((40 - 1.76) / 6.02, abs=1e-6)

    doubled = values + np.cos(2 * np.pi * 7 * index / 64)
    assert sine.sine_fit(doubled).sinad_db == pytest.approx(40 - 20 * math.log10(2), abs=1e-6)


def test_fit_needs_a_coherent_frequency():
    with pytest.raises(MeasureError):
        sine.sine_fit(coherent(64, 32), 32)
    with pytest.raises(MeasureError):
        sine.sine_fit(np.full(64, 127.5))


@pytest.mark.parametrize("spurs, bin_", [({9: 1.0, 20: 0.5}, 9), ({9: 0.5, 20: 1.0}, 20)])
def test_planted_spur_sets_the_sfdr(spurs, bin_):
    index = np.arange(64)
    values = 100 * np.sin(2 * np.pi * 31 * index / 64) + 127.5
    for spur, size in spurs.items():
        values += size * np.sin(2 * np.pi * spur * index / 64 + 1.0)
    result = sine.figures(values)
    assert result.sfdr_db == pytest.approx(40, abs=1e-6)
    assert result.spur_bin == bin_

    codes = np.round(values)
    assert sine.figures(codes).sfdr_db == pytest.approx(40, abs=1.5)


def test_figure_of_merit():
    assert sine.figure_of_merit(3e-3, 7) == pytest.approx(3e-3 / (128 * 10e6))
    assert sine.figure_of_merit(3e-3, 6) == pytest.approx(2 * sine.figure_of_merit(3e-3, 7))


def test_input_slopes_follow_the_fitted_sine():
    vin = coherent(64, 31)
    frequency = 31 / 64 * 10e6
    index = np.arange(64)
    expected = AMPLITUDE * 2 * np.pi * frequency * np.cos(2 * np.pi * (31 * index / 64 + 0.1234))
    assert np.allclose(sine.input_slopes(vin), expected, rtol=1e-9, atol=1e-3)


# ------------------------------------------------------------------ block deck
def test_block_deck_sets_the_block():
    text = "title\n.param block   = 0\n.param turns = {block}\n.end\n"
    assert ".param block   = 3\n" in sine.block_deck(text, 3)
    assert ".param block   = 0" not in sine.block_deck(text, 3)
    with pytest.raises(MeasureError):
        sine.block_deck("title\n.end\n", 1)
    with pytest.raises(MeasureError):
        sine.block_deck(text + ".param block = 2\n", 1)


def test_shipped_deck_has_one_block_parameter():
    text = (Path(__file__).parent.parent / "benches" / "sine.sp").read_text()
    assert ".param block   = 2" in sine.block_deck(text, 2)


# ------------------------------------------------------------------ synthetic runs
def block_values(block, turns_error=0.0):
    """The inputs that a block samples, 16 of the 64-sample record."""
    index = np.arange(sine.LENGTH)
    turns = sine.CYCLES * sine.LENGTH * block / sine.RECORD + turns_error
    return AMPLITUDE * np.sin(2 * np.pi * (sine.CYCLES * index / sine.RECORD + turns + 0.05))


def block_table(vin, codes, power=3e-3, skip=sine.SKIP):
    """A sine.txt table: CLKD rises at START + k PERIOD, P1E falls 47.25 ns
    later, and the word of the sample of cycle n is held from rise n + LATENCY."""
    cycles = skip + len(codes) + LATENCY + 2
    time = np.arange(0, START + cycles * PERIOD, STEP)
    phase = (time - START) % PERIOD
    running = time >= START
    cycle = np.floor((time - START) / PERIOD).astype(int)

    held = np.zeros(len(time))
    for position, value in enumerate(vin):
        held[cycle == skip + position] = value
    word = np.zeros(len(time), dtype=int)
    for position, code in enumerate(codes):
        word[running & (cycle >= skip + position + LATENCY)] = code

    table = {
        "time": time,
        "v(vdd)": np.full(len(time), VDD),
        "v(inp)": 0.85 + held / 2,
        "v(inn)": 0.85 - held / 2,
        "v(clkd)": np.where(running & (phase < PERIOD / 2), VDD, 0.0),
        "v(xadc.p1e)": np.where(running & (phase >= 5e-9) & (phase < 47.25e-9), VDD, 0.0),
        "power": np.full(len(time), power),
    }
    for bit in range(8):
        table[f"v(d{bit})"] = np.where((word >> bit) & 1, VDD, 0.0)
    return table


def write_table(folder, table):
    folder.mkdir(parents=True, exist_ok=True)
    names = list(table)
    np.savetxt(folder / sine.TABLE, np.column_stack([table[name] for name in names]),
               header=" ".join(names), comments="", fmt="%.12e")


def write_run(folder, turns_errors=(0, 0, 0, 0), powers=(3e-3, 3e-3, 3e-3, 3e-3)):
    for block in range(sine.BLOCKS):
        vin = block_values(block, turns_errors[block])
        write_table(folder / f"block{block}", block_table(vin, sine.ideal_codes(vin), powers[block]))


def figures_of(output):
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name.strip()] = float(value)
    return found


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def test_block_reads_codes_inputs_and_power(run_folder):
    vin = block_values(1)
    codes = np.arange(sine.LENGTH) * 13 + 7
    write_table(run_folder / "block1", block_table(vin, codes, 2.5e-3))
    block = sine.read_block(run_folder / "block1")
    assert block.codes.tolist() == codes.tolist()
    assert np.allclose(block.vin, vin, atol=1e-9)
    assert block.power == pytest.approx(2.5e-3)
    assert len(block.instants) == sine.LENGTH


def test_block_with_a_word_late_by_one_cycle_reads_other_codes(run_folder):
    vin = block_values(0)
    codes = np.arange(sine.LENGTH) * 13 + 7
    table = block_table(vin, codes)
    late = block_table(vin, np.concatenate(([0], codes[:-1])))
    assert not np.array_equal(sine.measure_block(late).codes, sine.measure_block(table).codes)


def test_whole_record_from_tables(run_folder, capsys):
    write_run(run_folder, powers=(2e-3, 3e-3, 4e-3, 3e-3))
    sine.main(["--tables-only"])
    found = figures_of(capsys.readouterr().out)
    assert found["sinad_db"] == pytest.approx(found["ideal_sinad_db"], abs=1e-9)
    assert found["sinad_db"] == pytest.approx(TEXTBOOK_DB, abs=2.5)
    assert found["power_mw"] == pytest.approx(3.0)
    assert found["fom_pj"] == pytest.approx(3e-3 / (2 ** found["enob"] * 10e6) * 1e12, rel=1e-3)


def test_model_at_ideal_parameters_matches_the_quantiser(run_folder, capsys):
    if not (sine.ROOT / "build" / "rtl" / "model_codes_tb.vvp").exists():
        pytest.fail("build/rtl/model_codes_tb.vvp is missing: run make rtl")
    write_run(run_folder)
    sine.main(["--tables-only", "--model-params", str(IDEAL_PARAMS)])
    found = figures_of(capsys.readouterr().out)
    assert found["model_sinad_db"] == pytest.approx(found["ideal_sinad_db"], abs=0.5)
    assert (run_folder / "model" / "sine_transistor_inputs.codes").is_file()


def test_swapped_blocks_fail(run_folder):
    write_run(run_folder)
    (run_folder / "block1").rename(run_folder / "swap")
    (run_folder / "block2").rename(run_folder / "block1")
    (run_folder / "swap").rename(run_folder / "block2")
    with pytest.raises(SystemExit) as exit_:
        sine.main(["--tables-only"])
    assert exit_.value.code not in (0, None)


def test_swapped_blocks_lower_the_fit():
    vin = np.concatenate([block_values(block) for block in range(sine.BLOCKS)])
    codes = sine.ideal_codes(vin)
    swapped = np.concatenate([codes[:16], codes[32:48], codes[16:32], codes[48:]])
    assert sine.sine_fit(swapped).sinad_db < sine.sine_fit(codes).sinad_db - 20


def test_wrong_block_phase_fails(run_folder):
    write_run(run_folder, turns_errors=(0, 0, 0.25, 0))
    with pytest.raises(SystemExit) as exit_:
        sine.main(["--tables-only"])
    assert exit_.value.code not in (0, None)


@pytest.mark.parametrize("case", ["sine_garbled.txt", "sine_short.txt", None])
def test_missing_or_garbled_table_fails(run_folder, case):
    write_run(run_folder)
    target = run_folder / "block3" / sine.TABLE
    target.unlink()
    if case:
        shutil.copy(CASES / case, target)
        with pytest.raises(MeasureError):
            sine.read_block(run_folder / "block3")
    with pytest.raises(SystemExit) as exit_:
        sine.main(["--tables-only"])
    assert exit_.value.code not in (0, None)


def test_wrong_supply_fails(run_folder, monkeypatch):
    write_run(run_folder)
    monkeypatch.setenv("SIGNOFF_VDD", "1.7")
    with pytest.raises(MeasureError):
        sine.read_block(run_folder / "block0")


def test_join_needs_four_full_blocks():
    block = sine.Block(np.zeros(16), np.zeros(16), np.zeros(16, dtype=int), 1e-3)
    short = sine.Block(np.zeros(15), np.zeros(15), np.zeros(15, dtype=int), 1e-3)
    assert len(sine.join([block] * 4)[1]) == 64
    with pytest.raises(MeasureError):
        sine.join([block] * 3)
    with pytest.raises(MeasureError):
        sine.join([block, block, short, block])


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as exit_:
        sine.main(["--tables-only"])
    assert exit_.value.code not in (0, None)


def test_delay_between_fits_has_its_sign():
    index = np.arange(64)
    frequency = 31 / 64 * 10e6
    reference = sine.sine_fit(np.sin(2 * np.pi * 31 * index / 64))
    later = sine.sine_fit(np.sin(2 * np.pi * (31 * index / 64 + frequency * 300e-12)))
    assert sine.delay(reference, later) == pytest.approx(300e-12, rel=1e-6)
    assert sine.delay(later, reference) == pytest.approx(-300e-12, rel=1e-6)

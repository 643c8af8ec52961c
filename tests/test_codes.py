# ----------------------------------------------------------------------------
# test_codes.py  code-density linearity and sine spectrum
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import codes as module
from measure.codes import (CODES, LSB, check_coherent, ramp_linearity, read_codes, sine_linearity,
                           spectrum)
from measure.waveform import MeasureError
from printed import printed_figures

FULL_SCALE = 0.8
SAMPLES = 4096
CYCLES = 2039
IDEAL_SNDR = 6.02 * 8 + 1.76


# ------------------------------------------------------------------ stimuli

def levels(widths=None):
    """Transitions 1 to 255 from the widths of codes 1 to 254 in LSB, ideal when none."""
    widths = np.ones(CODES - 2) if widths is None else np.asarray(widths, dtype=float)
    return (-127 + np.concatenate(([0.0], np.cumsum(widths)))) * LSB


def quantise(vin, transitions=None):
    transitions = levels() if transitions is None else transitions
    return np.searchsorted(transitions, vin, side="right")


def ramp(per_code=100):
    return np.linspace(-130 * LSB, 130 * LSB, 260 * per_code)


def sine(amplitude, samples=SAMPLES, cycles=CYCLES):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)


def widths_with(changes):
    widths = np.ones(CODES - 2)
    for code, width in changes.items():
        widths[code - 1] = width
    return widths


def write_codes(path, vin, codes):
    path.write_text("vin code\n" + "".join(f"{value:.9e} {code}\n" for value, code in zip(vin, codes)))
    return path


def figures(arguments, vin, codes, monkeypatch, capsys, tmp_path, name="codes.txt"):
    table = {"vin": vin, "code": np.asarray(codes, dtype=float)}
    return printed_figures(module, name, table, arguments, monkeypatch, capsys, tmp_path)


def fails(arguments, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        module.main(arguments)
    assert stop.value.code not in (0, None)


# ------------------------------------------------------------------ ramp histogram

def test_ideal_ramp_is_linear(monkeypatch, capsys, tmp_path):
    vin = ramp()
    found = figures(["--ramp", "codes.txt"], vin, quantise(vin), monkeypatch, capsys, tmp_path)
    assert found["dnl_lsb"] < 0.05
    assert found["inl_lsb"] < 0.05


@pytest.mark.parametrize("changes, worst_code, worst", [
    ({100: 2.0, 101: 0.4}, 100, +1.0),
    ({100: 0.4, 101: 2.0}, 101, +1.0),
    ({100: 0.1, 101: 1.3}, 100, -0.9),
    ({100: 1.3, 101: 0.1}, 101, -0.9),
])
def test_wide_and_narrow_codes_in_both_orders(changes, worst_code, worst):
    widths = widths_with(changes)
    result = ramp_linearity(quantise(ramp(), levels(widths)))
    expected = widths / widths.mean() - 1
    for code in changes:
        assert result.dnl[code] == pytest.approx(expected[code - 1], abs=0.015)
    assert result.dnl_code == worst_code
    assert result.dnl_signed == pytest.approx(worst, abs=0.02)
    assert result.dnl_lsb == pytest.approx(abs(worst), abs=0.02)


def test_missing_code_reads_minus_one():
    result = ramp_linearity(quantise(ramp(), levels(widths_with({77: 0.0}))))
    assert result.dnl[77] == -1.0
    assert result.dnl_code == 77 and result.dnl_signed == -1.0
    assert result.missing == [77]


@pytest.mark.parametrize("bump, dip, first, second", [
    (0.5, 0.8, 50, 150), (0.5, 0.8, 150, 50), (0.8, 0.5, 50, 150), (0.8, 0.5, 150, 50),
])
def test_inl_worst_keeps_its_sign_and_code(bump, dip, first, second):
    # the bump raises INL over codes first to first + 9, the dip lowers it over second to second + 9
    widths = widths_with({first: 1 + bump, first + 10: 1 - bump, second: 1 - dip, second + 10: 1 + dip})
    result = ramp_linearity(quantise(ramp(), levels(widths)))
    assert result.inl[first + 5] == pytest.approx(bump, abs=0.03)
    assert result.inl[second + 5] == pytest.approx(-dip, abs=0.03)
    if bump > dip:
        assert (result.inl_code, result.inl_signed) == (first, pytest.approx(bump, abs=0.03))
    else:
        assert (result.inl_code, result.inl_signed) == (second, pytest.approx(-dip, abs=0.03))
    assert result.inl_lsb == pytest.approx(max(bump, dip), abs=0.03)


def test_endpoint_fit_removes_a_gain_error():
    result = ramp_linearity(quantise(ramp(), levels(np.full(CODES - 2, 0.9))))
    assert result.dnl_lsb < 0.05 and result.inl_lsb < 0.05


def test_thin_or_short_ramp_is_refused():
    with pytest.raises(MeasureError, match="at least"):
        ramp_linearity(quantise(ramp(per_code=20)))
    inside = np.linspace(-120 * LSB, 120 * LSB, 240 * 100)
    with pytest.raises(MeasureError, match="end codes"):
        ramp_linearity(quantise(inside))


# ------------------------------------------------------------------ sine histogram

def test_sine_histogram_of_an_ideal_quantiser(monkeypatch, capsys, tmp_path):
    vin = sine(1.02 * FULL_SCALE, samples=2 ** 16, cycles=4099)
    arguments = ["--sine", "codes.txt", "--cycles", "4099", "--histogram"]
    found = figures(arguments, vin, quantise(vin), monkeypatch, capsys, tmp_path)
    assert found["dnl_lsb"] < 0.1
    assert found["inl_lsb"] < 0.1


def test_sine_histogram_needs_the_arcsine_correction():
    vin = sine(1.02 * FULL_SCALE, samples=2 ** 16, cycles=4099)
    assert ramp_linearity(quantise(vin)).dnl_lsb > 0.5


def test_sine_histogram_finds_a_wide_code():
    widths = widths_with({100: 2.0, 101: 0.4})
    vin = sine(1.02 * FULL_SCALE, samples=2 ** 16, cycles=4099)
    result = sine_linearity(quantise(vin, levels(widths)))
    expected = widths / widths.mean() - 1
    assert result.dnl[100] == pytest.approx(expected[99], abs=0.1)
    assert result.dnl[101] == pytest.approx(expected[100], abs=0.1)
    assert result.dnl_code == 100


def test_thin_sine_histogram_is_refused(monkeypatch, tmp_path):
    vin = sine(1.02 * FULL_SCALE)
    write_codes(tmp_path / "codes.txt", vin, quantise(vin))
    fails(["--sine", "codes.txt", "--cycles", str(CYCLES), "--histogram"], monkeypatch, tmp_path)


# ------------------------------------------------------------------ spectrum

def test_ideal_sine_reaches_the_ideal_sndr(monkeypatch, capsys, tmp_path):
    vin = sine(0.995 * FULL_SCALE)
    found = figures(["--sine", "codes.txt", "--cycles", str(CYCLES)], vin, quantise(vin), monkeypatch, capsys,
                    tmp_path)
    assert found["sndr_db"] == pytest.approx(IDEAL_SNDR, abs=0.5)
    assert found["enob_bits"] == pytest.approx(8, abs=0.1)
    assert found["sfdr_db"] > found["sndr_db"]


def test_third_harmonic_sets_the_sfdr(monkeypatch, capsys, tmp_path):
    vin = sine(0.98 * FULL_SCALE)
    distorted = vin + 0.01 * sine(0.98 * FULL_SCALE, cycles=3 * CYCLES)
    found = figures(["--sine", "codes.txt", "--cycles", str(CYCLES)], vin, quantise(distorted), monkeypatch,
                    capsys, tmp_path)
    assert found["sfdr_db"] == pytest.approx(40, abs=0.5)
    assert found["sndr_db"] < 40.5


def test_half_amplitude_loses_six_db():
    full = spectrum(quantise(sine(0.995 * FULL_SCALE)), CYCLES)
    half = spectrum(quantise(sine(0.995 * FULL_SCALE / 2)), CYCLES)
    assert full.sndr_db - half.sndr_db == pytest.approx(6.02, abs=0.5)


@pytest.mark.parametrize("third, fifth", [(0.01, 0.00316), (0.00316, 0.01)])
def test_sfdr_picks_the_larger_spur_in_both_orders(third, fifth):
    carrier = sine(0.98 * FULL_SCALE)
    distorted = (carrier + third * sine(0.98 * FULL_SCALE, cycles=3 * CYCLES)
                 + fifth * sine(0.98 * FULL_SCALE, cycles=5 * CYCLES))
    result = spectrum(quantise(distorted), CYCLES)
    assert result.sfdr_db == pytest.approx(40, abs=0.5)
    assert result.spur_bin == (3 * CYCLES % SAMPLES if third > fifth else 5 * CYCLES % (2 * SAMPLES))


def test_signal_bin_must_be_the_largest():
    small = 0.2 * sine(FULL_SCALE) + 0.7 * sine(FULL_SCALE, cycles=1001)
    with pytest.raises(MeasureError, match="larger than the signal"):
        spectrum(quantise(small), CYCLES)


@pytest.mark.parametrize("samples, cycles", [(4096, 2048), (4096, 2050), (4096, 0), (4096, 2038), (4095, 2039)])
def test_inconsistent_cycles_are_refused(samples, cycles):
    vin = sine(0.9 * FULL_SCALE, samples=4096)[:samples]
    with pytest.raises(MeasureError):
        check_coherent(vin, cycles)


def test_coherent_vin_passes():
    check_coherent(sine(0.9 * FULL_SCALE), CYCLES)
    check_coherent(sine(0.45 * FULL_SCALE), CYCLES)


# ------------------------------------------------------------------ bad input

def test_missing_file_fails(monkeypatch, tmp_path):
    fails(["--ramp", "absent.txt"], monkeypatch, tmp_path)
    with pytest.raises(MeasureError):
        read_codes(tmp_path / "absent.txt")


@pytest.mark.parametrize("line", ["0.1 12 7", "0.1", "0.1 twelve", "nan 12", "0.1 12.5", "vin code"])
def test_garbled_line_fails(monkeypatch, tmp_path, line):
    vin = ramp()
    path = write_codes(tmp_path / "codes.txt", vin, quantise(vin))
    lines = path.read_text().splitlines()
    lines[5000] = line
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_codes(path)
    fails(["--ramp", "codes.txt"], monkeypatch, tmp_path)


@pytest.mark.parametrize("code", [256, -1])
def test_code_out_of_range_fails(monkeypatch, tmp_path, code):
    vin = ramp()
    codes = quantise(vin)
    codes[-1] = code
    write_codes(tmp_path / "codes.txt", vin, codes)
    fails(["--ramp", "codes.txt"], monkeypatch, tmp_path)


def test_wrong_length_fails(monkeypatch, tmp_path):
    vin = sine(0.995 * FULL_SCALE)
    write_codes(tmp_path / "short.txt", vin[:-7], quantise(vin[:-7]))
    fails(["--sine", "short.txt", "--cycles", str(CYCLES)], monkeypatch, tmp_path)
    write_codes(tmp_path / "codes.txt", vin, quantise(vin))
    fails(["--sine", "codes.txt", "--cycles", str(CYCLES), "--samples", "8192"], monkeypatch, tmp_path)
    fails(["--sine", "codes.txt", "--cycles", "2041"], monkeypatch, tmp_path)


def test_options_must_match_the_mode(monkeypatch, tmp_path):
    vin = ramp()
    write_codes(tmp_path / "codes.txt", vin, quantise(vin))
    fails(["--ramp", "codes.txt", "--cycles", "7"], monkeypatch, tmp_path)
    fails(["--sine", "codes.txt"], monkeypatch, tmp_path)
    fails([], monkeypatch, tmp_path)

# ----------------------------------------------------------------------------
# test_model_rtl.py  pipeline model, logic bench and reset test in Icarus
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
IDEAL = ROOT / "tests" / "cases" / "model_ideal.params"
NO_RESET = ROOT / "tests" / "cases" / "correction_no_reset.patch"
FAULT = ROOT / "tests" / "faults" / "stage2_delay.patch"
VREF = 0.8
LSB = VREF / 128

PACKAGE = ROOT / "rtl" / "clockpipe_model_pkg.sv"
MODEL = ROOT / "rtl" / "clockpipe_model.sv"
CORRECTION = ROOT / "rtl" / "clockpipe_correction.sv"


def build(folder, top, sources):
    output = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(output), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    return output


def run(vvp, *plusargs, cwd=None):
    return subprocess.run(["vvp", "-n", str(vvp), *plusargs], capture_output=True, text=True, cwd=cwd, timeout=120)


def figure(output, name):
    found = re.findall(rf"^{name} = (-?\d+)$", output, re.MULTILINE)
    assert len(found) == 1, output
    return int(found[0])


def ideal_code(vin):
    return np.clip(np.floor(128 * (np.asarray(vin) / VREF + 1)), 0, 255).astype(int)


def parameters(folder, name, **changes):
    text = IDEAL.read_text()
    for key, value in changes.items():
        key = key.replace("__", ".")
        text, count = re.subn(rf"^{re.escape(key)}\s+\S+$", f"{key} {value}", text, flags=re.MULTILINE)
        assert count == 1, key
    path = folder / name
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vvp")
    return {
        "codes": build(folder, "model_codes_tb", [PACKAGE, MODEL, CORRECTION, ROOT / "tb" / "model_codes_tb.sv"]),
        "residue": build(folder, "model_residue_tb", [PACKAGE, ROOT / "tb" / "model_residue_tb.sv"]),
        "threshold": build(folder, "model_threshold_tb", [PACKAGE, ROOT / "tb" / "model_threshold_tb.sv"]),
        "bench": build(folder, "logic_bench", [PACKAGE, MODEL, CORRECTION, ROOT / "tb" / "logic_bench.sv"]),
        "reset": build(folder, "logic_reset", [CORRECTION, ROOT / "tb" / "logic_reset.sv"]),
    }


def convert(built, folder, params, vin, slope=None):
    slope = np.zeros(len(vin)) if slope is None else slope
    inputs = folder / "inputs.txt"
    inputs.write_text("".join(f"{v:.12e} {s:.6e}\n" for v, s in zip(vin, slope)))
    codes = folder / "codes.txt"
    result = run(built["codes"], f"+model_params={params}", f"+inputs={inputs}", f"+codes={codes}")
    assert result.returncode == 0, result.stdout + result.stderr
    table = np.loadtxt(codes, ndmin=2)
    assert len(table) == len(vin)
    np.testing.assert_allclose(table[:, 0], vin, rtol=0, atol=1e-12)
    return table[:, 1].astype(int)


def ramp(first_code, last_code, points_per_lsb):
    """Points at odd multiples of half a step, never on a code edge."""
    count = (last_code - first_code) * points_per_lsb
    return VREF * ((first_code + (np.arange(count) + 0.5) / points_per_lsb) / 128 - 1)


def widths(codes, points_per_lsb):
    return np.bincount(codes, minlength=256) / points_per_lsb


# ------------------------------------------------------------------ model codes

def test_ideal_parameters_give_the_ideal_quantiser(built, tmp_path):
    vin = np.concatenate([[-VREF, VREF], ramp(0, 256, 16)])
    codes = convert(built, tmp_path, IDEAL, vin)
    assert (codes == ideal_code(vin)).all()
    assert set(codes) == set(range(256))


def test_stage1_ratio_widens_the_codes_beside_its_transitions(built, tmp_path):
    # Residue (1 + a) vin - D a vref with a = 1.01 and g = 1 + a overshoots
    # by 0.01 vref at vin = +-vref/4, so the word steps back by one there.
    # In LSB, codes 159 and 96 span (128 (a - 0.5) + 2) / g - 32, codes 160
    # and 95 span 32 - 62 / g, and every other code 2 / g.
    ratio = 1.01
    gain = 1 + ratio
    wide = (128 * (ratio - 0.5) + 2) / gain - 32
    narrow = 32 - 62 / gain
    ordinary = 2 / gain
    assert wide == pytest.approx(1.4726, abs=1e-4) and narrow == pytest.approx(1.1542, abs=1e-4)

    points = 128
    params = parameters(tmp_path, "ratio.params", stage1__ratio=ratio)
    vin = np.concatenate([ramp(86, 106, points), ramp(150, 170, points)])
    codes = convert(built, tmp_path, params, vin)
    measured = widths(codes, points)
    tolerance = 1.5 / points
    for code, width in [(95, narrow), (96, wide), (159, wide), (160, narrow)]:
        assert measured[code] == pytest.approx(width, abs=tolerance), code
    assert measured[161:169].sum() == pytest.approx(8 * ordinary, abs=tolerance)
    assert measured[87:95].sum() == pytest.approx(8 * ordinary, abs=tolerance)

    upper = codes[len(codes) // 2:]
    crossing = np.searchsorted(vin[len(codes) // 2:], VREF / 4)
    assert (upper[crossing - 1], upper[crossing]) == (160, 159)


def test_aperture_term_moves_the_stage1_decision(built, tmp_path):
    # The comparators see vin + 1 ns x 0.3 V/ns. At -0.052 V they choose
    # D = +1 and the residue of -0.904 V leaves the range, while -0.302 V is
    # still inside the redundancy. Twice the term would spoil -0.302 V too,
    # and the opposite slope leaves -0.052 V inside.
    params = parameters(tmp_path, "skew.params", aperture_skew="1e-9")
    vin = np.array([-0.052, -0.302, -0.052])
    slope = np.array([3e8, 3e8, -3e8])
    codes = convert(built, tmp_path, params, vin, slope)
    assert list(ideal_code(vin)) == [119, 79, 119]
    assert list(codes) == [128, 79, 119]


def test_noise_is_seeded_and_of_its_rms(built, tmp_path):
    params = parameters(tmp_path, "noise.params", noise_rms=LSB)
    vin = np.full(2000, 0.5 * LSB)
    inputs = tmp_path / "inputs.txt"
    inputs.write_text("".join(f"{v:.12e} 0\n" for v in vin))
    spread = {}
    for seed in (1, 1, 2):
        codes = tmp_path / f"codes{seed}.txt"
        result = run(built["codes"], f"+model_params={params}", f"+inputs={inputs}", f"+codes={codes}", f"+seed={seed}")
        assert result.returncode == 0, result.stderr
        spread.setdefault(seed, []).append(np.loadtxt(codes)[:, 1])
    first, again = spread[1]
    assert (first == again).all()
    assert not (first == spread[2][0]).all()
    # a 1 LSB rms normal draw, quantised: sqrt(1 + 1/12) LSB
    assert np.std(first) == pytest.approx(np.sqrt(1 + 1 / 12), rel=0.1)


@pytest.mark.parametrize("trouble", ["no file", "no plusarg", "garbled value", "extra field", "missing key",
                                     "unknown key", "repeated key"])
def test_bad_parameters_stop_the_run(built, tmp_path, trouble):
    inputs = tmp_path / "inputs.txt"
    inputs.write_text("0.1 0\n")
    text = IDEAL.read_text()
    edits = {
        "garbled value": text.replace("stage3.gain           1e12", "stage3.gain           1e12x"),
        "extra field": text.replace("stage2.offset         0", "stage2.offset         0 0"),
        "missing key": text.replace("stage4.settle         0\n", ""),
        "unknown key": text + "stage7.gain 1e12\n",
        "repeated key": text + "vref 0.8\n",
    }
    plusargs = [f"+inputs={inputs}", f"+codes={tmp_path / 'codes.txt'}"]
    if trouble == "no file":
        plusargs.append(f"+model_params={tmp_path / 'absent.params'}")
    elif trouble != "no plusarg":
        assert edits[trouble] != text
        path = tmp_path / "bad.params"
        path.write_text(edits[trouble])
        plusargs.append(f"+model_params={path}")
    result = run(built["codes"], *plusargs)
    assert result.returncode != 0
    assert "model parameters" in result.stdout + result.stderr
    assert not (tmp_path / "codes.txt").exists()


def test_garbled_input_line_stops_the_run(built, tmp_path):
    inputs = tmp_path / "inputs.txt"
    inputs.write_text("0.1 0\n0.2 zero\n")
    result = run(built["codes"], f"+model_params={IDEAL}", f"+inputs={inputs}", f"+codes={tmp_path / 'codes.txt'}")
    assert result.returncode != 0
    assert not (tmp_path / "codes.txt").exists()


# ------------------------------------------------------------------ residue driver

def test_residue_follows_the_stage_equation(built, tmp_path):
    params = parameters(tmp_path, "stage.params", stage1__ratio=1.01, stage1__parasitic=0.5, stage1__gain=1000,
                        stage1__settle=0.001, stage1__offset=0.002)
    inputs = tmp_path / "inputs.txt"
    cases = [(0.1, 0), (0.3, 1), (-0.3, -1), (0.3, -1)]
    inputs.write_text("".join(f"{v} {d}\n" for v, d in cases))
    residues = tmp_path / "residues.txt"
    result = run(built["residue"], f"+model_params={params}", f"+inputs={inputs}", f"+residues={residues}")
    assert result.returncode == 0, result.stderr
    table = np.loadtxt(residues)
    for (vin, d), row in zip(cases, table):
        expected = 0.999 * (2.01 * vin - d * 1.01 * VREF) / (1 + 2.51 / 1000) + 0.002
        assert row[:2] == pytest.approx([vin, d])
        assert row[2] == pytest.approx(expected, abs=1e-9)


def test_residue_driver_refuses_a_bad_decision(built, tmp_path):
    inputs = tmp_path / "inputs.txt"
    inputs.write_text("0.1 2\n")
    result = run(built["residue"], f"+model_params={IDEAL}", f"+inputs={inputs}",
                 f"+residues={tmp_path / 'residues.txt'}")
    assert result.returncode != 0


# ------------------------------------------------------------------ threshold sweep

def sweep_rows(output):
    rows = {}
    for line in output.splitlines():
        parts = line.split()
        if len(parts) == 4 and re.fullmatch(r"-?\d+", parts[0]):
            rows.setdefault(int(parts[0]), []).append((int(parts[1]), float(parts[2]), parts[3]))
    return rows


def test_threshold_sweep_limit_is_the_redundancy(built):
    result = run(built["threshold"])
    assert result.returncode == 0, result.stderr
    assert 190 <= figure(result.stdout, "threshold_limit_mv") <= 210
    rows = sweep_rows(result.stdout)
    assert len(rows) == 121 and len(rows[0]) == 2
    assert all(row[2] == "yes" for row in rows[200] + rows[-200])
    assert rows[205][0][2] == rows[-205][0][2] == "no"
    assert rows[205][0][1] > 1 and rows[300][0][0] > 0


@pytest.mark.parametrize("offset, expected", [(0.05, 150), (-0.05, 150)])
def test_threshold_sweep_takes_the_worse_sign(built, tmp_path, offset, expected):
    # A stage-1 offset of +50 mV leaves 150 mV on the + side, -50 mV on the
    # - side, so the limit must come from whichever side is worse.
    params = parameters(tmp_path, "offset.params", stage1__threshold_high=offset, stage1__threshold_low=offset)
    result = run(built["threshold"], f"+model_params={params}", "+step_mv=50", "+last_mv=250")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "threshold_limit_mv") == expected


# ------------------------------------------------------------------ logic

def test_reset_leaves_no_unknown_output(built):
    result = run(built["reset"])
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == 0


def patched_correction(folder, patch):
    """A copy of the correction logic with a deliberate test bug applied."""
    (folder / "rtl").mkdir()
    shutil.copy(CORRECTION, folder / "rtl")
    patched = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout
    copy = folder / "rtl" / "clockpipe_correction.sv"
    assert copy.read_text() != CORRECTION.read_text()
    return copy


def test_reset_test_catches_a_register_out_of_reset(tmp_path):
    vvp = build(tmp_path, "logic_reset", [patched_correction(tmp_path, NO_RESET), ROOT / "tb" / "logic_reset.sv"])
    result = run(vvp)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") > 0


def test_logic_bench_passes_on_the_product(built):
    result = run(built["bench"], "+seed=1")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") == 0
    assert figure(result.stdout, "words_checked") >= 4098


def test_logic_bench_fails_on_the_planted_fault(tmp_path):
    vvp = build(tmp_path, "logic_bench", [PACKAGE, MODEL, patched_correction(tmp_path, FAULT),
                                          ROOT / "tb" / "logic_bench.sv"])
    result = run(vvp, "+seed=1")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") > 0
    assert figure(result.stdout, "words_checked") >= 4098

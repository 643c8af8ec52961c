# ----------------------------------------------------------------------------
# plots.py  datasheet curves from the sign-off run folders
# ----------------------------------------------------------------------------
"""Draw the datasheet's curves from the tables that a sign-off run left.

Reads the typical-corner run folders of `signoff run signoff/clockpipe.toml`
(build/signoff/clockpipe/spec) and writes PNG files into doc/.
"""

import argparse
import contextlib
import io
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import codes, loop, model_widths, residue  # noqa: E402
from measure.model import CORNER_FACTORS, SINE_CYCLES, WIDTH_SPAN  # noqa: E402
from measure.waveform import read_table  # noqa: E402

STYLE = {"figure.figsize": (6.4, 3.6), "figure.dpi": 100, "font.size": 9, "axes.grid": True, "grid.alpha": 0.3}


def residue_transfer(run, out):
    table = read_table(run / "residue" / "tt" / "residue.txt", residue.COLUMNS)
    with contextlib.redirect_stdout(io.StringIO()):
        points = residue.stages(table, 33, 3)[0]
    points = sorted(points, key=lambda point: point[1])
    vin = np.array([point[1] for point in points])
    vout = np.array([point[3] for point in points])
    error = np.array([point[4] for point in points]) * 1e3
    figure, left = plot.subplots()
    left.plot(vin, vout, "o-", markersize=3, label="residue")
    left.set_xlabel("stage-1 input (V differential)")
    left.set_ylabel("residue (V differential)")
    right = left.twinx()
    right.plot(vin, error, "s--", color="tab:red", markersize=3, label="error")
    right.set_ylabel("error against 2 Vin - D Vref (mV)", color="tab:red")
    left.set_title("Stage-1 residue, extracted, tt, 10 MS/s")
    figure.tight_layout()
    figure.savefig(out / "residue_transfer.png")


def loop_gain(run, out):
    table = loop.read_sweep(run / "ota_loop" / "tt" / "full_balanced.txt", loop.RATIOS)
    gain = loop.loop_gain(table)
    frequency = table["frequency"]
    figure, left = plot.subplots()
    left.semilogx(frequency, 20 * np.log10(np.abs(gain)), label="|T|")
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("loop gain (dB)")
    right = left.twinx()
    right.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color="tab:red")
    right.set_ylabel("phase (degrees)", color="tab:red")
    left.set_title("Stage-1 OTA loop gain, extracted, tt, balanced output")
    figure.tight_layout()
    figure.savefig(out / "ota_loop_gain.png")


def linearity(run, out):
    """DNL and INL of the 3-sigma corner of the spreads with the worst DNL,
    from the code widths that the model bench wrote, in its corner order."""
    folder = run / "model" / "tt" / "model"
    parts = sorted(folder.glob("corners_*.widths"), key=lambda path: int(path.stem.split("_")[1]))
    if not parts:
        raise SystemExit(f"plots: no corner widths in {folder}")
    widths = np.vstack([model_widths.read_widths(path, len(path.read_text().split("\n")) - 1,
                                                 2 * WIDTH_SPAN) for path in parts])
    if len(widths) != 2 ** len(CORNER_FACTORS):
        raise SystemExit(f"plots: {len(widths)} corners in {folder}, {2 ** len(CORNER_FACTORS)} expected")
    found = model_widths.linearity(widths)
    index_worst = max(range(len(found)), key=lambda index: found[index].dnl_lsb)
    name, found = f"corner {index_worst}", found[index_worst]
    figure, (top, bottom) = plot.subplots(2, 1, sharex=True)
    index = np.arange(codes.CODES)
    top.step(index, found.dnl, where="mid")
    top.set_ylabel("DNL (LSB)")
    bottom.step(index, found.inl, where="mid")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"Model code widths, tt, worst of the 3-sigma corners ({name})")
    figure.tight_layout()
    figure.savefig(out / "linearity.png")


def spectrum(run, out):
    found = codes.read_codes(run / "model" / "tt" / "model" / "sine.codes")[1]
    power = codes.bin_powers(found - np.mean(found))
    full = power.max()
    frequency = np.arange(len(power)) / (2 * (len(power) - 1)) * 10
    result = codes.spectrum(found, SINE_CYCLES)
    figure, axis = plot.subplots()
    axis.plot(frequency[1:], 10 * np.log10(np.maximum(power[1:], 1e-30) / full), linewidth=0.6)
    axis.set_ylim(-120, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dB against the signal)")
    axis.set_title(f"Model output spectrum, tt, 4.98 MHz input: SNDR {result.sndr_db:.1f} dB, "
                   f"SFDR {result.sfdr_db:.1f} dB")
    figure.tight_layout()
    figure.savefig(out / "spectrum.png")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "clockpipe" / "spec"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    options = parser.parse_args(arguments)
    run, out = pathlib.Path(options.run), pathlib.Path(options.out)
    plot.rcParams.update(STYLE)
    for draw in (residue_transfer, loop_gain, linearity, spectrum):
        draw(run, out)
        plot.close("all")


if __name__ == "__main__":
    main()

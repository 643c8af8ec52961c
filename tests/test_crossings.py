# ----------------------------------------------------------------------------
# test_crossings.py  crossing configurations and their table
# ----------------------------------------------------------------------------
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import crossings  # noqa: E402


def test_configuration_adds_one_corner_and_a_name():
    crossing = ("ff_cold", "ff", 1.9, -40, "low")
    text = crossings.configuration(crossing)
    parsed = tomllib.loads(text)
    assert parsed["name"] == "crossing_ff_cold"
    assert parsed["corner"] == [{"name": "ff_cold", "process": "ff", "vdd": 1.9,
                                 "temp": -40, "res": "low", "cap": "low"}]
    assert [bench["name"] for bench in parsed["bench"]] == \
        [bench["name"] for bench in tomllib.loads(crossings.CONFIG.read_text())["bench"]]


def test_configuration_drops_only_the_rows_that_pin_a_condition():
    parsed = tomllib.loads(crossings.configuration(("ff_cold", "ff", 1.9, -40, "low")))
    original = tomllib.loads(crossings.CONFIG.read_text())
    kept = [spec["name"] for spec in parsed["spec"]]
    assert kept == [spec["name"] for spec in original["spec"] if "at" not in spec] + ["half_residue_error"]
    assert len(kept) < len(original["spec"])
    assert "residue_error_fast_cold" not in kept and "clock_gap" in kept


def test_table_keeps_each_crossing_in_its_column():
    names = [name for name, *_ in crossings.CROSSINGS]
    results = {names[0]: [{"row": "clock_gap", "value": "1.4"}],
               names[-1]: [{"row": "clock_gap", "value": "2.1"},
                           {"row": "residue_error", "value": "0.12"}]}
    lines = crossings.table(results, {"clock_gap": "at least 1.5 ns"}).splitlines()
    start = lines.index("   * - clock_gap")
    cells = lines[start + 2:start + 2 + len(names)]
    assert cells[0] == "     - 1.4" and cells[-1] == "     - 2.1"
    assert all(cell == "     - " for cell in cells[1:-1])
    assert "   * - residue_error" in lines


def test_table_rounds_figures_and_keeps_what_signoff_added():
    name = crossings.CROSSINGS[0][0]
    results = {name: [{"row": "comparator_offset", "value": "6.6234468716781105",
                       "where": f"{name}, sigma of 30 samples"},
                      {"row": "residue_error_20msps", "value": "0.11656", "where": f"{name} fs=20000000.0"}]}
    text = crossings.table(results, {})
    assert "     - 6.623 (sigma of 30 samples)" in text
    assert "     - 0.1166 (fs=20000000.0)" in text

# ----------------------------------------------------------------------------
# test_merge_fingers.py  parallel fingers of an extracted netlist joined
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_lvt"


def subckt(*body):
    return [".subckt cell A B G VSS", *body, ".ends cell"]


def devices(lines):
    out = {}
    for line in lines:
        if line.startswith("X"):
            name, nodes, model, parameters = merge_fingers.parse_device(line)
            out[name] = (nodes, model, parameters)
    return out


def test_fingers_in_parallel_become_one_with_their_areas_summed():
    lines = merge_fingers.merge(subckt(
        f"X0 A G B VSS {NFET} ad=1 pd=4 as=2 ps=8 w=4 l=0.5",
        f"X1 B G A VSS {NFET} ad=3 pd=12 as=1 ps=4 w=4 l=0.5",
        "Cw0 A B 1e-15"))
    merged = devices(lines)
    assert list(merged) == ["X0"]
    nodes, model, parameters = merged["X0"]
    assert nodes == ["A", "G", "B", "VSS"] and model == NFET
    assert parameters["m"] == "2"
    # X1 is drawn the other way round: its as (1) is on A, its ad (3) on B
    assert float(parameters["ad"]) * 2 == pytest.approx(1 + 1)
    assert float(parameters["as"]) * 2 == pytest.approx(2 + 3)
    assert float(parameters["pd"]) * 2 == pytest.approx(4 + 4)
    assert float(parameters["ps"]) * 2 == pytest.approx(8 + 12)
    assert "Cw0 A B 1e-15" in lines


@pytest.mark.parametrize("other", [
    f"X1 A VSS B VSS {NFET} ad=1 pd=4 as=1 ps=4 w=4 l=0.5",     # another gate
    f"X1 A G B VSS {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.5",       # another width
    f"X1 A G B VSS {NFET} ad=1 pd=4 as=1 ps=4 w=4 l=1",         # another length
    f"X1 A G B VSS {PFET} ad=1 pd=4 as=1 ps=4 w=4 l=0.5",       # another model
    f"X1 A G B A {NFET} ad=1 pd=4 as=1 ps=4 w=4 l=0.5",         # another bulk
])
def test_devices_that_differ_stay_apart(other):
    merged = devices(merge_fingers.merge(subckt(f"X0 A G B VSS {NFET} ad=1 pd=4 as=1 ps=4 w=4 l=0.5", other)))
    assert sorted(merged) == ["X0", "X1"]
    assert all(parameters["m"] == "1" for _, _, parameters in merged.values())


def test_capacitors_are_never_joined():
    mim = "sky130_fd_pr__cap_mim_m3_1"
    lines = merge_fingers.merge(subckt(f"X0 A B {mim} l=6.92 w=6.92", f"X1 A B {mim} l=6.92 w=6.92"))
    assert sorted(devices(lines)) == ["X0", "X1"]


@pytest.mark.parametrize("body", [
    [f"X0 A G B {NFET} w=4 l=0.5"],                              # three nodes
    [f"X0 A G B VSS {NFET} ad=1 w=4"],                           # no length
    [f"X0 A G B VSS {NFET} w=4 l=0.5 m=2"],                      # already multiplied
    [f"X0 A G B VSS {NFET} w= l=0.5"],                           # empty value
    [f"X0 A G B VSS {NFET} ad=1 w=4 l=0.5", f"X1 A G B VSS {NFET} w=4 l=0.5"],  # ad on one only
    [f"X0 A G B VSS {NFET}", "+ w=4 l=0.5"],                     # continuation
])
def test_garbled_device_fails(body):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(subckt(*body))


def test_unclosed_or_missing_subcircuit_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([".subckt cell A B", f"X0 A A B B {NFET} w=1 l=1"])
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["* nothing here"])


def test_missing_input_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        merge_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])


def test_command_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text("\n".join(subckt(f"X0 A G B VSS {NFET} w=4 l=0.5", f"X1 A G B VSS {NFET} w=4 l=0.5")) + "\n")
    assert merge_fingers.main([str(source), str(tmp_path / "out.spice")]) == 0
    text = (tmp_path / "out.spice").read_text()
    assert "m=2" in text and "X1" not in text

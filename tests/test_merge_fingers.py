# ----------------------------------------------------------------------------
# test_merge_fingers.py  parallel fingers of an extracted netlist joined
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "layout"))
import mdac_full  # noqa: E402
import merge_fingers  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
LVT = "sky130_fd_pr__nfet_01v8_lvt"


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
    assert parameters["m"] == "2" and parameters["mult"] == "2"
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
    assert all(parameters["m"] == parameters["mult"] == "1" for _, _, parameters in merged.values())


def test_shorted_dummy_hands_its_diffusion_to_its_neighbour():
    # One finger with a dummy on its drain side, strips 0.5 by 4 as Magic
    # writes them: the dummy's second terminal holds all of node A (4, 18).
    merged = devices(merge_fingers.merge(subckt(
        f"X0 A G B VSS {NFET} ad=1 pd=4.5 as=2 ps=9 w=4 l=0.5",
        f"X1 A A A VSS {NFET} ad=1 pd=4.5 as=4 ps=18 w=4 l=0.5")))
    dummy = merged["X1"][2]
    assert [float(dummy[key]) for key in ("ad", "as", "pd", "ps")] == [0, 0, 0, 0]
    assert dummy["m"] == dummy["mult"] == "1"
    finger = merged["X0"][2]
    assert float(finger["ad"]) == pytest.approx(4)
    assert float(finger["pd"]) == pytest.approx(18 - 2 * 4)       # the dummy's gate edges stay with it
    assert (float(finger["as"]), float(finger["ps"])) == (2, 9)


def test_shorted_transistor_alone_on_its_node_keeps_the_node():
    merged = devices(merge_fingers.merge(subckt(
        f"X0 A G B VSS {PFET} ad=1 pd=4.5 as=2 ps=9 w=4 l=0.5",
        f"X1 A A A VSS {NFET} ad=1 pd=4.5 as=4 ps=18 w=4 l=0.5")))
    dummy = merged["X1"][2]
    assert [float(dummy[key]) for key in ("ad", "as", "pd", "ps")] == pytest.approx([2, 2, 9, 9])
    assert float(merged["X0"][2]["ad"]) == 1


@pytest.mark.parametrize("body", [
    [f"X0 A G B VSS {NFET} ad=3 pd=13 as=2 ps=9 w=4 l=0.5",
     f"X1 A A A VSS {NFET} ad=1 pd=4.5 as=2 ps=9 w=4 l=0.5"],             # less than its devices carry
    [f"X0 A G B VSS {NFET} w=4 l=0.5", f"X1 A A A VSS {NFET} w=4 l=0.5"],  # no areas
    [f"X0 A G B VSS {NFET} ad=1 pd=4.5 as=2 ps=9 w=4 l=0.5",
     f"X1 A A A VSS {NFET} ad=1 pd=4.5 as=4 ps=18 w=4 l=0.5",
     f"X2 A A A VSS {LVT} ad=1 pd=4.5 as=0 ps=0 w=4 l=0.5"],              # two models
])
def test_shorted_transistors_that_cannot_be_cleared_fail(body):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(subckt(*body))


def test_capacitors_are_never_joined():
    mim = "sky130_fd_pr__cap_mim_m3_1"
    lines = merge_fingers.merge(subckt(f"X0 A B {mim} l=6.92 w=6.92", f"X1 A B {mim} l=6.92 w=6.92"))
    assert sorted(devices(lines)) == ["X0", "X1"]


@pytest.mark.parametrize("body", [
    [f"X0 A G B {NFET} w=4 l=0.5"],                              # three nodes
    [f"X0 A G B VSS {NFET} ad=1 w=4"],                           # no length
    [f"X0 A G B VSS {NFET} ad=1 l=0.5"],                         # no width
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
    assert "m=2 mult=2" in text and "X1" not in text


# ----------------------------------------------------------------------------
# drawn MDAC against its merged netlists
# ----------------------------------------------------------------------------
MERGED = ROOT / "build" / "merged"


def drawn_diffusion(rows):
    """Area and perimeter (um2, um) of every net's source/drain strips, each SD by the width."""
    drawn = {}
    for row in rows:
        for part in row.segments:
            for net in part.nets:
                if net:
                    area, perimeter = drawn.get(net.upper(), (0.0, 0.0))
                    drawn[net.upper()] = (area + mdac_full.SD * part.width,
                                          perimeter + 2 * (mdac_full.SD + part.width))
    return drawn


def junctions(path):
    """Area and perimeter of every node's junctions in a netlist, multipliers applied.

    The kit's BSIM4 cards use perMod = 1, which charges a terminal's gate edge
    from W even when its perimeter is smaller, so the model sees max(P, W).
    """
    found = {}
    for line in path.read_text().splitlines():
        if not line.startswith("X"):
            continue
        _, nodes, model, parameters = merge_fingers.parse_device(line)
        if not merge_fingers.is_mos(model):
            continue
        count, width = float(parameters.get("m", 1)), float(parameters["w"])
        for node, area, perimeter in ((nodes[0], "ad", "pd"), (nodes[2], "as", "ps")):
            total_area, total_perimeter = found.get(node.upper(), (0.0, 0.0))
            found[node.upper()] = (total_area + count * float(parameters[area]),
                                   total_perimeter + count * max(float(parameters[perimeter]), width))
    return found


OTA_DRAWN = drawn_diffusion(mdac_full.ota_rows())
OTA_INSIDE = sorted(net for net in OTA_DRAWN if net not in mdac_full.OTA_PORTS)


def test_drawn_ota_has_the_folding_nodes_and_tail():
    assert {"FOLDP", "FOLDN", "TAIL"} <= set(OTA_INSIDE)


@pytest.mark.parametrize("net", sorted(OTA_DRAWN))
def test_ota_junctions_are_the_drawn_diffusion(net):
    area, perimeter = junctions(MERGED / "ota_full.spice")[net]
    drawn_area, drawn_perimeter = OTA_DRAWN[net]
    assert area == pytest.approx(drawn_area, rel=0.05)
    assert perimeter == pytest.approx(drawn_perimeter, rel=0.05)


@pytest.mark.parametrize("net", OTA_INSIDE)
def test_mdac_junctions_inside_the_ota_are_the_drawn_diffusion(net):
    area, perimeter = junctions(MERGED / "mdac_full.spice")["XOTA_" + net]
    drawn_area, drawn_perimeter = OTA_DRAWN[net]
    assert area == pytest.approx(drawn_area, rel=0.05)
    assert perimeter == pytest.approx(drawn_perimeter, rel=0.05)

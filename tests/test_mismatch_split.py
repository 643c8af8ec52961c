# ----------------------------------------------------------------------------
# test_mismatch_split.py  netlist rewriting of the split mismatch run
# ----------------------------------------------------------------------------
import pytest

from measure.mismatch_split import kit_devices, rewrite
from measure.waveform import MeasureError

NETLIST = """* cells
.subckt ota_full VDD VSS INP INN OUTP OUTN
XM1 OUTP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58     ; input pair
XM2 OUTN INN TAIL VSS sky130_fd_pr__nfet_01v8
+ w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends ota_full

.subckt cmfb_full VDD VSS OUTP OUTN CMC
XC1 OUTP CMC sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
XM1 CMC OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2
.ends cmfb_full

.subckt mdac_full_network VDD VSS INP XP OUTP S SB
XCS XP BS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XSI INP BS S SB VDD VSS mdac_full_tg
CW XP VSS 4f
.ends mdac_full_network

.subckt mdac_full_tg A B G GB VDD VSS
XN A G B VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.35
XP A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35
.ends mdac_full_tg

.subckt mdac_half_network VDD VSS INP XP
XCS XP INP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends mdac_half_network

.subckt ota_half VDD VSS INP OUTP
XM1 OUTP INP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
.ends ota_half

.subckt cmfb_half VDD VSS OUTP CMC
XM1 CMC OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends cmfb_half

.subckt reference_ladder VSS VREFP VREFN
XR1 VREFP VREFN VSS sky130_fd_pr__res_high_po w=0.35 l=10
.ends reference_ladder
"""

# line number (from 1) of every kit device
DEVICES = {"ota pair": 3, "ota pair, continued": 5, "cmfb capacitor": 9, "cmfb switch": 10,
           "mdac_full capacitor": 14, "tg nfet": 20, "tg pfet": 21, "mdac_half capacitor": 25,
           "ota_half": 29, "cmfb_half": 33, "ladder": 37}


def changed(part):
    text, kept = rewrite(NETLIST, part)
    before, after = NETLIST.splitlines(), text.splitlines()
    assert len(before) == len(after)
    return {number for number, (old, new) in enumerate(zip(before, after), start=1) if old != new}, kept, after


def off(*names):
    return {DEVICES[name] for name in names}


# ------------------------------------------------------------------ parts
def test_capacitors_keep_the_mdac_capacitors_alone():
    lines, kept, _ = changed("capacitors")
    assert kept == 2
    assert lines == off("ota pair", "ota pair, continued", "cmfb capacitor", "cmfb switch", "tg nfet",
                        "tg pfet", "ota_half", "cmfb_half", "ladder")


def test_ota_keeps_every_ota_and_cmfb_transistor():
    lines, kept, _ = changed("ota")
    assert kept == 5
    assert lines == off("cmfb capacitor", "mdac_full capacitor", "tg nfet", "tg pfet", "mdac_half capacitor",
                        "ladder")


def test_switches_reach_the_helper_subcircuit():
    lines, kept, _ = changed("switches")
    assert kept == 2
    assert lines == off("ota pair", "ota pair, continued", "cmfb capacitor", "cmfb switch", "mdac_full capacitor",
                        "mdac_half capacitor", "ota_half", "cmfb_half", "ladder")


def test_all_changes_nothing():
    text, kept = rewrite(NETLIST, "all")
    assert text == NETLIST
    assert kept == 11


# ------------------------------------------------------------------ line text
def test_mult_goes_ahead_of_the_comment_and_replaces_an_old_one():
    _, _, after = changed("capacitors")
    assert after[DEVICES["ota pair"] - 1].endswith("ps=16.58 mult=1e12 ; input pair")
    assert after[DEVICES["ota pair, continued"] - 1] == "+ w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1e12"
    assert after[DEVICES["cmfb switch"] - 1].endswith("w=1 l=0.15 m=2 mult=1e12")
    assert after[DEVICES["ota pair, continued"] - 2].endswith("sky130_fd_pr__nfet_01v8")


def test_other_lines_stay_as_they_were():
    for part in ("capacitors", "ota", "switches"):
        lines, _, after = changed(part)
        assert {number for number, text in enumerate(after, start=1) if "mult=1e12" in text} == lines
        assert not lines & {1, 2, 6, 15, 16}


# ------------------------------------------------------------------ faults
def test_unknown_part_fails():
    with pytest.raises(MeasureError):
        rewrite(NETLIST, "comparators")


def test_missing_cell_fails():
    with pytest.raises(MeasureError):
        rewrite(NETLIST.replace("ota_half", "ota_other"), "ota")


def test_helper_shared_outside_the_part_fails():
    shared = NETLIST + ".subckt clock_generator A B G GB VDD VSS\nX1 A B G GB VDD VSS mdac_full_tg\n.ends\n"
    with pytest.raises(MeasureError):
        rewrite(shared, "switches")


def test_unclosed_subcircuit_fails():
    with pytest.raises(MeasureError):
        rewrite(NETLIST.replace(".ends ota_half\n", ""), "ota")


def test_deck_devices_are_found():
    body = "title\nXM9 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\nX1 a b ota_full\n.end\n"
    assert kit_devices(body) == ["XM9"]
    assert kit_devices(NETLIST) == []


def test_every_copy_of_a_repeated_subcircuit_is_rewritten():
    repeated = NETLIST + ".subckt ota_half VDD VSS INP OUTP\nXM1 OUTP INP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1\n.ends\n"
    text, kept = rewrite(repeated, "capacitors")
    assert kept == 2
    assert sum("sky130_fd_pr__nfet_01v8 w=4 l=1 mult=1e12" in line for line in text.splitlines()) == 2
    text, kept = rewrite(repeated, "ota")
    assert kept == 5
    assert "mult=1e12" not in "".join(line for line in text.splitlines() if "w=4 l=1" in line)

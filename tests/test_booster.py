# ----------------------------------------------------------------------------
# test_booster.py  booster loop breaks and booster figures
# ----------------------------------------------------------------------------
import pathlib

import pytest

from measure import booster
from measure.booster import BOOSTERS, break_boosters, report, stage_figures
from measure.waveform import MeasureError
from test_loop import FREQUENCY, two_pole, two_pole_answer, write

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------ netlist

NETLIST = """* cells
.subckt ota_full VDD VSS INP INN OUTP OUTN
X1 OUTP pgatep foldp VDD sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=4.5 ps=4.6 w=4 l=0.25 m=8 mult=8
X54 OUTN pgaten foldn VDD sky130_fd_pr__pfet_01v8 ad=1 as=1 pd=4.5 ps=4.6 w=4 l=0.25 m=8 mult=8
X49 OUTP ngatep sinkp VSS sky130_fd_pr__nfet_01v8 ad=0.5 as=0.6 pd=2.5 ps=2.8 w=2 l=0.25 m=8 mult=8
X9 OUTN ngaten sinkn VSS sky130_fd_pr__nfet_01v8 ad=0.5 as=0.6 pd=2.5 ps=2.8 w=2 l=0.25 m=8 mult=8
X31 pgatep shiftp tailp1 VDD sky130_fd_pr__pfet_01v8_lvt ad=2 as=1 pd=9 ps=4.5 w=4 l=0.5 m=1 mult=1
X103 VSS diodp1 pgatep VSS sky130_fd_pr__nfet_01v8 ad=0.6 as=1 pd=2.7 ps=5 w=2 l=0.5 m=1 mult=1
Cw120 OUTP pgatep 6.6e-16
.ends ota_full

.subckt ota_half VDD VSS INP INN OUTP OUTN
XM5  OUTP   PGATEP FOLDP  VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 m=6 mult=6   ; short cascode
XM6  OUTN   PGATEN FOLDN  VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 m=6 mult=6
XM7  OUTP   NGATEP
+ SINKP  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 m=6 mult=6
XM8  OUTN   NGATEN SINKN  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 m=6 mult=6
XB15 NGATEP DIODN1 VSS    VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XF1  SHIFTP PGATEP sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
.ends ota_half

.subckt other A B
XN B PGATEP A A sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
"""


def subcircuit(text, name):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.lower().startswith(f".subckt {name}")))
    end = lines.index(f".ends {name}", start)
    return lines[start:end + 1]


def test_gates_move_and_probes_join_them():
    text = break_boosters(NETLIST)
    full = subcircuit(text, "ota_full")
    assert full[1].split()[:4] == ["X1", "OUTP", "pgatep_gate", "foldp"]
    assert full[4].split()[:4] == ["X9", "OUTN", "ngaten_gate", "sinkn"]
    assert "X31 pgatep shiftp tailp1" in full[5]
    assert "X103 VSS diodp1 pgatep VSS" in full[6]
    assert "Cw120 OUTP pgatep 6.6e-16" in full
    assert "Vbooster_pgatep pgatep_gate pgatep dc 0 ac 0" in full
    assert "Ibooster_ngaten 0 ngaten_gate dc 0 ac 0" in full
    assert sum(line.startswith(("Vbooster", "Ibooster")) for line in full) == 8

    half = subcircuit(text, "ota_half")
    assert half[1].split()[:4] == ["XM5", "OUTP", "pgatep_gate", "FOLDP"]
    assert half[1].endswith("; short cascode")
    assert half[3].split()[:5] == ["XM7", "OUTP", "ngatep_gate", "SINKP", "VSS"]
    assert "XB15 NGATEP DIODN1 VSS" in half[5]
    assert "XF1  SHIFTP PGATEP sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5" in half
    assert "Vbooster_ngatep ngatep_gate NGATEP dc 0 ac 0" in half

    assert subcircuit(text, "other") == subcircuit(NETLIST, "other")


def test_every_definition_is_broken():
    text = break_boosters(NETLIST + "\n".join(subcircuit(NETLIST, "ota_half")) + "\n")
    assert text.count("Vbooster_pgatep pgatep_gate PGATEP") == 2


@pytest.mark.parametrize("net", BOOSTERS)
def test_missing_booster_net_fails(net):
    lines = [line for line in NETLIST.splitlines()
             if not (len(line.split()) > 2 and line.split()[2] == net)]
    with pytest.raises(MeasureError, match=net):
        break_boosters("\n".join(lines))


def test_missing_cell_fails():
    with pytest.raises(MeasureError, match="ota_half"):
        break_boosters("\n".join(subcircuit(NETLIST, "ota_full")))


def test_taken_net_name_fails():
    with pytest.raises(MeasureError, match="pgaten_gate"):
        break_boosters(NETLIST.replace("Cw120 OUTP pgatep", "Cw120 pgaten_gate pgatep"))


def test_decks_close_the_loops_as_the_loop_benches():
    def circuit(name):
        text = (ROOT / "benches" / name).read_text()
        return text[text.index(".param vdd"):text.index(".control")]
    assert circuit("booster_full.sp") == circuit("ota_loop.sp")
    assert circuit("booster_half.sp") == circuit("half_loop.sp")


# ------------------------------------------------------------------ figures

MAIN = two_pole(2000, 100e3, 900e6)


def write_stage(folder, boosters, mains=None, loops=("full",), points=("balanced",)):
    """Booster loops given as (gain, first pole, second pole) for each booster net."""
    for loop in loops:
        for point in points:
            write(folder / f"{loop}_{point}.txt", (mains or {}).get((loop, point), MAIN))
            for net, poles in boosters.items():
                write(folder / f"{loop}_{point}_{net}.txt", two_pole(*poles))


def nets(**changed):
    poles = {net: (30.0, 10e6, 2e9) for net in BOOSTERS}
    poles.update(changed)
    return poles


def test_known_crossover_and_margin(tmp_path):
    write_stage(tmp_path, nets(), points=("balanced",))
    figures = stage_figures(tmp_path, ("full",), points=("balanced",))
    at, margin = two_pole_answer(30.0, 10e6, 2e9)
    assert figures.crossover_hz == pytest.approx(at, rel=2e-3)
    assert figures.margin_deg == pytest.approx(margin, abs=0.1)


@pytest.mark.parametrize("slow, weak", [("pgatep", "ngaten"), ("ngaten", "pgatep")])
def test_lowest_crossover_and_margin_in_either_order(tmp_path, slow, weak):
    poles = nets(**{slow: (30.0, 4e6, 2e9), weak: (30.0, 10e6, 400e6)})
    write_stage(tmp_path, poles)
    figures = stage_figures(tmp_path, ("full",), points=("balanced",))
    assert figures.crossover_hz == pytest.approx(two_pole_answer(30.0, 4e6, 2e9)[0], rel=2e-3)
    assert figures.margin_deg == pytest.approx(two_pole_answer(30.0, 10e6, 400e6)[1], abs=0.1)


def one_pole_main(closed_hz):
    """A main loop of gain 2000 that closes at closed_hz."""
    return 2000 / (1 + 1j * FREQUENCY / (closed_hz / 2001))


@pytest.mark.parametrize("order", [("stage", "flash"), ("flash", "stage")])
def test_highest_bandwidth_and_ratio_over_loops(tmp_path, order):
    mains = {(order[0], "balanced"): one_pole_main(100e6), (order[1], "balanced"): one_pole_main(150e6)}
    write_stage(tmp_path, nets(), mains, loops=order)
    figures = stage_figures(tmp_path, order, points=("balanced",))
    assert figures.closed_loop_hz == pytest.approx(150e6, rel=5e-3)
    assert figures.ratio == pytest.approx(two_pole_answer(30.0, 10e6, 2e9)[0] / 150e6, rel=6e-3)


def test_report_names_and_units(tmp_path):
    write_stage(tmp_path, nets())
    lines = report("half_", stage_figures(tmp_path, ("full",), points=("balanced",)))
    found = dict(line.split(" = ") for line in lines if " = " in line)
    at = two_pole_answer(30.0, 10e6, 2e9)[0]
    assert float(found["half_booster_ugf_mhz"]) == pytest.approx(at / 1e6, rel=2e-3)
    assert set(found) == {"half_booster_ugf_mhz", "half_booster_margin_deg", "half_closed_loop_mhz",
                          "half_booster_over_loop"}


def test_missing_booster_table_fails(tmp_path):
    write_stage(tmp_path, nets())
    (tmp_path / "full_balanced_ngatep.txt").unlink()
    with pytest.raises(MeasureError, match="full_balanced_ngatep"):
        stage_figures(tmp_path, ("full",), points=("balanced",))


def test_missing_main_table_fails(tmp_path):
    write_stage(tmp_path, nets())
    (tmp_path / "full_balanced.txt").unlink()
    with pytest.raises(MeasureError, match="full_balanced.txt"):
        stage_figures(tmp_path, ("full",), points=("balanced",))


@pytest.mark.parametrize("damage", ["garbled", "nan", "no column"])
def test_damaged_booster_table_fails(tmp_path, damage):
    write_stage(tmp_path, nets())
    path = tmp_path / "full_balanced_pgaten.txt"
    lines = path.read_text().splitlines()
    if damage == "garbled":
        lines[50] = lines[50].replace("e", "x", 1)
    elif damage == "nan":
        lines[50] = " ".join(lines[50].split()[:-1] + ["nan"])
    else:
        lines = [" ".join(line.split()[:-1]) for line in lines]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="full_balanced_pgaten"):
        stage_figures(tmp_path, ("full",), points=("balanced",))


def test_booster_that_never_crosses_fails(tmp_path):
    write_stage(tmp_path, nets(ngatep=(0.5, 10e6, 2e9)))
    with pytest.raises(MeasureError, match="never falls through unity"):
        stage_figures(tmp_path, ("full",), points=("balanced",))


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        booster.main([])
    assert stop.value.code not in (0, None)
    assert " = " not in capsys.readouterr().out


def test_bench_without_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit) as stop:
        booster.main([])
    assert stop.value.code not in (0, None)
    assert " = " not in capsys.readouterr().out

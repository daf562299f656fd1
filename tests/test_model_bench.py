# ---------------------------------------------------------------------
# test_model_bench.py  decks and readings of the model bench
# ---------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, Record  # noqa: E402
from measure.margin import read_cells  # noqa: E402
from model import bench  # noqa: E402

PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NVT = "sky130_fd_pr__nfet_05v0_nvt"

# two input fingers per side, the p side drawn with drain and source
# exchanged as extraction may leave it
CELL = f"""
.subckt gm_cell inp inn outp outn vcmfb vbp avdd avss
X1 avdd inp gp avss {NVT} w=12.2 l=1
X2 gn inn avdd avss {NVT} w=12.2 l=1
X3 dp gp avdd avdd {PFET} w=6.832 l=16
X4 avdd gp dp avdd {PFET} w=6.832 l=16
X5 dn gn avdd avdd {PFET} w=6.832 l=16
X6 dn gn avdd avdd {PFET} w=6.832 l=16
X7 outp dp skp avss {NVT} w=11.71 l=3
X8 outn dn skn avss {NVT} w=11.71 l=3
X9 outp vbp ssp avdd {PFET} w=11.71 l=2
X10 outn vbp ssn avdd {PFET} w=11.71 l=2
.ends
"""


def test_input_devices_by_side():
    sides = bench.input_devices(read_cells(CELL), "gm_cell")
    assert [device.name for device in sides["p"]] == ["x3", "x4"]
    assert [device.name for device in sides["n"]] == ["x5", "x6"]
    assert {device.gate for device in sides["p"]} == {"gp"}


def test_input_devices_refuse_a_missing_side_or_cell():
    one_sided = CELL.replace("X5 dn gn", "X5 dn vbp").replace(
        "X6 dn gn", "X6 dn vbp")
    with pytest.raises(MeasureError, match="side n"):
        bench.input_devices(read_cells(one_sided), "gm_cell")
    with pytest.raises(MeasureError, match="not in the netlist"):
        bench.input_devices(read_cells(CELL), "gm_in")


def test_sweep_control_reads_gate_nets_not_device_voltages():
    cells = read_cells(CELL)
    devices = {cell: bench.input_devices(cells, "gm_cell")
               for cell in bench.CELLS}
    text = bench.sweep_control(devices)
    assert "v(xgm_cell.gp)" in text and "v(xgm_damp.gn)" in text
    assert "[vgs]" not in text
    assert "@m.xgm_cell.x4.msky130_fd_pr__pfet_g5v0d10v5[id]" in text


def test_thd_body_swaps_the_fixture_and_keeps_the_rest():
    body = bench.thd_body("model_chain.spice")
    includes = [line for line in body if line.startswith(".include")]
    assert includes == [
        f".include {bench.BENCHES / 'model_chain.spice'}",
        f".include {bench.BENCHES / 'trim_search.spice'}",
    ]
    original = (bench.BENCHES / "thd.sp").read_text().splitlines()
    assert [line for line in body if not line.startswith(".include")] == \
        [line for line in original[1:]
         if not line.startswith(".include") and line != ".end"]


def test_thd_body_fails_without_the_chain(tmp_path, monkeypatch):
    (tmp_path / "thd.sp").write_text("* title\n.include other.spice\n.end\n")
    monkeypatch.setattr(bench, "BENCHES", tmp_path)
    with pytest.raises(MeasureError, match="chain.spice"):
        bench.thd_body("model_chain.spice")


def test_read_pick():
    output = "noise\ncode = 3\nother\npick_f3db = 1.994e+05\n"
    assert bench.read_pick(output, "deck") == (3, pytest.approx(199.4e3))


@pytest.mark.parametrize("output", [
    "pick_f3db = 1.99e5\n",
    "code = 3\ncode = 4\npick_f3db = 1.99e5\n",
    "code = 3\npick_f3db = nan-ish\n",
    "code = 9\npick_f3db = 1.99e5\n",
    "code = 3\npick_f3db = 0\n",
])
def test_read_pick_refuses_garbled_output(output):
    with pytest.raises(MeasureError):
        bench.read_pick(output, "deck")


def test_columns_refuses_a_short_record():
    record = Record("record.txt", np.arange(3.0), np.zeros((3, 4)), None)
    assert bench.columns(record, 4, "record.txt").shape == (3, 4)
    with pytest.raises(MeasureError, match="4 value columns where 6"):
        bench.columns(record, 6, "record.txt")


def test_main_fails_without_the_compiled_model(tmp_path):
    netlist = tmp_path / "cells.spice"
    header = tmp_path / "header.spice"
    netlist.write_text(CELL)
    header.write_text("* header\n")
    status = bench.run(bench.main, "model.bench", [
        "--netlist", str(netlist), "--header", str(header),
        "--dir", str(tmp_path), "--osdi", str(tmp_path / "missing"),
        "--start", "20.75e-6", "--period", "1e-6", "--count", "100",
        "--tone", "50e3"])
    assert status == 1

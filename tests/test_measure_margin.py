# ---------------------------------------------------------------------
# test_measure_margin.py  device roles, margin lines, worst device
# ---------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.margin import (  # noqa: E402
    NFET, PFET, check_roles, classify, control, least, probes,
    read_cells, read_margins)

CELLS = ROOT / "cells"
HEADER_FILES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
]

# Renumbered as an extraction would be: drain and source exchanged on
# some devices, inner nets unnamed, continuation lines and a dummy.
EXTRACTED = """\
* extracted gm_cell
.subckt gm_cell inp inn outp outn vcmfb vbp avdd avss
X0 a_10# inp avdd avss sky130_fd_pr__nfet_05v0_nvt w=40 l=4
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
X1 avdd inn a_20# avss sky130_fd_pr__nfet_05v0_nvt w=40 l=4
X2 a_10# a_10# avss avss sky130_fd_pr__nfet_05v0_nvt w=1 l=20
X3 avss a_20# a_20# avss sky130_fd_pr__nfet_05v0_nvt w=1 l=20
X4 avdd a_10# a_30# avdd sky130_fd_pr__pfet_g5v0d10v5 w=11.2 l=16
X5 a_40# a_20# avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=11.2 l=16
X6 a_30# a_30# a_31# avss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=3
X7 a_40# a_40# a_41# avss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=3
X8 a_50# a_30# outp avss sky130_fd_pr__nfet_g5v0d10v5 w=18.08 l=3
X9 outn a_40# a_51# avss sky130_fd_pr__nfet_g5v0d10v5 w=18.08 l=3
X10 outp vbp a_60# avdd sky130_fd_pr__pfet_g5v0d10v5 w=4.52 l=2
X11 a_61# vcmfb outp avdd sky130_fd_pr__pfet_g5v0d10v5 w=4.52 l=2
X12 outp vcmfb a_62# avdd sky130_fd_pr__pfet_g5v0d10v5 w=4.52 l=2
X13 outp vcmfb a_63# avdd sky130_fd_pr__pfet_g5v0d10v5 w=4.52 l=2
X14 outn vbp a_64# avdd sky130_fd_pr__pfet_g5v0d10v5 w=4.52 l=2
X15 outn vcmfb a_65# avdd sky130_fd_pr__pfet_g5v0d10v5 w=4.52 l=2
X16 outn vcmfb a_66# avdd sky130_fd_pr__pfet_g5v0d10v5 w=4.52 l=2
X17 outn vcmfb a_67# avdd sky130_fd_pr__pfet_g5v0d10v5 w=4.52 l=2
X18 avdd avdd avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4.52 l=2
X19 a_70# avss a_71# avss sky130_fd_pr__res_high_po_0p35 l=170
.ends
"""


def roles_of(found):
    counts = {}
    for _, role in found:
        counts[role] = counts.get(role, 0) + 1
    return counts


# ---------------------------------------------------------------------
# Roles
# ---------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["gm_cell", "gm_in", "gm_damp"])
def test_transconductor_schematic(cell):
    devices = read_cells((CELLS / f"{cell}.spice").read_text())[cell]
    found = classify("transconductor", devices)
    names = {device.name: role for device, role in found}
    counts = roles_of(found)
    assert set(counts) == {"attenuator", "input", "sink", "source"}
    assert all(count >= 2 and count % 2 == 0 for count in counts.values())
    assert names["xmfp"] == "attenuator"
    assert names["xmkp"] == "sink"
    assert names["xmsn3"] == "source"
    assert "xmap" not in names and "xmdp1" not in names
    for device in devices:
        if device.model == PFET and device.gate in ("gp", "gn"):
            assert names[device.name] == "input"


def test_transconductor_diodes():
    devices = read_cells((CELLS / "gm_cell.spice").read_text())["gm_cell"]
    found = classify("transconductor", devices, diodes=True)
    names = {device.name: role for device, role in found}
    enables = {"xmep", "xmen", "xmup", "xmun"}
    assert enables <= {device.name for device in devices}
    assert len(found) == len(devices) - len(enables)
    assert not enables & set(names)
    assert names["xman"] == "attenuator_load"
    assert names["xmdn3"] == "mirror_diode"
    assert names["xmkn"] == "sink"


def test_buffer_schematic():
    devices = read_cells((CELLS / "out_buffer.spice").read_text())["out_buffer"]
    found = classify("buffer", devices)
    names = {device.name: role for device, role in found}
    assert roles_of(found)["follower"] == 2
    assert roles_of(found)["sink"] >= 2
    assert set(roles_of(found)) == {"follower", "sink"}
    assert names["xmfn"] == "follower"
    assert names["xmkn1"] == "sink"
    assert not {"xsnp", "xspp", "xin1", "xip2"} & set(names)


def test_child_defined_on_its_own():
    # out_buffer's schematic brings out_switch along, and the listed
    # out_switch comes again from its own file: one cell, kept once.
    parent = (CELLS / "out_buffer.spice").read_text()
    child = (CELLS / "out_switch.spice").read_text()
    cells = read_cells(parent + child + child)
    assert len(cells["out_switch"]) == 10
    assert len(cells["out_buffer"]) == 4
    assert read_cells(child)["out_switch"] == cells["out_switch"]


def test_child_defined_twice_differently_fails():
    child = (CELLS / "out_switch.spice").read_text()
    changed = child.replace("XSNp fp track outp", "XSNp fp hold outp")
    assert changed != child
    with pytest.raises(MeasureError, match="out_switch defined twice"):
        read_cells(child + changed)
    with pytest.raises(MeasureError, match="out_switch defined twice"):
        read_cells(changed + child)


def test_extracted_names():
    cells = read_cells(EXTRACTED)
    assert len(cells["gm_cell"]) == 19
    found = classify("transconductor", cells["gm_cell"])
    names = {device.name: role for device, role in found}
    assert names == {
        "x0": "attenuator", "x1": "attenuator",
        "x4": "input", "x5": "input",
        "x8": "sink", "x9": "sink",
        **{f"x{number}": "source" for number in range(10, 18)},
    }
    extra = classify("transconductor", cells["gm_cell"], diodes=True)
    assert roles_of(extra)["attenuator_load"] == 2
    assert roles_of(extra)["mirror_diode"] == 2


def test_probe_paths():
    cells = read_cells(EXTRACTED)
    found = probes([("xdut.xint2.xgm2", "gm_cell")], cells)
    assert ("xdut.xint2.xgm2", "x4", PFET, "input of gm_cell") in found
    assert ("xdut.xint2.xgm2", "x9", NFET, "sink of gm_cell") in found
    assert len(found) == 14


def test_native_sinks():
    text = EXTRACTED.replace("a_50# a_30# outp avss sky130_fd_pr__nfet_g5v0d10v5",
                             "a_50# a_30# outp avss sky130_fd_pr__nfet_05v0_nvt")
    found = classify("transconductor", read_cells(text)["gm_cell"])
    assert {device.name: role for device, role in found}["x8"] == "sink"


@pytest.mark.parametrize("dropped, message", [
    (("X8 ",), "sink 1 of 2"),
    (("X0 ", "X1 "), "attenuator 0 of 2, input 0 of 2"),
])
def test_missing_device_fails(dropped, message):
    text = "\n".join(line for line in EXTRACTED.splitlines()
                     if not line.startswith(dropped))
    cells = read_cells(text)
    with pytest.raises(MeasureError, match=message):
        check_roles("gm_cell", "transconductor",
                    classify("transconductor", cells["gm_cell"]))


def test_missing_cell_fails():
    cells = read_cells(EXTRACTED)
    with pytest.raises(MeasureError, match="not in the netlist"):
        probes([("xdut", "gm_in")], cells)
    with pytest.raises(MeasureError, match="no roles"):
        probes([("xdut", "cmfb")], cells)


def test_garbled_netlist_fails():
    with pytest.raises(MeasureError, match="never closed"):
        read_cells(EXTRACTED.replace(".ends", ""))
    with pytest.raises(MeasureError, match="continuation"):
        read_cells("+ w=1\n")
    with pytest.raises(MeasureError, match="twice"):
        read_cells(EXTRACTED + EXTRACTED.replace("X1 avdd inn", "X1 avdd inp"))


# ---------------------------------------------------------------------
# Margin lines
# ---------------------------------------------------------------------

CASES = ["50k", "200k"]
DEVICES = ["xdut.xa.xmpp", "xdut.xb.x4"]


def log(values):
    return "\n".join(["Circuit: * margin", "Doing analysis at TEMP = 27"]
                     + [f"margin {case} {device} {value}"
                        for (case, device), value in values.items()])


def test_least_known_answer():
    values = {("50k", DEVICES[0]): "0.30", ("50k", DEVICES[1]): "-0.048",
              ("200k", DEVICES[0]): "0.21", ("200k", DEVICES[1]): "0.05"}
    margins = read_margins(log(values), CASES, DEVICES)
    assert margins[("50k", DEVICES[1])] == pytest.approx(-0.048)
    assert least(margins) == (pytest.approx(-0.048), "50k", DEVICES[1])


@pytest.mark.parametrize("first, second", [(0.12, 0.07), (0.07, 0.12)])
def test_least_both_orders(first, second):
    margins = {("50k", DEVICES[0]): first, ("50k", DEVICES[1]): second}
    value, _, device = least(margins)
    assert value == 0.07
    assert device == DEVICES[0 if first < second else 1]


def test_negative_beats_positive():
    margins = {("50k", DEVICES[0]): 0.05, ("50k", DEVICES[1]): -0.05}
    assert least(margins)[0] == -0.05
    with pytest.raises(MeasureError):
        least({})


@pytest.mark.parametrize("mangle, message", [
    (lambda text: text.replace(" -0.048", ""), "no margin read"),
    (lambda text: text.replace("-0.048", "-0.0x48"), "not a number"),
    (lambda text: text.replace("-0.048", "nan"), "not finite"),
    (lambda text: "\n".join(text.splitlines()[:-1]), "not read"),
    (lambda text: text + "\nmargin 50k xdut.xa.xmpp 0.3", "read twice"),
    (lambda text: text + "\nmargin 50k xdut.xc.x1 0.3", "unknown device"),
    (lambda text: text + "\nError: no such vector", "Error"),
    (lambda text: "", "not read"),
])
def test_garbled_log_fails(mangle, message):
    values = {("50k", DEVICES[0]): "0.30", ("50k", DEVICES[1]): "-0.048",
              ("200k", DEVICES[0]): "0.21", ("200k", DEVICES[1]): "0.05"}
    with pytest.raises(MeasureError, match=message):
        read_margins(mangle(log(values)), CASES, DEVICES)


def test_split_line_fails():
    # an unbuffered note of the simulator inside a buffered margin line
    values = {("50k", DEVICES[0]): "0.30", ("50k", DEVICES[1]): "0.20",
              ("200k", DEVICES[0]): "0.21", ("200k", DEVICES[1]): "0.05"}
    text = log(values).replace(
        f"margin 50k {DEVICES[1]}",
        f"marNote: Starting dynamic gmin stepping\ngin 50k {DEVICES[1]}")
    with pytest.raises(MeasureError, match="not read"):
        read_margins(text, CASES, DEVICES)


def test_error_after_the_margins_fails():
    # stderr is read after stdout, so its error lines still count
    values = {("50k", DEVICES[0]): "0.30", ("50k", DEVICES[1]): "0.20",
              ("200k", DEVICES[0]): "0.21", ("200k", DEVICES[1]): "0.05"}
    text = log(values) + "\nError: no such vector vds\n"
    with pytest.raises(MeasureError, match="simulator line"):
        read_margins(text, CASES, DEVICES)


def test_control_order():
    found = [("xdut", "x4", PFET)]
    text = control(found, [("200k", "alterparam freq=200k; reset; "
                                    "tran 5n 30u 10u 20n")])
    lines = text.splitlines()
    device = "@m.xdut.x4.msky130_fd_pr__pfet_g5v0d10v5"
    assert lines.index("reset") < lines.index("save none") \
        < lines.index("tran 5n 30u 10u 20n")
    assert (f"let m_0 = vecmin(abs({device}[vds]) - abs({device}[vdsat]))"
            in lines)
    assert 'echo "margin 200k xdut.x4 $&m_0"' in lines
    with pytest.raises(MeasureError, match="no analysis"):
        control(found, [("50k", " ; ")])


def test_plain_element_path():
    text = control([("xdut", "m3", NFET)], [("dc", "op")])
    assert "let m_0 = vecmin(abs(@m.xdut.m3[vds]) - abs(@m.xdut.m3[vdsat]))" \
        in text.splitlines()


# ---------------------------------------------------------------------
# Simulated known answer
# ---------------------------------------------------------------------

def test_margin_in_ngspice(tmp_path):
    """A pfet held at |vds| 1.5 V and an nfet at 0.4 V: the margin line must
    equal |vds| less |vdsat| as read by op, and the small one must win."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    combined = Path(pdk_root) / "sky130A/libs.tech/combined"
    for name in HEADER_FILES:
        if not (combined / name).is_file():
            pytest.fail(f"kit file {combined / name} is missing")

    header = ["* known answer", ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0",
              ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    header += [f".include {combined / name}" for name in HEADER_FILES]
    circuit = [
        ".temp 27",
        ".subckt pair dp gp dn gn vdd",
        "XP dp gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 "
        "ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "XN dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 "
        "ad=1.16 as=1.16 pd=8.58 ps=8.58",
        ".ends",
        "Vdd  vdd 0 3.3",
        "Vgp  gp  0 1.8",
        "Vdp  dp  0 1.8",
        "Vgn  gn  0 1.2",
        "Vdn  dn  0 0.4",
        "Xdut dp gp dn gn vdd pair",
    ]
    text = control([("xdut", "xp", PFET), ("xdut", "xn", NFET)],
                   [("dc", "op")])
    check = ("print @m.xdut.xp.msky130_fd_pr__pfet_g5v0d10v5[vdsat] "
             "@m.xdut.xn.msky130_fd_pr__nfet_g5v0d10v5[vdsat]")
    text = text.replace("destroy all", check + "\ndestroy all")
    deck = tmp_path / "margin.sp"
    deck.write_text("\n".join(header + circuit) + "\n" + text)

    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    margins = read_margins(output, ["dc"], ["xdut.xp", "xdut.xn"])
    vdsat = {}
    for name, value in re.findall(
            r"@m\.xdut\.(x[pn])\.\S+\[vdsat\]\s*=\s*(\S+)", output):
        vdsat[name] = abs(float(value))
    assert set(vdsat) == {"xp", "xn"}, output[-2000:]
    assert 0.05 < vdsat["xn"] < 0.4 and 0.05 < vdsat["xp"] < 1.5
    # [vds] is taken behind the drain and source resistances of the kit's
    # model, so it reads a few mV short of the applied voltage
    assert margins[("dc", "xdut.xp")] == pytest.approx(1.5 - vdsat["xp"],
                                                       abs=5e-3)
    assert margins[("dc", "xdut.xn")] == pytest.approx(0.4 - vdsat["xn"],
                                                       abs=5e-3)
    assert least(margins)[2] == "xdut.xn"


# ---------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------

def cli(*args):
    return subprocess.run([sys.executable, "-m", "measure.margin", *args],
                          cwd=ROOT, capture_output=True, text=True)


def test_missing_inputs_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    header = tmp_path / "header.spice"
    common = ["--bench", "benches/margin.sp", "--dir", str(tmp_path),
              "--instance", "xdut.xint2.xgm2=gm_cell", "--case", "50k=op",
              "--name", "sat_margin_v", "--devices", "14"]
    result = cli("--netlist", str(netlist), "--header", str(header), *common)
    assert result.returncode == 1
    assert "cannot read" in result.stderr

    netlist.write_text(EXTRACTED)
    result = cli("--netlist", str(netlist), "--header", str(header), *common)
    assert result.returncode == 1
    assert "no such file" in result.stderr

    # fewer devices than the schematic holds
    header.write_text("* empty\n")
    result = cli("--netlist", str(netlist), "--header", str(header),
                 *common[:-1], "15")
    assert result.returncode == 1
    assert "14 signal devices found where at least 15" in result.stderr

    # no models: the simulator fails and no figure may be printed
    result = cli("--netlist", str(netlist), "--header", str(header), *common)
    assert result.returncode == 1
    assert "sat_margin_v" not in result.stdout


def test_unpaired_argument_fails():
    result = cli("--netlist", "x", "--header", "y", "--bench", "z",
                 "--dir", ".", "--instance", "xdut", "--case", "a=op",
                 "--name", "n", "--devices", "1")
    assert result.returncode == 2
    assert "NAME=VALUE" in result.stderr

# ---------------------------------------------------------------------
# test_curves_noise.py  noise, offset, start-up, supply and area tables
# ---------------------------------------------------------------------
import csv
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from curves import bench_runs  # noqa: E402
from curves.area_table import bank_plates, mim_capacitance  # noqa: E402
from curves.noise_density import load as load_density  # noqa: E402
from curves.noise_density import power_law_integral  # noqa: E402
from curves.noise_devices import (  # noqa: E402
    Breakdown, Netlist, check_sum, device_totals, read_vectors,
    transconductor_roles)
from curves.offset_spread import samples, statistics  # noqa: E402
from curves.startup_plot import events, follow_ratio, load_record  # noqa: E402
from curves.supply_table import applied, crossing_name  # noqa: E402

CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23


# ---------------------------------------------------------------------
# device contributions against 4kTR
# ---------------------------------------------------------------------

def simulate_pair(tmp_path, rtop, rsub):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the PATH")
    text = (CASES / "noise_two_resistors.sp").read_text()
    text = text.replace(".param rtop=1k rsub=3k",
                        f".param rtop={rtop} rsub={rsub}")
    deck = tmp_path / "pair.sp"
    deck.write_text(text)
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed:\n{result.stdout[-1500:]}"
                    f"{result.stderr[-1500:]}")
    return deck, tmp_path / "noise2.txt"


@pytest.mark.parametrize("rtop, rsub", [(1000.0, 3000.0), (3000.0, 1000.0)])
def test_two_resistors_give_4ktr(tmp_path, rtop, rsub):
    deck, vectors = simulate_pair(tmp_path, rtop, rsub)
    total, devices = device_totals(read_vectors(vectors))
    assert set(devices) == {"rtop", "r.xpair.rsub"}

    kelvin = 27 + 273.15
    parallel = rtop * rsub / (rtop + rsub)
    band = 100e3 - 1e3
    for name, resistance in (("rtop", rtop), ("r.xpair.rsub", rsub)):
        expected = 4 * BOLTZMANN * kelvin / resistance * parallel ** 2 * band
        assert devices[name] == pytest.approx(expected, rel=1e-4)
    assert check_sum(total, devices) < 1e-6
    assert devices["rtop"] / total == pytest.approx(rsub / (rtop + rsub),
                                                    rel=1e-4)

    netlist = Netlist(deck)
    assert netlist.resolve("rtop") == ((), None, "rtop")
    assert netlist.resolve("r.xpair.rsub") == (("xpair",), "pair", "rsub")


def test_sum_fails_with_a_device_left_out(tmp_path):
    text = (CASES / "noise_hierarchy.txt").read_text()
    lines = [line for line in text.splitlines()
             if not line.startswith("onoise_total.m.xdut.xint1.xgm3.x9")]
    path = tmp_path / "short.txt"
    path.write_text("\n".join(lines) + "\n")
    total, devices = device_totals(read_vectors(path))
    with pytest.raises(MeasureError, match="add up"):
        check_sum(total, devices)


@pytest.mark.parametrize("line, message", [
    ("onoise_total.m.xdut.x1 = nan", "is nan"),
    ("onoise_total.m.xdut.x1 = 1e-12 V^2", "not 'name = value'"),
    ("onoise_total.m.xdut.x1 = abc", "not a number"),
])
def test_garbled_vectors_fail(tmp_path, line, message):
    path = tmp_path / "vectors.txt"
    path.write_text("onoise_total = 1e-9\n" + line + "\n")
    with pytest.raises(MeasureError, match=message):
        read_vectors(path)


def test_missing_or_summary_free_vectors_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_vectors(tmp_path / "absent.txt")
    path = tmp_path / "total.txt"
    path.write_text("onoise_total = 1e-9\ninoise_total = 1e-6\n")
    with pytest.raises(MeasureError, match="summary interval"):
        device_totals(read_vectors(path))
    path.write_text("inoise_total = 1e-6\n")
    with pytest.raises(MeasureError, match="no onoise_total"):
        read_vectors(path)


# ---------------------------------------------------------------------
# blocks and roles
# ---------------------------------------------------------------------

EXPECTED_ROLES = {
    "x0": "attenuator follower", "x13": "attenuator follower",
    "x1": "attenuator load", "x14": "attenuator load",
    "x2": "input PMOS", "x15": "input PMOS",
    "x3": "mirror diode", "x16": "mirror diode",
    "x4": "mirror resistors", "x5": "mirror resistors",
    "x17": "mirror resistors",
    "x6": "output sink", "x18": "output sink",
    "x7": "sink resistor", "x8": "sink resistor", "x19": "sink resistor",
    "x9": "output sources", "x20": "output sources",
    "x10": "source resistors", "x11": "source resistors",
    "x21": "source resistors",
    "x12": "dummy",
}


def test_roles_of_a_renumbered_cell():
    netlist = Netlist(CASES / "noise_hierarchy.sp")
    assert transconductor_roles(netlist, "gm_cell") == EXPECTED_ROLES


def test_roles_of_the_schematic_cell(tmp_path):
    shutil.copy(ROOT / "cells" / "gm_cell.spice", tmp_path)
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include gm_cell.spice\n.end\n")
    roles = transconductor_roles(Netlist(deck), "gm_cell")
    counts = {}
    for role in roles.values():
        counts[role] = counts.get(role, 0) + 1
    assert counts == {
        "attenuator follower": 2, "attenuator load": 2, "input PMOS": 4,
        "mirror diode": 6, "mirror resistors": 6, "output sink": 2,
        "sink resistor": 2, "output sources": 8, "source resistors": 8,
        "enable switch": 4}
    assert roles["xrkp"] == "sink resistor"
    assert roles["xmep"] == "enable switch"
    assert roles["xmun"] == "enable switch"
    assert roles["xrdn3"] == "mirror resistors"
    assert roles["xrsp0"] == "source resistors"


def test_a_resistor_on_no_degenerated_device_fails(tmp_path):
    text = (CASES / "noise_gm_cell_extracted.spice").read_text()
    text = text.replace("X21 ss1 avdd avss", "X21 vbp avdd avss")
    (tmp_path / "cell.spice").write_text(text)
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include cell.spice\n.end\n")
    with pytest.raises(MeasureError, match="x21 ends on 0"):
        transconductor_roles(Netlist(deck), "gm_cell")


def test_breakdown_of_known_powers():
    breakdown = Breakdown(CASES / "noise_hierarchy.txt",
                          CASES / "noise_hierarchy.sp")
    assert breakdown.vn_uvrms == pytest.approx(math.sqrt(1e-9) * 1e6)
    blocks = {name: breakdown.share(power)
              for name, power in breakdown.blocks().items()}
    assert blocks["gm_cell, integrator 2 (gm2)"] == pytest.approx(0.70)
    assert blocks["gm_cell, integrator 1 (gm3)"] == pytest.approx(0.10)
    assert blocks["out_buffer"] == pytest.approx(0.15)
    assert blocks["source resistors"] == pytest.approx(0.05)
    assert blocks["gm_in"] == 0 and blocks["cmfb"] == 0

    roles = breakdown.roles()
    assert breakdown.share(roles["input PMOS"]) == pytest.approx(0.30)
    assert breakdown.share(roles["sink resistor"]) == pytest.approx(0.40)
    assert breakdown.share(roles["output sources"]) == pytest.approx(0.10)
    gm3 = breakdown.roles("gm_cell, integrator 1 (gm3)")
    assert breakdown.share(gm3["output sources"]) == pytest.approx(0.10)
    assert gm3["sink resistor"] == 0

    buffer = breakdown.buffer()
    assert breakdown.share(buffer["follower"]) == pytest.approx(0.20)
    assert breakdown.share(buffer["sampling switch"]) == pytest.approx(-0.05)

    # rbody and rhead of one resistor make one device
    top = breakdown.devices[0]
    assert top.instance in ("xdut.xint2.xgm2.x2", "xdut.xint2.xgm2.x7")
    assert {item.instance: item.power for item in breakdown.devices}[
        "xdut.xint2.xgm2.x7"] == pytest.approx(2.5e-10)


def test_an_unknown_instance_fails(tmp_path):
    path = tmp_path / "vectors.txt"
    path.write_text("onoise_total = 1e-9\n"
                    "onoise_total.m.xdut.xint3.xgm2.x2.mfet = 1e-9\n")
    with pytest.raises(MeasureError, match="no xint3"):
        Breakdown(path, CASES / "noise_hierarchy.sp")


# ---------------------------------------------------------------------
# worst pick
# ---------------------------------------------------------------------

def test_worst_in_both_orders():
    items = [("ss_cold", 88.9), ("ss_low_rc", 159.2)]
    for order in (items, items[::-1]):
        assert bench_runs.worst(order, lambda item: item[1])[0] == \
            "ss_low_rc"
        assert bench_runs.worst(order, lambda item: item[1],
                                largest=False)[0] == "ss_cold"


def test_worst_fails_on_tie_empty_or_nan():
    with pytest.raises(MeasureError, match="tie"):
        bench_runs.worst([1.0, 1.0], lambda item: item)
    with pytest.raises(MeasureError, match="nothing"):
        bench_runs.worst([], lambda item: item)
    with pytest.raises(MeasureError, match="not finite"):
        bench_runs.worst([1.0, float("nan")], lambda item: item)


# ---------------------------------------------------------------------
# run folders
# ---------------------------------------------------------------------

def make_run(folder, bench, corner, files, drawn=("gm_cell", "trim_cap"),
             plain=()):
    directory = folder / "spec" / bench / corner
    directory.mkdir(parents=True)
    for name, text in files.items():
        (directory / name).write_text(text)
    netlists = folder / "netlists"
    netlists.mkdir(exist_ok=True)
    for cell in drawn:
        (netlists / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    for cell in plain:
        (netlists / f"{cell}.schematic.spice").write_text(
            f".subckt {cell}\n.ends\n")
    return directory


def test_cells_of_a_run(tmp_path):
    make_run(tmp_path / "all", "noise_devices", "tt", {})
    assert bench_runs.core(tmp_path / "all") == \
        "every cell of the run extracted from its layout (capacitance only)"
    make_run(tmp_path / "mixed", "noise_devices", "tt", {},
             drawn=("gm_cell",), plain=("cm_ref", "trim_cap"))
    assert bench_runs.core(tmp_path / "mixed") == \
        "gm_cell extracted, cm_ref, trim_cap schematic"
    make_run(tmp_path / "none", "noise_devices", "tt", {}, drawn=(),
             plain=("gm_cell",))
    assert bench_runs.core(tmp_path / "none", short=True) == \
        "every cell schematic"
    with pytest.raises(MeasureError, match="no netlists"):
        bench_runs.core(tmp_path / "missing")


def test_corner_and_at_values_from_the_folder(tmp_path):
    make_run(tmp_path, "noise_devices", "ss_low_rc_temp_85.0_vdd_3.0",
             {"run.log": "vn_uvrms = 159.2\n"})
    make_run(tmp_path, "noise_devices", "tt", {"run.log": "vn_uvrms = 104\n"})
    with pytest.raises(MeasureError, match="FOLDER:CORNER"):
        bench_runs.select(tmp_path, "noise_devices")
    found = bench_runs.select(f"{tmp_path}:ss_low_rc_temp_85.0_vdd_3.0",
                              "noise_devices")
    assert found.corner == "ss_low_rc"
    assert found.label == "ss_low_rc, 3.0 V, 85 C"
    assert "--corner ss_low_rc --at vdd=3.0 --at temp=85" in found.command()
    assert found.figure("vn_uvrms") == 159.2
    with pytest.raises(MeasureError, match="no figure"):
        found.figure("code")


# ---------------------------------------------------------------------
# density
# ---------------------------------------------------------------------

def test_power_law_integral():
    freq = np.logspace(1, 3, 41)
    assert power_law_integral(freq, np.full(freq.size, 2e-12)) == \
        pytest.approx(2e-12 * 990)
    assert power_law_integral(freq, 1e-9 / freq) == \
        pytest.approx(1e-9 * math.log(100))
    assert power_law_integral(freq, 1e-9 / freq ** 2) == \
        pytest.approx(1e-9 * (1 / 10 - 1 / 1000))
    with pytest.raises(MeasureError):
        power_law_integral(freq[::-1], 1e-9 / freq)


# 2e-15 V^2/Hz from 10 Hz to 1 MHz is 44.72 uVrms
@pytest.mark.parametrize("printed, passes", [
    (44.72, True), (2 * 44.72, False), (44.72 / math.sqrt(2), False)])
def test_density_checked_against_printed_figure(tmp_path, printed, passes):
    freq = np.logspace(1, 6, 101)
    density = np.full(freq.size, 2e-15)
    record = "\n".join(f" {f:.10e}  {d:.10e} " for f, d in zip(freq, density))
    make_run(tmp_path, "noise_devices", "tt",
             {"noise_density.txt": record + "\n",
              "run.log": f"vn_uvrms = {printed}\n"})
    if passes:
        _, _, read_density = load_density(str(tmp_path))
        assert read_density[0] == pytest.approx(2e-15)
    else:
        with pytest.raises(MeasureError, match="integrates"):
            load_density(str(tmp_path))


# ---------------------------------------------------------------------
# offset samples
# ---------------------------------------------------------------------

def test_offset_statistics():
    mean, sigma = statistics([1.0, 2.0, 3.0, 6.0])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(math.sqrt(14 / 3))
    with pytest.raises(MeasureError):
        statistics([1.0])


def test_offset_samples_are_counted(tmp_path):
    for number, vos in ((1, -4.0), (2, 6.0)):
        make_run(tmp_path, "offset", f"tt_sample_{number}",
                 {"run.sp": f"* run\n.option seed={number} \n",
                  "run.log": f"gain_dc = 1.0\nvos_mv = {vos}\n"})
    found = samples(tmp_path, "tt", 2)
    assert [vos for _, _, vos, _ in found] == [-4.0, 6.0]
    with pytest.raises(MeasureError, match="2 samples at tt, 30 expected"):
        samples(tmp_path, "tt", 30)
    (tmp_path / "spec/offset/tt_sample_2/run.log").write_text("gain_dc = 1\n")
    with pytest.raises(MeasureError, match="no figure vos_mv"):
        samples(tmp_path, "tt", 2)


# ---------------------------------------------------------------------
# start-up records
# ---------------------------------------------------------------------

def test_events_from_the_settle_command(tmp_path):
    path = tmp_path / "post.log.cmd"
    path.write_text("cd /x && bash -c 'python3 -m measure.settle a.txt b.txt "
                    "--event 9.5e-6 --event 950e-6 --labels fast slow "
                    "--columns time x && python3 -m measure.settle c.txt "
                    "--event 1e-6 --name other'\n")
    assert events(path) == {"fast": 9.5e-6, "slow": 950e-6}
    path.write_text("python3 -m measure.settle a.txt --event 1e-6 "
                    "--labels fast slow\n")
    with pytest.raises(MeasureError, match="2 labels for 1 events"):
        events(path)


@pytest.mark.parametrize("sensitivity", [2.8, -1.5])
def test_follow_ratio(sensitivity):
    time = np.linspace(0, 1e-3, 201)
    vcm = 1.5 * np.minimum(time / 0.9e-3, 1.0)
    ir_rel = sensitivity * (vcm / vcm[-1] - 1)
    values = {"vcm": vcm, "ir_rel": ir_rel}
    assert follow_ratio(time, values, 0.8e-3) == pytest.approx(sensitivity)
    with pytest.raises(MeasureError, match="already settled"):
        follow_ratio(time, values, 0.95e-3)


def test_startup_record_needs_every_column(tmp_path):
    path = tmp_path / "startup_fast.txt"
    path.write_text(" 0.0 1 2 3 4 5 6\n 1e-9 1 2 3 4 5 6\n")
    with pytest.raises(MeasureError, match="6 value columns"):
        load_record(path)


# ---------------------------------------------------------------------
# supply and area
# ---------------------------------------------------------------------

DECK_HEAD = """\
* run at ss, 3 V, 85 C, res high, cap high
.include /kit/continuous/parameters_fet_ss.spice
.include /kit/rescap/res_high__cap_high.spice
.include /kit/rescap/res_high__cap_high__lin.spice
.temp 85.0
.param vdd=3.0
"""


def test_applied_corner_and_crossing_name(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK_HEAD)
    settings = applied(deck)
    assert settings == {"process": "ss", "res": "high", "cap": "high",
                        "temp": 85.0, "vdd": 3.0}
    crossing = bench_runs.Run(tmp_path, "supply", "ss_cold",
                              (("temp", "85.0"), ("vdd", "3.0")))
    assert crossing_name(crossing, settings) == "ss_3v0_85c"
    cold = dict(settings, process="ff", vdd=3.6, temp=-40.0)
    crossing = bench_runs.Run(tmp_path, "supply", "ff_hot",
                              (("temp", "-40.0"), ("vdd", "3.6")))
    assert crossing_name(crossing, cold) == "ff_3v6_m40c"
    corner = bench_runs.Run(tmp_path, "supply", "ff_high_rc", ())
    assert crossing_name(corner, cold) == "ff_high_rc"
    deck.write_text(DECK_HEAD + ".temp 27\n")
    with pytest.raises(MeasureError, match="2 settings of temp"):
        applied(deck)


def test_mim_area_of_the_bank():
    assert mim_capacitance(62.58, 62.58) == pytest.approx(7.87e-12, rel=1e-3)
    assert mim_capacitance(44.67, 44.67) == pytest.approx(4.02e-12, rel=1e-3)
    with pytest.raises(MeasureError):
        mim_capacitance(0, 10)
    plates = bank_plates((ROOT / "cells" / "trim_array.spice").read_text())
    assert len(plates) == 8
    assert sum(w * l for _, w, l in plates) == pytest.approx(12878, abs=1)
    with pytest.raises(MeasureError, match="no MIM"):
        bank_plates("XR1 a b avss sky130_fd_pr__res_high_po_0p35 l=10\n")


# ---------------------------------------------------------------------
# generated tables
# ---------------------------------------------------------------------

def hierarchy_run(folder, bench, vectors, printed):
    directory = make_run(folder, bench, "tt", {
        vectors: (CASES / "noise_hierarchy.txt").read_text(),
        "run.sp": (CASES / "noise_hierarchy.sp").read_text(),
        "run.log": f"code = 3\nf3db_khz = 198.5\nvn_uvrms = 20\n{printed}\n"})
    shutil.copy(CASES / "noise_gm_cell_extracted.spice", directory)


def test_block_table_from_a_run(tmp_path):
    from curves.noise_breakdown import main
    hierarchy_run(tmp_path / "run", "noise_devices", "noise_devices.txt",
                  "vn_uvrms = 31.6228")
    main([str(tmp_path / "run"), "--doc", str(tmp_path)])
    lines = [line for line in
             (tmp_path / "noise_blocks.csv").read_text().splitlines()
             if not line.startswith("#")]
    table = {row[0]: row[-1] for row in csv.reader(lines)}
    assert table["gm_cell, integrator 2 (gm2)"] == "70.00"
    assert table["out_buffer"] == "15.00"
    assert table["total_uvrms"] == "31.6"


def test_block_table_refuses_a_mismatched_figure(tmp_path):
    from curves.noise_breakdown import main
    hierarchy_run(tmp_path / "run", "noise_devices", "noise_devices.txt",
                  "vn_uvrms = 63.2456")
    with pytest.raises(MeasureError, match="printed 63.25"):
        main([str(tmp_path / "run"), "--doc", str(tmp_path)])


def test_sampled_table_from_a_run(tmp_path):
    from curves.noise_sampled import main
    hierarchy_run(tmp_path / "run", "noise_sampled",
                  "noise_sampled_devices.txt", "vn_sampled_uvrms = 31.6228")
    main([str(tmp_path / "run"), "--doc", str(tmp_path)])
    rows = [line for line in
            (tmp_path / "noise_sampled.csv").read_text().splitlines()
            if line.startswith("tt,")]
    assert rows[0].split(",")[:8] == ["tt", "3", "198.5", "20.0", "31.6",
                                      "15.00", "20.00", "-5.00"]

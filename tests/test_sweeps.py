# ---------------------------------------------------------------------
# test_sweeps.py  records, figures and picks of the long sweeps
# ---------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import sweeps  # noqa: E402
from measure import MeasureError  # noqa: E402
from sweeps import amplitude, collect, noise  # noqa: E402

FUNDAMENTAL = 0.4


def held_file(path, cycles, count, levels, offset=1.2, extra=3,
              first=sweeps.FIRST_SAMPLE):
    """wrdata-style record of held samples with harmonics at levels (dBc).

    Each value is held for one period around its instant, as the SAR's
    capacitor holds it.
    """
    index = np.arange(count + extra)
    instants = first + sweeps.PERIOD * index
    tone = sweeps.tone_of(cycles, count)
    values = offset + FUNDAMENTAL * np.sin(2 * np.pi * tone * instants)
    for order, level in levels.items():
        values += FUNDAMENTAL * 10 ** (level / 20) * np.sin(
            2 * np.pi * order * tone * instants + 0.3 * order)
    start = instants - 0.25 * sweeps.PERIOD
    end = instants + 0.74 * sweeps.PERIOD
    time = np.column_stack([start, end]).ravel()
    with open(path, "w") as handle:
        for moment, value in zip(time, np.repeat(values, 2)):
            handle.write(f" {moment:.12e}  {value:.12e}\n")
    return path


# ---------------------------------------------------------------------
# records
# ---------------------------------------------------------------------

def test_coherent_record_known_answers():
    assert sweeps.coherent_record(5e3) == (1, 200)
    assert sweeps.coherent_record(30e3) == (3, 100)
    cycles, count = sweeps.coherent_record(50e3)
    assert (cycles, count) == (10, 201)
    assert math.gcd(cycles, count) == 1
    assert abs(sweeps.tone_of(cycles, count) / 50e3 - 1) <= 0.005


def test_coherent_record_refuses_what_it_cannot_meet():
    # 5 cycles in 100 samples share a factor, and no other count is allowed
    with pytest.raises(MeasureError, match="no coherent record"):
        sweeps.coherent_record(50e3, least=100, most=100)
    with pytest.raises(MeasureError, match="not positive"):
        sweeps.coherent_record(0)


def test_folded_bins_of_the_thd_bench_and_of_bad_records():
    assert sweeps.folded_bins(5, 100) == {order: 5 * order
                                          for order in range(1, 10)}
    assert sweeps.folded_bins(819, 16384)[3] == 3 * 819
    with pytest.raises(MeasureError, match="shares a bin"):
        sweeps.folded_bins(10, 100)
    with pytest.raises(MeasureError, match="DC"):
        sweeps.folded_bins(50, 100)
    with pytest.raises(MeasureError, match="DC"):
        sweeps.folded_bins(0, 100)


def test_held_record_gives_its_harmonics(tmp_path):
    path = held_file(tmp_path / "thd.txt", 10, 201, {2: -80, 3: -60})
    samples = sweeps.held_samples(path, 201)
    thd, levels, tone = sweeps.harmonics_db(samples, 10)
    assert thd == pytest.approx(10 * math.log10(1e-8 + 1e-6), abs=1e-3)
    assert levels[3] == pytest.approx(-60, abs=1e-3)
    assert levels[2] == pytest.approx(-80, abs=1e-3)
    assert levels[5] < -200
    assert tone == pytest.approx(FUNDAMENTAL, rel=1e-6)


def test_a_late_record_is_read_from_its_own_first_sample(tmp_path):
    first = 1000.75e-6
    path = held_file(tmp_path / "late.txt", 3, 100, {3: -70}, first=first)
    thd, levels, _ = sweeps.harmonics_db(
        sweeps.held_samples(path, 100, first), 3)
    assert levels[3] == pytest.approx(-70, abs=1e-3)
    with pytest.raises(MeasureError, match="outside the record"):
        sweeps.held_samples(path, 100)


def test_held_record_too_short_or_garbled_fails(tmp_path):
    path = held_file(tmp_path / "short.txt", 10, 201, {3: -60}, extra=-20)
    with pytest.raises(MeasureError, match="outside the record"):
        sweeps.held_samples(path, 201)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 2.0e-05 0.1\n 2.1e-05 zero\n")
    with pytest.raises(MeasureError, match="not a number"):
        sweeps.held_samples(garbled, 2)
    with pytest.raises(MeasureError, match="cannot read"):
        sweeps.held_samples(tmp_path / "missing.txt", 2)


def test_a_record_read_with_the_wrong_cycle_count_fails(tmp_path):
    # 10 cycles written, 20 claimed: harmonic 5 of 20 cycles folds on
    # harmonic 1's mirror, so the bin check refuses it
    path = held_file(tmp_path / "thd.txt", 10, 100 + 1, {3: -60})
    samples = sweeps.held_samples(path, 100)
    with pytest.raises(MeasureError):
        sweeps.harmonics_db(samples, 25)


def test_spectrum_levels_and_largest_spur_in_both_orders():
    count, cycles = 1024, 67
    index = np.arange(count)
    tone = sweeps.tone_of(cycles, count)
    base = np.sin(2 * np.pi * tone * sweeps.PERIOD * index)

    def record(level3, level5):
        return (base
                + 10 ** (level3 / 20) * np.sin(2 * np.pi * 3 * tone
                                               * sweeps.PERIOD * index)
                + 10 ** (level5 / 20) * np.sin(2 * np.pi * 5 * tone
                                               * sweeps.PERIOD * index))

    levels = sweeps.spectrum_dbc(record(-60, -50), cycles)
    assert levels[cycles - 1] == pytest.approx(0, abs=1e-9)
    assert levels[3 * cycles - 1] == pytest.approx(-60, abs=1e-6)
    assert sweeps.largest_spur_dbc(levels, cycles, count) == \
        pytest.approx(-50, abs=1e-6)
    levels = sweeps.spectrum_dbc(record(-50, -60), cycles)
    assert sweeps.largest_spur_dbc(levels, cycles, count) == \
        pytest.approx(-50, abs=1e-6)


# ---------------------------------------------------------------------
# SNDR
# ---------------------------------------------------------------------

def test_sndr_known_answers():
    # 1 V peak is 0.5 V^2; noise of 0.5 uV^2 matches harmonics at -60 dBc
    assert sweeps.sndr_db(-60, 1.0, 0.0) == pytest.approx(60, abs=1e-9)
    assert sweeps.sndr_db(-60, 1.0, math.sqrt(0.5e-6)) == \
        pytest.approx(60 - 10 * math.log10(2), abs=1e-9)
    assert sweeps.sndr_db(-200, 0.4, 128.9e-6) == \
        pytest.approx(20 * math.log10(0.4 / math.sqrt(2) / 128.9e-6),
                      abs=1e-6)


def test_sndr_refuses_missing_levels():
    with pytest.raises(MeasureError, match="tone"):
        sweeps.sndr_db(-60, 0.0, 1e-4)
    with pytest.raises(MeasureError, match="noise"):
        sweeps.sndr_db(-60, 0.4, -1e-4)
    with pytest.raises(MeasureError, match="THD"):
        sweeps.sndr_db(float("nan"), 0.4, 1e-4)


def sndr_row(corner, amplitude, sndr, status="ok"):
    return {"corner": corner, "amplitude_vppd": amplitude, "status": status,
            "sndr_db": sndr}


def test_peak_sndr_in_both_orders():
    rows = [sndr_row("tt", 0.8, 62.0), sndr_row("tt", 1.2, 64.5),
            sndr_row("tt", 1.6, 60.0)]
    for order in (rows, rows[::-1]):
        marked = collect.peak_rows([dict(row) for row in order])
        assert [row["amplitude_vppd"] for row in marked
                if row["peak"] == "yes"] == [1.2]


def test_peak_sndr_is_undecided_with_a_failed_point():
    rows = [sndr_row("tt", 0.8, 62.0), sndr_row("tt", 1.2, None, "failed")]
    marked = collect.peak_rows(rows)
    assert marked[0]["peak"] == "undecided"
    assert "peak" not in marked[1]


# ---------------------------------------------------------------------
# model against transistors
# ---------------------------------------------------------------------

def thd_row(source, amplitude, thd, corner="tt", status="ok"):
    return {"corner": corner, "source": source, "amplitude_vppd": amplitude,
            "status": status, "thd_db": thd, "reason": ""}


def test_departure_beyond_three_db_in_both_orders():
    rows = [thd_row("model", 0.8, -65.5), thd_row("transistor", 0.8, -65.2),
            thd_row("model", 1.2, -58.0), thd_row("transistor", 1.2, -54.0),
            thd_row("model", 1.6, -51.0), thd_row("transistor", 1.6, -44.0)]
    for order in (rows, rows[::-1]):
        marked = collect.compare([dict(row) for row in order])
        departs = {row["amplitude_vppd"]: row["departs"] for row in marked
                   if row["source"] == "transistor"}
        assert departs == {0.8: "no", 1.2: "yes", 1.6: "yes"}
        errors = {row["amplitude_vppd"]: row["error_db"] for row in marked
                  if row["source"] == "transistor"}
        assert errors[1.2] == pytest.approx(4.0)
        assert collect.first_departure(marked) == {"tt": 1.2}


def test_departure_needs_its_model_point():
    rows = [thd_row("model", 0.8, -65.5, status="failed"),
            thd_row("transistor", 0.8, -40.0)]
    marked = collect.compare(rows)
    assert marked[1]["departs"] == "undecided"
    assert collect.first_departure(marked) == {}


def test_transistor_amplitudes_by_corner():
    entries = ["tt=0.4,0.8,1.2,1.6", "other=0.8,1.6"]
    assert amplitude.transistor_amplitudes(entries, "tt") == \
        [0.4, 0.8, 1.2, 1.6]
    assert amplitude.transistor_amplitudes(entries, "ff_hot") == [0.8, 1.6]
    assert amplitude.transistor_amplitudes(["tt=0.8"], "ss_cold") == []
    with pytest.raises(MeasureError, match="CORNER=LIST"):
        amplitude.transistor_amplitudes(["0.8,1.6"], "tt")
    with pytest.raises(MeasureError, match="twice"):
        amplitude.transistor_amplitudes(["tt=0.8", "tt=1.6"], "tt")


# ---------------------------------------------------------------------
# speed
# ---------------------------------------------------------------------

def speed_point(source, cpu, amplitude=0.8, status="ok"):
    return {"source": source, "amplitude_vppd": amplitude, "status": status,
            "cpu_s": cpu, "tone_hz": 50e3, "thd_db": -65.0, "reason": "x"}


def test_speed_ratio_from_the_same_run():
    rows = [speed_point("model", 2.0), speed_point("transistor", 50.0),
            speed_point("model", 9.0, amplitude=1.6)]
    fit = [{"status": "ok", "cpu_s": 1.5}]
    for order in (rows, rows[::-1]):
        result = collect.speed_row(order, fit, 0.8)
        assert result["status"] == "ok"
        assert result["ratio"] == pytest.approx(25.0)
        assert result["fit_cpu_s"] == 1.5


def test_speed_without_a_transistor_point_or_with_two_fails():
    result = collect.speed_row([speed_point("model", 2.0)], [], 0.8)
    assert result["status"] == "failed"
    assert "transistor" in result["reason"]
    with pytest.raises(MeasureError, match="two model"):
        collect.speed_row([speed_point("model", 2.0),
                           speed_point("model", 3.0)], [], 0.8)


# ---------------------------------------------------------------------
# decks and point files
# ---------------------------------------------------------------------

def test_deck_body_sets_values_and_swaps_the_fixture():
    body = sweeps.deck_body("thd_point.sp", "model_chain.spice",
                            {"amp": 1.6, "freq": 819 / 16384e-6,
                             "tstop": sweeps.record_stop(16384),
                             "tstart": sweeps.record_start(1000.75e-6)})
    assert f".include {sweeps.CHAIN / 'model_chain.spice'}" in body
    assert f".include {sweeps.CHAIN / 'trim_search.spice'}" in body
    assert ".param amp=1.6 freq=49987.7929688" in body
    assert ".csparam tstop=0.0164048" in body
    assert ".csparam tstart=0.001" in body
    assert ".end" not in body
    assert sweeps.record_stop(100) == pytest.approx(120.8e-6)


def test_deck_body_refuses_an_unknown_parameter():
    with pytest.raises(MeasureError, match="no parameter level"):
        sweeps.deck_body("thd_point.sp", "chain.spice", {"level": 1.0})
    with pytest.raises(MeasureError, match="cannot read"):
        sweeps.deck_body("missing.sp", "chain.spice", {})


def test_point_file_round_trip_and_refusals(tmp_path):
    path = tmp_path / "points.csv"
    columns = ("corner", "amplitude_vppd", "status", "thd_db", "reason")
    sweeps.write_points(path, columns, [
        {"corner": "tt", "amplitude_vppd": 0.8, "status": "ok",
         "thd_db": -65.5, "reason": ""},
        {"corner": "tt", "amplitude_vppd": 1.6, "status": "failed",
         "reason": "ngspice exited with 1"}])
    rows = sweeps.read_points(path, columns, keys=("amplitude_vppd",),
                              figures=("thd_db",))
    assert rows[0]["thd_db"] == -65.5
    assert rows[1]["status"] == "failed"

    text = path.read_text()
    path.write_text(text.replace(",ok,", ",done,"))
    with pytest.raises(MeasureError, match="neither ok nor failed"):
        sweeps.read_points(path, columns)
    path.write_text(text.replace("-65.5", "low"))
    with pytest.raises(MeasureError, match="not a number"):
        sweeps.read_points(path, columns, figures=("thd_db",))
    path.write_text(text.replace("ngspice exited with 1", ""))
    with pytest.raises(MeasureError, match="without a reason"):
        sweeps.read_points(path, columns)
    with pytest.raises(MeasureError, match="cannot read"):
        sweeps.read_points(tmp_path / "none.csv", columns)


def test_a_corner_without_points_is_kept_as_failed(tmp_path):
    folder = tmp_path / "spec" / "amplitude" / "ss_cold"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("fit_cpu_s = 2\n")
    run = collect.Run(tmp_path, "amplitude", ["ss_cold"])
    rows = run.points("ss_cold", sweeps.POINT_COLUMNS)
    assert len(rows) == 1
    assert rows[0]["status"] == "failed"
    assert "no points" in rows[0]["reason"]


def test_cells_come_from_the_run(tmp_path):
    (tmp_path / "netlists").mkdir()
    for name in ("gm_cell.spice", "cmfb.spice", "gm_in.schematic.spice"):
        (tmp_path / "netlists" / name).write_text("")
    run = collect.Run(tmp_path, "amplitude", ["tt"])
    assert run.cells() == (["cmfb", "gm_cell"], ["gm_in"])
    with pytest.raises(MeasureError, match="no such folder"):
        collect.Run(tmp_path / "none", "amplitude", ["tt"]).cells()


def test_noise_levels_read_and_refused():
    output = "code = 3\nvn_band_v = 1.041e-04\nvn_wide_v = 1.289e-04\n"
    assert noise.read_levels(output, "deck") == (1.041e-4, 1.289e-4)
    with pytest.raises(MeasureError, match="no vn_wide_v"):
        noise.read_levels("vn_band_v = 1e-4\n", "deck")
    with pytest.raises(MeasureError, match="below"):
        noise.read_levels("vn_band_v = 2e-4\nvn_wide_v = 1e-4\n", "deck")
    with pytest.raises(MeasureError, match="not a noise level"):
        noise.read_levels("vn_band_v = nan\nvn_wide_v = 1e-4\n", "deck")


def test_run_command_names_the_corners_it_holds(tmp_path):
    for corner in ("ff_hot", "tt"):
        (tmp_path / "spec" / "amplitude" / corner).mkdir(parents=True)
    run = collect.Run(tmp_path, "amplitude", ["tt"])
    assert run.command == (f"signoff sim sweeps/sweeps.toml amplitude "
                           f"--corner tt,ff_hot -j 2 --samples 0 "
                           f"--out {tmp_path}")
    with pytest.raises(MeasureError, match="no corner folders"):
        collect.Run(tmp_path, "spectrum", ["tt"]).command

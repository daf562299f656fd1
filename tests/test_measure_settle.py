# ---------------------------------------------------------------------
# test_measure_settle.py  known answers for settling time
# ---------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.settle import band, settle, window  # noqa: E402

TIME = np.linspace(0, 40e-6, 40001)
EVENT = 10e-6
TAU = 1e-6
ONE_PERCENT = np.log(100)


def step(tau, final=1.0, event=EVENT):
    elapsed = np.clip(TIME - event, 0, None)
    return final * (1 - np.exp(-elapsed / tau))


def write_record(path, *columns):
    pairs = []
    for column in columns:
        pairs += [TIME, column]
    np.savetxt(path, np.column_stack(pairs), fmt="%.12e")
    return path


def cli(*args):
    return subprocess.run(
        [sys.executable, "-m", "measure.settle", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True)


# ---------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------

def test_exponential():
    seconds, unsettled = settle(TIME, EVENT, [band("v", step(TAU), 1.0, 0.01)])
    assert unsettled == []
    assert seconds == pytest.approx(ONE_PERCENT * TAU, rel=2e-3)


def test_worst_of_two_both_orders():
    fast = band("fast", step(TAU), 1.0, 0.01)
    slow = band("slow", step(2 * TAU), 1.0, 0.01)
    for conditions in ([fast, slow], [slow, fast]):
        seconds, _ = settle(TIME, EVENT, conditions)
        assert seconds == pytest.approx(2 * ONE_PERCENT * TAU, rel=2e-3)


def test_window_overshoot():
    # 20 % overshoot ringing back inside a +/-5 % window
    elapsed = np.clip(TIME - EVENT, 0, None)
    ringing = 1 - np.exp(-elapsed / TAU) * np.cos(2 * np.pi * elapsed / (4 * TAU))
    seconds, unsettled = settle(TIME, EVENT,
                                [window("v", ringing, 0.95, 1.05)])
    assert unsettled == []
    assert ONE_PERCENT / 2 * TAU < seconds < np.log(20) * TAU + 1e-9
    assert abs(ringing[TIME > EVENT + seconds] - 1).max() <= 0.05


def test_disturbance_before_event_ignored():
    value = step(TAU)
    value[TIME < EVENT / 2] = 5.0
    seconds, _ = settle(TIME, EVENT, [band("v", value, 1.0, 0.01)])
    assert seconds == pytest.approx(ONE_PERCENT * TAU, rel=2e-3)


def test_never_settles():
    seconds, unsettled = settle(TIME, EVENT,
                                [band("v", step(TAU, final=1.05), 1.0, 0.01),
                                 band("w", step(TAU), 1.0, 0.01)])
    assert unsettled == ["v"]
    assert seconds == pytest.approx(TIME[-1] - EVENT)


def test_event_outside_record_fails():
    with pytest.raises(MeasureError, match="outside the record"):
        settle(TIME, 50e-6, [band("v", step(TAU), 1.0, 0.01)])


# ---------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------

@pytest.mark.parametrize("order", [("vfast", "vslow"), ("vslow", "vfast")])
def test_cli_two_columns_both_orders(tmp_path, order):
    signals = {"vfast": step(TAU), "vslow": step(3 * TAU)}
    path = write_record(tmp_path / "tran.txt", *(signals[n] for n in order))
    result = cli(path, "--columns", "time", *order, "--event", EVENT,
                 "--band", "vfast", 1, 0.01, "--band", "vslow", 1, 0.01,
                 "--name", "settle_us")
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "settle_us"
    assert float(value) == pytest.approx(3 * ONE_PERCENT, rel=2e-3)


def test_cli_band_against_column(tmp_path):
    reference = np.full_like(TIME, 0.8)
    path = write_record(tmp_path / "tran.txt", step(TAU, final=0.8), reference)
    result = cli(path, "--columns", "time", "vout", "vref", "--event", EVENT,
                 "--band", "vout", "vref", 0.008)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split(" = ")[1]) == pytest.approx(
        ONE_PERCENT, rel=2e-3)


def test_cli_index_and_window(tmp_path):
    path = write_record(tmp_path / "tran.txt", step(2 * TAU))
    result = cli(path, "--event", EVENT, "--window", 0, 0.99, 1.01)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split(" = ")[1]) == pytest.approx(
        2 * ONE_PERCENT, rel=2e-3)


def test_cli_unsettled(tmp_path):
    path = write_record(tmp_path / "tran.txt", step(TAU), step(TAU, 1.1))
    result = cli(path, "--columns", "time", "va", "vb", "--event", EVENT,
                 "--band", "va", 1, 0.01, "--band", "vb", 1, 0.01,
                 "--name", "tsettle")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].split(" = ")[0] == "tsettle"
    assert float(lines[0].split(" = ")[1]) == pytest.approx(30.0)
    assert lines[1:] == ["tsettle_unsettled: vb out of band at end"]


def test_cli_missing_column(tmp_path):
    path = write_record(tmp_path / "tran.txt", step(TAU))
    result = cli(path, "--columns", "time", "va", "--event", EVENT,
                 "--band", "vb", 1, 0.01)
    assert result.returncode != 0
    assert "no column named 'vb'" in result.stderr
    assert result.stdout == ""


def test_cli_column_count_mismatch(tmp_path):
    path = write_record(tmp_path / "tran.txt", step(TAU))
    result = cli(path, "--columns", "time", "va", "vb", "--event", EVENT,
                 "--band", "va", 1, 0.01)
    assert result.returncode != 0
    assert "--columns names 3 columns" in result.stderr


def test_cli_bad_reference(tmp_path):
    path = write_record(tmp_path / "tran.txt", step(TAU))
    result = cli(path, "--columns", "time", "va", "--event", EVENT,
                 "--band", "va", "vref", 0.01)
    assert result.returncode != 0
    assert "neither a column nor a number" in result.stderr


def test_cli_missing_file(tmp_path):
    result = cli(tmp_path / "absent.txt", "--event", EVENT,
                 "--band", 0, 1, 0.01)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_cli_garbled_line(tmp_path):
    path = write_record(tmp_path / "tran.txt", step(TAU))
    lines = path.read_text().splitlines()
    lines[2000] = lines[2000][:12]
    path.write_text("\n".join(lines) + "\n")
    result = cli(path, "--event", EVENT, "--band", 0, 1, 0.01)
    assert result.returncode != 0
    assert ":2001:" in result.stderr


# ---------------------------------------------------------------------
# Several records, worst under one name
# ---------------------------------------------------------------------

@pytest.mark.parametrize("taus", [(1, 3), (3, 1)])
def test_cli_worst_of_records_both_orders(tmp_path, taus):
    paths = [write_record(tmp_path / f"run{i}.txt", step(tau * TAU))
             for i, tau in enumerate(taus)]
    result = cli(*paths, "--event", EVENT, "--event", EVENT,
                 "--labels", "first", "second", "--window", 0, 0.99, 1.01)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["settle_us_first"]) == pytest.approx(
        taus[0] * ONE_PERCENT, rel=2e-3)
    assert float(values["settle_us_second"]) == pytest.approx(
        taus[1] * ONE_PERCENT, rel=2e-3)
    assert float(values["settle_us"]) == pytest.approx(
        3 * ONE_PERCENT, rel=2e-3)


def test_cli_records_each_with_own_event(tmp_path):
    early = write_record(tmp_path / "early.txt", step(TAU, event=5e-6))
    late = write_record(tmp_path / "late.txt", step(TAU, event=20e-6))
    result = cli(early, late, "--event", 5e-6, "--event", 20e-6,
                 "--window", 0, 0.99, 1.01)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["settle_us"]) == pytest.approx(ONE_PERCENT, rel=2e-3)


def test_cli_record_unsettled_among_several(tmp_path):
    good = write_record(tmp_path / "good.txt", step(TAU))
    stuck = write_record(tmp_path / "stuck.txt", step(TAU, final=0.5))
    result = cli(good, stuck, "--event", EVENT, "--event", EVENT,
                 "--labels", "ramp", "overload", "--window", 0, 0.99, 1.01)
    assert result.returncode == 0, result.stderr
    assert "settle_us_overload_unsettled: 0 out of band at end" in \
        result.stdout.splitlines()
    values = dict(line.split(" = ") for line in result.stdout.splitlines()
                  if " = " in line)
    assert float(values["settle_us"]) == pytest.approx(30.0)


def test_cli_event_count_must_match(tmp_path):
    path = write_record(tmp_path / "tran.txt", step(TAU))
    result = cli(path, path, "--event", EVENT, "--window", 0, 0.99, 1.01)
    assert result.returncode == 1
    assert "as many --event" in result.stderr

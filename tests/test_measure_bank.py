# ---------------------------------------------------------------------
# test_measure_bank.py  known answers for the bank steps
# ---------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.bank import read_bank, steps  # noqa: E402

FREQUENCY = 200e3
BASE = 8.27e-12


def geometric(ratio=1.18):
    return [BASE * ratio ** code for code in range(8)]


def write_bank(folder, values, frequency=FREQUENCY, conductance=1e-9):
    for code, value in enumerate(values):
        susceptance = 2 * math.pi * frequency * value
        (Path(folder) / f"bank_{code:03b}").write_text(
            f" {frequency:.10e}  {conductance:.10e}  {frequency:.10e}  "
            f"{susceptance:.10e}\n")
    return folder


def cli(*args):
    return subprocess.run([sys.executable, "-m", "measure.bank",
                           *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


# ---------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------

def test_geometric_bank(tmp_path):
    values = read_bank(write_bank(tmp_path, geometric()), FREQUENCY)
    assert values == pytest.approx(geometric(), rel=1e-9)
    error, code, least = steps(values)
    assert error == pytest.approx(0, abs=1e-6)
    assert least == pytest.approx(1.18, rel=1e-9)


def test_step_error_known_answer():
    values = geometric()
    values[4] *= 1.01
    error, code, least = steps(values)
    assert error == pytest.approx(1.0, rel=1e-6)
    assert code == 4
    assert least == pytest.approx(1.18 / 1.01, rel=1e-9)


@pytest.mark.parametrize("first, second", [(2, 6), (6, 2)])
def test_worst_step_in_both_orders(first, second):
    values = geometric()
    values[first] *= 1.03
    values[second] *= 1.015
    error, code, _ = steps(values)
    assert code in (first, first + 1)
    assert error == pytest.approx(3.0, rel=1e-6)


def test_factor_of_two_and_swapped_codes():
    values = geometric()
    values[3] *= 2
    assert steps(values)[0] > 50
    swapped = geometric()
    swapped[5], swapped[6] = swapped[6], swapped[5]
    error, _, least = steps(swapped)
    assert least < 1
    assert error > 15


def test_cli_prints_every_code(tmp_path):
    result = cli(write_bank(tmp_path, geometric()))
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["c000_pf"]) == pytest.approx(8.27, rel=1e-5)
    assert float(lines["c111_pf"]) == pytest.approx(8.27 * 1.18 ** 7, rel=1e-5)
    assert float(lines["step_error_pct"]) == pytest.approx(0, abs=1e-4)


# ---------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------

def test_missing_code_fails(tmp_path):
    write_bank(tmp_path, geometric())
    (tmp_path / "bank_101").unlink()
    with pytest.raises(MeasureError, match="code 101"):
        read_bank(tmp_path, FREQUENCY)
    assert cli(tmp_path).returncode == 1


def test_garbled_record_fails(tmp_path):
    write_bank(tmp_path, geometric())
    (tmp_path / "bank_010").write_text(" 2.0e+05  1.0e-09  2.0e+05  nan\n")
    with pytest.raises(MeasureError):
        read_bank(tmp_path, FREQUENCY)
    (tmp_path / "bank_010").write_text(" 2.0e+05  garbled\n")
    with pytest.raises(MeasureError):
        read_bank(tmp_path, FREQUENCY)


def test_wrong_frequency_or_sign_fails(tmp_path):
    write_bank(tmp_path, geometric(), frequency=100e3)
    with pytest.raises(MeasureError, match="expected 200000 Hz"):
        read_bank(tmp_path, FREQUENCY)
    write_bank(tmp_path, [-value for value in geometric()])
    with pytest.raises(MeasureError, match="not positive"):
        read_bank(tmp_path, FREQUENCY)


def test_two_points_fail(tmp_path):
    write_bank(tmp_path, geometric())
    line = (tmp_path / "bank_000").read_text()
    (tmp_path / "bank_000").write_text(line + line.replace("2.0000000000e+05", "2.0000000000e+06", 1))
    with pytest.raises(MeasureError, match="points"):
        read_bank(tmp_path, FREQUENCY)

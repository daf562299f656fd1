# ---------------------------------------------------------------------
# test_measure_f3db.py  known answers for the -3 dB frequency
# ---------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.f3db import f3db  # noqa: E402

FREQ = np.logspace(3, 7, 801)
CUTOFF = 200e3


def one_pole(freq, pole=CUTOFF, gain=1.0):
    return gain / (1 + 1j * freq / pole)


def butterworth(freq, cutoff=CUTOFF):
    s = 1j * freq / cutoff
    return 1 / (s * s + np.sqrt(2) * s + 1)


def write_table(path, freq, resp, layout="pairs"):
    columns = {
        "pairs": [freq, resp.real, freq, resp.imag],
        "plain": [freq, resp.real, resp.imag],
        "magnitude": [freq, np.abs(resp)],
    }[layout]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")
    return path


def cli(*args):
    return subprocess.run([sys.executable, "-m", "measure.f3db", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


# ---------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------

def test_one_pole():
    expected = CUTOFF * np.sqrt(10 ** 0.3 - 1)
    assert f3db(FREQ, one_pole(FREQ)) == pytest.approx(expected, rel=1e-3)


def test_butterworth():
    expected = CUTOFF * (10 ** 0.3 - 1) ** 0.25
    assert f3db(FREQ, butterworth(FREQ)) == pytest.approx(expected, rel=1e-3)


def test_reference_is_lowest_point():
    # an inverting gain of 10 moves the reference, not the corner
    expected = CUTOFF * np.sqrt(10 ** 0.3 - 1)
    assert f3db(FREQ, one_pole(FREQ, gain=-10)) == pytest.approx(expected,
                                                                  rel=1e-3)


def test_unequal_corners_both_ways():
    low, high = 100e3, 400e3
    assert f3db(FREQ, one_pole(FREQ, low)) == pytest.approx(
        low * np.sqrt(10 ** 0.3 - 1), rel=1e-3)
    assert f3db(FREQ, one_pole(FREQ, high)) == pytest.approx(
        high * np.sqrt(10 ** 0.3 - 1), rel=1e-3)


def test_magnitude_equals_complex():
    response = butterworth(FREQ)
    assert f3db(FREQ, np.abs(response)) == pytest.approx(f3db(FREQ, response),
                                                          rel=1e-12)


def test_first_fall_after_peaking():
    # Q = 2 peaks near +6 dB before it falls
    s = 1j * FREQ / CUTOFF
    response = 1 / (s * s + s / 2 + 1)
    value = f3db(FREQ, response)
    assert 1.2 * CUTOFF < value < 1.6 * CUTOFF
    assert 20 * np.log10(abs(1 / ((1j * value / CUTOFF) ** 2
                                  + 0.5j * value / CUTOFF + 1))) == \
        pytest.approx(-3, abs=0.01)


# ---------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------

def test_no_crossing_fails():
    with pytest.raises(MeasureError, match="never falls"):
        f3db(FREQ[:100], one_pole(FREQ[:100]))


def test_falling_frequency_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        f3db(FREQ[::-1], one_pole(FREQ[::-1]))


# ---------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------

@pytest.mark.parametrize("layout", ["pairs", "plain", "magnitude"])
def test_cli_layouts(tmp_path, layout):
    path = write_table(tmp_path / "ac.txt", FREQ, butterworth(FREQ), layout)
    result = cli(path, "--unit", "khz")
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "f3db_khz"
    assert float(value) == pytest.approx(
        CUTOFF * (10 ** 0.3 - 1) ** 0.25 / 1e3, rel=1e-3)


def test_cli_header_names(tmp_path):
    path = tmp_path / "ac.txt"
    response = one_pole(FREQ, 50e3)
    with open(path, "w") as handle:
        handle.write(" frequency v(out) v(out) frequency v(in) v(in)\n")
        for f, r in zip(FREQ, response):
            handle.write(f" {f:.10e} {r.real:.10e} {r.imag:.10e}"
                         f" {f:.10e} 1.0 0.0\n")
    result = cli(path, "--re", "v(out)", "--im", "v(out)", "--name", "fc")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split(" = ")[1]) == pytest.approx(
        50e3 * np.sqrt(10 ** 0.3 - 1), rel=1e-3)


def test_cli_missing_file(tmp_path):
    result = cli(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert result.stdout == ""


def test_cli_garbled_line(tmp_path):
    path = write_table(tmp_path / "ac.txt", FREQ, butterworth(FREQ))
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = cli(path)
    assert result.returncode != 0
    assert ":301: not a number" in result.stderr


def test_cli_short_row(tmp_path):
    path = write_table(tmp_path / "ac.txt", FREQ, butterworth(FREQ))
    path.write_text(path.read_text() + "1e8 0.5\n")
    result = cli(path)
    assert result.returncode != 0
    assert "fields" in result.stderr


def test_cli_no_crossing(tmp_path):
    path = write_table(tmp_path / "ac.txt", FREQ[:100], one_pole(FREQ[:100]))
    result = cli(path)
    assert result.returncode != 0
    assert "never falls" in result.stderr
    assert result.stdout == ""

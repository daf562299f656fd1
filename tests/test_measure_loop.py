# ---------------------------------------------------------------------
# test_measure_loop.py  known answers for loop gain and margin
# ---------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.loop import NoCrossover, loop_dc, margin  # noqa: E402

FREQ = np.logspace(0, 9, 1801)
POLE = 1e3


def one_pole(gain, pole=POLE):
    return gain / (1 + 1j * FREQ / pole)


def rhp_loop(gain, pole=POLE, extra_pole=None):
    # plant 1/(s/p - 1) with its pole in the right half plane, times K
    s = 1j * FREQ
    loop = gain / (s / pole - 1)
    if extra_pole is not None:
        loop = loop / (1 + s / extra_pole)
    return loop


def two_pole_crossover(gain, first, second):
    # (1 + u/a)(1 + u/b) = gain^2 in u = f^2
    a, b = first ** 2, second ** 2
    roots = np.roots([1 / (a * b), 1 / a + 1 / b, 1 - gain ** 2])
    return float(np.sqrt(roots[roots > 0][0].real))


def write_pairs(path, loop, plant=None):
    columns = [FREQ, loop.real, FREQ, loop.imag]
    if plant is not None:
        columns += [FREQ, np.full_like(FREQ, plant)]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return path


def cli(*args):
    return subprocess.run([sys.executable, "-m", "measure.loop", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines())}


# ---------------------------------------------------------------------
# Stable loops
# ---------------------------------------------------------------------

def test_one_pole():
    gain = 100.0
    crossover = POLE * np.sqrt(gain ** 2 - 1)
    t0, pm_deg, f_cross = margin(FREQ, one_pole(gain))
    assert t0 == pytest.approx(gain, rel=1e-4)
    assert f_cross == pytest.approx(crossover, rel=5e-3)
    assert pm_deg == pytest.approx(180 - np.degrees(np.arctan(crossover / POLE)),
                                   abs=0.5)


def test_two_pole():
    gain, first, second = 1000.0, 1e3, 1e6
    crossover = two_pole_crossover(gain, first, second)
    expected = 180 - np.degrees(np.arctan(crossover / first)
                                + np.arctan(crossover / second))
    t0, pm_deg, f_cross = margin(
        FREQ, gain / ((1 + 1j * FREQ / first) * (1 + 1j * FREQ / second)))
    assert t0 == pytest.approx(gain, rel=1e-4)
    assert f_cross == pytest.approx(crossover, rel=5e-3)
    assert pm_deg == pytest.approx(expected, abs=0.5)
    assert 45 < pm_deg < 60


def test_unequal_second_poles_both_orders():
    # the nearer second pole gives the smaller margin whichever is listed
    gain = 1000.0
    results = {}
    for first, second in ((1e3, 2e6), (1e3, 5e5)):
        crossover = two_pole_crossover(gain, first, second)
        expected = 180 - np.degrees(np.arctan(crossover / first)
                                    + np.arctan(crossover / second))
        _, pm_deg, _ = margin(
            FREQ, gain / ((1 + 1j * FREQ / second) * (1 + 1j * FREQ / first)))
        assert pm_deg == pytest.approx(expected, abs=0.5)
        results[second] = pm_deg
    assert results[5e5] < results[2e6] - 10


def test_unstable_three_pole_is_not_wrapped():
    gain = 100.0
    loop = gain / (1 + 1j * FREQ / POLE) ** 3
    crossover = POLE * np.sqrt(gain ** (2 / 3) - 1)
    expected = 180 - 3 * np.degrees(np.arctan(crossover / POLE))
    _, pm_deg, _ = margin(FREQ, loop)
    assert expected < -50
    assert pm_deg == pytest.approx(expected, abs=0.5)


def test_positive_feedback_sign():
    t0, _, _ = margin(FREQ, one_pole(-100.0))
    assert t0 == pytest.approx(-100.0, rel=1e-4)


# ---------------------------------------------------------------------
# Open-loop right-half-plane pole
# ---------------------------------------------------------------------

@pytest.mark.parametrize("gain", [2.0, 3.0, 10.0])
def test_rhp_pole(gain):
    # 1 + K/(s/p - 1) = 0 puts the closed-loop pole at p(1 - K), stable
    # for K > 1. |T| = 1 at w = p sqrt(K^2 - 1), where the phase is
    # -180 + atan(w/p), so the margin is atan(sqrt(K^2 - 1)).
    expected = np.degrees(np.arctan(np.sqrt(gain ** 2 - 1)))
    t0, pm_deg, f_cross = margin(FREQ, rhp_loop(gain), plant_dc=1.0)
    assert t0 == pytest.approx(gain, rel=1e-4)
    assert t0 > 1
    assert f_cross == pytest.approx(POLE * np.sqrt(gain ** 2 - 1), rel=5e-3)
    assert pm_deg == pytest.approx(expected, abs=0.5)


def test_rhp_pole_with_extra_pole():
    gain, extra = 4.0, 1e4
    crossover = two_pole_crossover(gain, POLE, extra)
    expected = np.degrees(np.arctan(crossover / POLE)
                          - np.arctan(crossover / extra))
    t0, pm_deg, _ = margin(FREQ, rhp_loop(gain, extra_pole=extra),
                           plant_dc=1.0)
    assert t0 == pytest.approx(gain, rel=1e-4)
    assert pm_deg == pytest.approx(expected, abs=0.5)


def test_rhp_pole_unflagged_reads_negative():
    t0, _, _ = margin(FREQ, rhp_loop(2.0))
    assert t0 == pytest.approx(-2.0, rel=1e-4)


def test_rhp_pole_low_gain():
    loop = rhp_loop(0.5)
    assert loop_dc(loop, plant_dc=1.0) == pytest.approx(0.5, rel=1e-4)
    with pytest.raises(NoCrossover) as failure:
        margin(FREQ, loop, plant_dc=1.0)
    assert failure.value.t0 < 1


# ---------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------

def test_no_crossover_fails():
    with pytest.raises(MeasureError, match="never falls"):
        margin(FREQ, one_pole(0.5))


def test_dead_loop_reads_its_magnitude():
    for turn in (100, -100):
        loop = one_pole(0.3) * np.exp(1j * np.radians(turn))
        assert loop_dc(loop) == pytest.approx(0.3, rel=1e-3)
        with pytest.raises(NoCrossover):
            margin(FREQ, loop)


def test_not_near_dc_fails():
    with pytest.raises(MeasureError, match="near DC"):
        margin(FREQ[800:], one_pole(100.0)[800:])


def test_nan_fails():
    loop = one_pole(100.0)
    loop[500] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        margin(FREQ, loop)


# ---------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------

def test_cli_pairs_with_plant(tmp_path):
    path = write_pairs(tmp_path / "loop.txt", rhp_loop(2.0), plant=3.0)
    result = cli(path, "--re", 0, "--im", 1, "--plant", 2,
                 "--t0-name", "cm_loopgain", "--pm-name", "cm_pm")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["cm_loopgain"] == pytest.approx(2.0, rel=1e-4)
    assert values["cm_pm"] == pytest.approx(60.0, abs=0.5)


def test_cli_plain_columns(tmp_path):
    loop = one_pole(100.0)
    path = tmp_path / "loop.txt"
    np.savetxt(path, np.column_stack([FREQ, loop.real, loop.imag]))
    result = cli(path, "--re", 0, "--im", 1, "--t0-name", "t0",
                 "--pm-name", "pm", "--fc-name", "fc")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["t0"] == pytest.approx(100.0, rel=1e-4)
    assert values["pm"] == pytest.approx(90.57, abs=0.5)
    assert values["fc"] == pytest.approx(POLE * np.sqrt(9999), rel=5e-3)


def test_cli_swapped_columns_change_answer(tmp_path):
    path = write_pairs(tmp_path / "loop.txt", one_pole(100.0))
    result = cli(path, "--re", 1, "--im", 0, "--t0-name", "t0",
                 "--pm-name", "pm")
    assert result.returncode != 0
    assert "near DC" in result.stderr


def test_cli_no_crossover_prints_t0_without_margin(tmp_path):
    path = write_pairs(tmp_path / "loop.txt", rhp_loop(0.5), plant=1.0)
    result = cli(path, "--re", 0, "--im", 1, "--plant", 2,
                 "--t0-name", "t0", "--pm-name", "pm")
    assert result.returncode == 0, result.stderr
    assert "never falls" in result.stderr
    assert figures(result.stdout) == {"t0": pytest.approx(0.5, rel=1e-4)}


def test_cli_dead_loop_off_axis(tmp_path):
    # a latched node: |T| far below 1 with an arbitrary phase
    loop = one_pole(2e-3) * np.exp(1j * np.radians(100))
    path = write_pairs(tmp_path / "loop.txt", loop)
    result = cli(path, "--re", 0, "--im", 1, "--t0-name", "t0",
                 "--pm-name", "pm")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"t0": pytest.approx(2e-3, rel=1e-3)}


def test_cli_missing_file(tmp_path):
    result = cli(tmp_path / "absent.txt", "--re", 0, "--im", 1,
                 "--t0-name", "t0", "--pm-name", "pm")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_cli_missing_column(tmp_path):
    path = write_pairs(tmp_path / "loop.txt", one_pole(100.0))
    result = cli(path, "--re", 0, "--im", 5, "--t0-name", "t0",
                 "--pm-name", "pm")
    assert result.returncode != 0
    assert "value column 5 does not exist" in result.stderr


def test_cli_garbled_line(tmp_path):
    path = write_pairs(tmp_path / "loop.txt", one_pole(100.0))
    lines = path.read_text().splitlines()
    lines[10] = lines[10] + " junk"
    path.write_text("\n".join(lines) + "\n")
    result = cli(path, "--re", 0, "--im", 1, "--t0-name", "t0",
                 "--pm-name", "pm")
    assert result.returncode != 0
    assert ":11: not a number" in result.stderr

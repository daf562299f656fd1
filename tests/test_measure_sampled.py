# ---------------------------------------------------------------------
# test_measure_sampled.py  known answers for held-sample tones
# ---------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.sampled import take_samples, thd_db, tone_db  # noqa: E402

PERIOD = 1e-6
COUNT = 1024
CYCLES = 67
TONE = CYCLES / (COUNT * PERIOD)
START = PERIOD / 2


def held_record(amplitudes, count=COUNT, offset=0.3):
    """Sample-and-hold waveform, each value held for one period.

    amplitudes maps harmonic order to peak amplitude. Samples are read
    in the middle of each hold, where interpolation is exact.
    """
    instants = PERIOD * np.arange(count + 1)
    values = np.full(count + 1, offset)
    for order, amplitude in amplitudes.items():
        values += amplitude * np.sin(2 * np.pi * order * TONE * instants
                                     + 0.4 * order)
    time = np.column_stack([instants, instants + 0.999 * PERIOD]).ravel()
    return time, np.repeat(values, 2)


def write_record(path, time, value, minus=None):
    columns = [time, value]
    if minus is not None:
        columns += [time, minus]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return path


def samples_of(amplitudes, count=COUNT):
    time, value = held_record(amplitudes, count)
    return take_samples(time, value, START, PERIOD, count)


def cli(*args):
    return subprocess.run(
        [sys.executable, "-m", "measure.sampled", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True)


def timing(count=COUNT):
    return ["--start", START, "--period", PERIOD, "--count", count]


HD2 = 10 ** (-50 / 20)
HD3 = 10 ** (-46 / 20)


# ---------------------------------------------------------------------
# THD
# ---------------------------------------------------------------------

def test_thd_known():
    expected = 10 * np.log10(10 ** -5.0 + 10 ** -4.6)
    assert expected == pytest.approx(-44.54, abs=0.01)
    samples = samples_of({1: 0.5, 2: 0.5 * HD2, 3: 0.5 * HD3})
    assert thd_db(samples, PERIOD, TONE) == pytest.approx(expected, abs=0.05)


def test_thd_swapped_harmonics():
    samples = samples_of({1: 0.5, 2: 0.5 * HD3, 3: 0.5 * HD2})
    assert thd_db(samples, PERIOD, TONE) == pytest.approx(-44.54, abs=0.05)


def test_thd_single_harmonic():
    samples = samples_of({1: 0.5, 2: 0.5 * HD2})
    assert thd_db(samples, PERIOD, TONE) == pytest.approx(-50.0, abs=0.05)


def test_thd_folded_ninth():
    # 9 x 67 = 603 cycles folds to bin 421, below the sample Nyquist
    samples = samples_of({1: 0.5, 9: 0.005})
    assert thd_db(samples, PERIOD, TONE) == pytest.approx(-40.0, abs=0.05)


def test_thd_ignores_tenth():
    samples = samples_of({1: 0.5, 2: 0.5 * HD2, 10: 0.05})
    assert thd_db(samples, PERIOD, TONE) == pytest.approx(-50.0, abs=0.05)


# ---------------------------------------------------------------------
# Single tone
# ---------------------------------------------------------------------

def test_tone_amplitude():
    samples = samples_of({1: 0.5})
    assert tone_db(samples, PERIOD, TONE) == pytest.approx(
        20 * np.log10(0.5), abs=0.01)


def test_tone_doubles():
    small = tone_db(samples_of({1: 0.25}), PERIOD, TONE)
    large = tone_db(samples_of({1: 0.5}), PERIOD, TONE)
    assert large - small == pytest.approx(20 * np.log10(2), abs=0.01)


def test_tone_alias():
    # an input at fs - f folds onto f
    samples = samples_of({1: 0.5})
    assert tone_db(samples, PERIOD, 1 / PERIOD - TONE) == pytest.approx(
        tone_db(samples, PERIOD, TONE), abs=1e-9)


def test_tone_harmonic():
    samples = samples_of({1: 0.5, 2: 0.5 * HD2})
    level = tone_db(samples, PERIOD, 2 * TONE) - tone_db(samples, PERIOD, TONE)
    assert level == pytest.approx(-50.0, abs=0.05)


# ---------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------

def test_non_coherent_fails():
    samples = samples_of({1: 0.5}, count=1000)
    with pytest.raises(MeasureError, match="not coherent"):
        thd_db(samples, PERIOD, TONE)


def test_shared_bin_fails():
    # 256 cycles in 1024 samples folds harmonic 3 onto the fundamental
    samples = samples_of({1: 0.5})
    with pytest.raises(MeasureError, match="folds onto"):
        thd_db(samples, PERIOD, 256 / (COUNT * PERIOD))


def test_instants_outside_record_fail():
    time, value = held_record({1: 0.5})
    with pytest.raises(MeasureError, match="outside the record"):
        take_samples(time, value, START, PERIOD, COUNT + 5)


# ---------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------

def test_cli_thd_differential(tmp_path):
    time, value = held_record({1: 0.5, 2: 0.5 * HD2, 3: 0.5 * HD3})
    path = write_record(tmp_path / "tran.txt", time, 1.2 + value / 2,
                        1.2 - value / 2)
    result = cli("thd", path, "--col", 0, "--minus", 1, "--tone", TONE,
                 *timing(), "--name", "thd_db")
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "thd_db"
    assert float(value) == pytest.approx(-44.54, abs=0.05)


def test_cli_tone_doubles(tmp_path):
    levels = []
    for amplitude in (0.1, 0.2):
        time, value = held_record({1: amplitude})
        path = write_record(tmp_path / f"tran{amplitude}.txt", time, value)
        result = cli("tone", path, "--freq", TONE, *timing())
        assert result.returncode == 0, result.stderr
        levels.append(float(result.stdout.split(" = ")[1]))
    assert levels[1] - levels[0] == pytest.approx(6.02, abs=0.01)


def test_cli_non_coherent(tmp_path):
    time, value = held_record({1: 0.5})
    path = write_record(tmp_path / "tran.txt", time, value)
    result = cli("thd", path, "--tone", TONE * 1.001, *timing())
    assert result.returncode != 0
    assert "not coherent" in result.stderr
    assert result.stdout == ""


def test_cli_missing_file(tmp_path):
    result = cli("thd", tmp_path / "absent.txt", "--tone", TONE, *timing())
    assert result.returncode != 0
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("entry, message", [("nan", ":41: non-finite"),
                                            ("1.2e-0x", ":41: not a number")])
def test_cli_garbled_line(tmp_path, entry, message):
    time, value = held_record({1: 0.5})
    path = write_record(tmp_path / "tran.txt", time, value)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].split()[0] + " " + entry
    path.write_text("\n".join(lines) + "\n")
    result = cli("thd", path, "--tone", TONE, *timing())
    assert result.returncode != 0
    assert message in result.stderr

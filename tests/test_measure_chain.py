# ---------------------------------------------------------------------
# test_measure_chain.py  known answers for gain and alias rejection
# ---------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

PERIOD = 1e-6
COUNT = 100
START = 0.75e-6
TONE = 50e3
ALIAS = 850e3


def write_record(path, freq, amplitude):
    """Held output of one tone, sampled at each hold's start."""
    instants = PERIOD * np.arange(COUNT + 2)
    values = amplitude * np.sin(2 * np.pi * freq * instants + 0.3)
    time = np.column_stack([instants, instants + 0.999 * PERIOD]).ravel()
    np.savetxt(path, np.column_stack([time, np.repeat(values, 2)]))


def cli(folder, *extra):
    return subprocess.run(
        list(map(str, [sys.executable, "-m", "measure.chain", "inband.txt", "folded.txt",
         "--tone", TONE, "--alias", ALIAS, "--amplitude", 0.4,
         "--start", START, "--period", PERIOD, "--count", COUNT,
         "--dir", folder, *extra])),
        cwd=ROOT, capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value)
            for name, value in (line.split("=") for line in
                                output.splitlines())}


# in-band and folded amplitudes, expected gain and rejection in dB: half
# the drive and a tenth of that folded, then the two swapped
@pytest.mark.parametrize("inband, folded, gain, rejection", [
    (0.2, 0.02, -6.0206, 20.0),
    (0.02, 0.2, -26.0206, -20.0),
])
def test_gain_and_rejection(tmp_path, inband, folded, gain, rejection):
    write_record(tmp_path / "inband.txt", TONE, inband)
    write_record(tmp_path / "folded.txt", ALIAS, folded)
    result = cli(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert abs(values["gain_db"] - gain) < 0.01
    assert abs(values["alias_rejection_db"] - rejection) < 0.01


def test_folded_tone_is_read_at_its_alias(tmp_path):
    # a 50 kHz tone in the folded record is not at 150 kHz, so it is not seen
    write_record(tmp_path / "inband.txt", TONE, 0.4)
    write_record(tmp_path / "folded.txt", TONE, 0.4)
    result = cli(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["alias_rejection_db"] > 100


def test_missing_record_fails(tmp_path):
    write_record(tmp_path / "inband.txt", TONE, 0.4)
    result = cli(tmp_path)
    assert result.returncode == 1
    assert "folded.txt" in result.stderr


def test_garbled_record_fails(tmp_path):
    write_record(tmp_path / "inband.txt", TONE, 0.4)
    (tmp_path / "folded.txt").write_text("0 0.1\n1e-6 nan\n")
    result = cli(tmp_path)
    assert result.returncode == 1
    assert "non-finite" in result.stderr

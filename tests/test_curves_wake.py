# ---------------------------------------------------------------------
# test_curves_wake.py  wake-up plot: enable edge, held samples, records
# ---------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from curves.wake_plot import (  # noqa: E402
    COLUMNS, held_samples, load_record, rising_edge)

STEP = 1e-9


def enable(time, edges, start):
    """ena at 3.3 V logic with 2 ns edges at the given instants."""
    level = np.full(time.shape, 3.3 * start)
    state = start
    for instant in edges:
        ramp = np.clip((time - instant) / 2e-9, 0, 1)
        target = 1 - state
        level = np.where(time >= instant,
                         3.3 * (state + (target - state) * ramp), level)
        state = target
    return level


def test_rising_edge_after_a_long_sleep():
    time = np.arange(0, 10e-6, STEP)
    ena = enable(time, [2.1e-6], 0)
    assert rising_edge(time, ena) == pytest.approx(2.101e-6, abs=STEP / 10)


def test_rising_edge_of_a_toggle_is_the_last_rise():
    time = np.arange(0, 40e-6, STEP)
    ena = enable(time, [10.1e-6, 22.1e-6], 1)
    assert rising_edge(time, ena) == pytest.approx(22.101e-6, abs=STEP / 10)


@pytest.mark.parametrize("edges, start, message", [
    ([], 1, "does not switch"),
    ([5e-6], 1, "never rises"),
])
def test_enable_without_a_rise_fails(edges, start, message):
    time = np.arange(0, 10e-6, STEP)
    with pytest.raises(MeasureError, match=message):
        rising_edge(time, enable(time, edges, start))


def test_held_samples_of_a_staircase():
    time = np.arange(0, 5e-6, 10e-9)
    period = np.floor(time / 1e-6)
    value = -0.2 * 0.5 ** period
    strobe = ((time % 1e-6) >= 650e-9) & ((time % 1e-6) < 750e-9)
    instants, means = held_samples(time, value, strobe.astype(float))
    assert instants == pytest.approx(np.arange(5) * 1e-6 + 650e-9,
                                     abs=1e-12)
    assert means == pytest.approx([-0.2, -0.1, -0.05, -0.025, -0.0125])


def test_held_samples_skip_open_windows_and_fail_without_one():
    time = np.arange(0, 2e-6, 10e-9)
    strobe = (time < 100e-9) | ((time >= 1.9e-6))
    with pytest.raises(MeasureError, match="no complete read window"):
        held_samples(time, time, strobe.astype(float))


def write_record(path, names):
    rows = [" ".join(f"{value:.6e}" for value in [t] + [0.5] * len(names))
            for t in (0.0, 1e-8, 2e-8)]
    path.write_text(" ".join(("time",) + tuple(names)) + "\n"
                    + "\n".join(rows) + "\n")


def test_record_needs_every_column(tmp_path):
    path = tmp_path / "wake_dc.txt"
    write_record(path, COLUMNS)
    time, values = load_record(path)
    assert time[-1] == pytest.approx(2e-8)
    assert set(values) == set(COLUMNS)
    write_record(path, COLUMNS[:-1])
    with pytest.raises(MeasureError, match="no column named 'v\\(read\\)'"):
        load_record(path)


def test_garbled_or_missing_record_fails(tmp_path):
    path = tmp_path / "wake_dc.txt"
    with pytest.raises(MeasureError, match="cannot read"):
        load_record(path)
    write_record(path, COLUMNS)
    path.write_text(path.read_text().replace("5.000000e-01", "nan", 1))
    with pytest.raises(MeasureError, match="non-finite"):
        load_record(path)

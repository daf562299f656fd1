# ---------------------------------------------------------------------
# test_cmloop_injection.py  double injection against a known loop
# ---------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "middlebrook.sp"
BENCH = ROOT / "benches" / "cmloop.sp"
DRIVE = ROOT / "benches" / "drive.spice"

# the lines that turn the two injections into the loop gain
FORMULA = ["let tv = -v(cmo1)/v(cmi1)",
           "let ti = 1/(-i(Vinj1)) - 1",
           "let loop = (tv*ti - 1)/(tv + ti + 2)"]


def test_bench_uses_the_tested_formula():
    bench = [line.strip() for line in BENCH.read_text().splitlines()]
    case = [line.strip() for line in CASE.read_text().splitlines()]
    for line in FORMULA:
        assert line in bench, f"cmloop.sp no longer holds: {line}"
        assert line in case


def run_case(tmp_path, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    deck = tmp_path / "case.sp"
    output = tmp_path / "loop.txt"
    deck.write_text(text.replace("$output", str(output)))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return subprocess.run(
        [sys.executable, "-m", "measure.loop", str(output), "--re", "0",
         "--im", "1", "--t0-name", "t0", "--pm-name", "pm_deg"],
        cwd=ROOT, capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines())}


def test_known_return_ratio(tmp_path):
    result = run_case(tmp_path, CASE.read_text())
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["t0"] == pytest.approx(5.0, rel=0.01)
    assert values["pm_deg"] == pytest.approx(101.5, abs=1.0)


def test_positive_feedback_reads_negative(tmp_path):
    # the same loop with the transconductor reversed
    text = CASE.read_text().replace("Gfb  cmo1 0 cmi1 0 1m",
                                    "Gfb  0 cmo1 cmi1 0 1m")
    result = run_case(tmp_path, text)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["t0"] == pytest.approx(-5.0, rel=0.01)


def test_bench_breaks_the_loops_at_the_picked_code():
    # the margin binds at the code the trim search picks, not at code 000
    text = BENCH.read_text()
    lines = [line.split() for line in text.splitlines()]
    assert ".include trim_search.spice" in text
    assert ".include drive.spice" in text
    dut = next(words for words in lines if words and words[0] == "Xdut")
    assert dut[6:9] == ["tr0", "tr1", "tr2"]
    drive = [line.split() for line in DRIVE.read_text().splitlines()]
    for bit in range(3):
        assert ["Et%d" % bit, "tr%d" % bit, "0", "avdd", "0",
                "{b%d}" % bit] in drive
    control = text.split(".control", 1)[1]
    assert control.index("alterparam asig = 0") < control.index(
        "alterparam v1 = 1")

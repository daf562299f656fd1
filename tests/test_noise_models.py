# ---------------------------------------------------------------------
# test_noise_models.py  kit thermal noise against 4kTR
# ---------------------------------------------------------------------
"""A .noise figure is trusted only when the devices that are on during
the run make their thermal noise. Each case is a one-device deck that
prints its resistance and its output noise density (V^2/Hz), which must
come out as 4kTR within 10 %.

A case where the kit's model is known to miss is a strict xfail, so it
is listed on every run and turns into a failure once the model is
right. Only an AssertionError counts as the expected miss, so a missing
simulator or kit, or an output that cannot be parsed, still fails.
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23
TOLERANCE = 0.10
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


def simulate(deck, tmp_path):
    """Run a case with the kit path filled in; return its figures."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    if not (Path(pdk_root) / LIBRARY).is_file():
        pytest.fail(f"kit library {Path(pdk_root) / LIBRARY} is missing")

    text = (CASES / deck).read_text().replace("$PDK_ROOT", pdk_root)
    copy = tmp_path / deck
    copy.write_text(text)
    result = subprocess.run([ngspice, "-b", copy.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        pytest.fail(f"ngspice failed on {deck}:\n{log[-2000:]}")

    figures = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)", log, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            pytest.fail(f"{deck}: {name} = {value} is not a number")
    return figures


def figure(figures, name):
    if name not in figures:
        pytest.fail(f"figure {name} missing from the ngspice output")
    return figures[name]


def check(capsys, label, figures, resistance_name, noise_name):
    kelvin = figure(figures, "temp_c") + 273.15
    resistance = figure(figures, resistance_name)
    if not resistance > 0:
        pytest.fail(f"{label}: resistance {resistance} ohm is not positive")
    expected = 4 * BOLTZMANN * kelvin * resistance
    measured = figure(figures, noise_name)
    ratio = measured / expected

    # shown even when the outcome is captured
    with capsys.disabled():
        print(f"\n{label}: R = {resistance:.4g} ohm, "
              f"noise {measured:.4g} V^2/Hz against 4kTR "
              f"{expected:.4g} V^2/Hz (ratio {ratio:.3g})")
    assert math.isfinite(ratio) and abs(ratio - 1) <= TOLERANCE, (
        f"{label}: noise {measured:.4g} V^2/Hz is {ratio:.3g} times 4kTR")


# ---------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------

def test_res_high_po(tmp_path, capsys):
    figures = simulate("resistor_noise.sp", tmp_path)
    check(capsys, "res_high_po_1p41 l=20", figures, "r_ohm", "vn2_v2_per_hz")


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="fully-on nfet_g5v0d10v5 gives negative thermal "
                          "noise in .noise")
def test_nfet_switch(tmp_path, capsys):
    figures = simulate("switch_noise.sp", tmp_path)
    check(capsys, "nfet_g5v0d10v5 switch W=10 L=0.5", figures,
          "ron_nmos_ohm", "vn2_nmos_v2_per_hz")


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the nfet half of the transmission gate pulls its "
                          "thermal noise below 4kT/Ron")
def test_transmission_gate(tmp_path, capsys):
    figures = simulate("switch_noise.sp", tmp_path)
    check(capsys, "g5v0d10v5 transmission gate W=10 L=0.5 at 1.65 V",
          figures, "ron_tg_ohm", "vn2_tg_v2_per_hz")

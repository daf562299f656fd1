# ---------------------------------------------------------------------
# test_curves_response.py  known answers for the datasheet curves
# ---------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from curves import bank, trim_table  # noqa: E402
from curves.common_mode import edges, offset_runs  # noqa: E402
from curves.gm_range import bound, level  # noqa: E402
from curves.runs import Case  # noqa: E402

FREQ = np.logspace(3, np.log10(3e6), 140)
DROP = (10 ** 0.3 - 1) ** 0.25
STEP = 1.18


def butterworth(freq, cutoff):
    s = 1j * freq / cutoff
    return 1 / (s * s + np.sqrt(2) * s + 1)


def write_codes(folder, corners, echo=True, skew=1.0):
    """One wrdata record per code, as the codes bench writes them."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for code, corner in enumerate(corners):
        response = butterworth(FREQ, corner)
        np.savetxt(folder / f"code{code:03b}.txt",
                   np.column_stack([FREQ, response.real, response.imag]),
                   fmt="%.10e")
        lines.append(f"f3db_khz_{code} = {corner * DROP * skew / 1e3:.6g}")
    if echo:
        (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def bank_corners(code_011):
    return [code_011 * STEP ** (3 - code) for code in range(8)]


# ---------------------------------------------------------------------
# cut-off of each code
# ---------------------------------------------------------------------

def test_butterworth_cutoffs(tmp_path):
    corners = bank_corners(200e3)
    cutoff = bank.cutoffs(bank.read_codes(write_codes(tmp_path, corners)))
    for code, corner in enumerate(corners):
        assert cutoff[code] == pytest.approx(corner * DROP, rel=1e-3)


def test_missing_code_fails(tmp_path):
    write_codes(tmp_path, bank_corners(200e3))
    (tmp_path / "code101.txt").unlink()
    with pytest.raises(MeasureError, match="code 101"):
        bank.read_codes(tmp_path)


def test_magnitude_only_record_fails(tmp_path):
    write_codes(tmp_path, bank_corners(200e3))
    np.savetxt(tmp_path / "code000.txt", np.column_stack([FREQ, FREQ]))
    with pytest.raises(MeasureError, match="value columns"):
        bank.read_codes(tmp_path)


# ---------------------------------------------------------------------
# pick
# ---------------------------------------------------------------------

def test_pick_is_closest_in_log():
    # 160 kHz is nearer in hertz, 245 kHz nearer in log
    assert bank.pick({0: 245e3, 1: 160e3}) == 0
    assert bank.pick({0: 160e3, 1: 245e3}) == 1


def test_pick_either_order_of_the_bank():
    falling = {code: 336e3 / STEP ** code for code in range(8)}
    rising = {code: 100e3 * STEP ** code for code in range(8)}
    assert bank.pick(falling) == 3
    assert bank.pick(rising) == 4


def test_pick_tie_goes_to_lower_code():
    assert bank.pick({2: 400e3, 5: 100e3}) == 2
    assert bank.pick({2: 100e3, 5: 400e3}) == 2


def test_pick_at_the_ends():
    assert bank.pick({code: 200e3 / STEP ** code for code in range(8)}) == 0
    assert bank.pick({code: 200e3 * STEP ** (7 - code) for code in range(8)}) == 7


def test_pick_fails_without_cutoffs():
    with pytest.raises(MeasureError):
        bank.pick({})
    with pytest.raises(MeasureError):
        bank.pick({0: 200e3, 1: 0.0})


def test_headroom():
    cutoff = {code: 360e3 / STEP ** code for code in range(8)}
    fall, rise = bank.headroom(cutoff)
    assert fall == pytest.approx(0.5)
    assert rise == pytest.approx(220e3 / (360e3 / STEP ** 7) - 1)


# ---------------------------------------------------------------------
# trim table row
# ---------------------------------------------------------------------

CASE = Case("ss_3v0_85c", "ss_3v0_85c", "ss_cold_temp_85.0_vdd_3.0",
            "ss", 3.0, 85, "high")


def case_folder(build):
    return build / "codes" / CASE.out / "spec" / "codes" / CASE.run


def test_row_at_the_end_of_the_bank(tmp_path):
    # code 000 at 200 kHz after the drop, as at ss, 3.0 V, 85 C
    write_codes(case_folder(tmp_path), bank_corners(200e3 / DROP / STEP ** 3))
    row = trim_table.row(CASE, tmp_path)
    assert row["code"] == "000"
    assert row["bank_end"] == "000"
    assert row["f3db_khz"] == "200.0"
    assert row["f3db_code_minus_khz"] == ""
    assert float(row["f3db_code_plus_khz"]) == pytest.approx(200 / STEP, abs=0.1)
    assert float(row["gm_fall_pct"]) == pytest.approx(10.0, abs=0.1)
    assert row["untrimmed_met"] == "no"
    assert row["trimmed_met"] == "yes"


def test_row_in_the_middle(tmp_path):
    write_codes(case_folder(tmp_path), bank_corners(200e3 / DROP))
    row = trim_table.row(CASE, tmp_path)
    assert (row["code"], row["bank_end"]) == ("011", "")
    assert float(row["f3db_code_minus_khz"]) == pytest.approx(200 * STEP, abs=0.1)
    assert float(row["f3db_code_plus_khz"]) == pytest.approx(200 / STEP, abs=0.1)


def test_row_fails_when_the_deck_disagrees(tmp_path):
    write_codes(case_folder(tmp_path), bank_corners(200e3), skew=1.01)
    with pytest.raises(MeasureError, match="in the deck"):
        trim_table.row(CASE, tmp_path)


def test_row_fails_without_the_deck_figures(tmp_path):
    write_codes(case_folder(tmp_path), bank_corners(200e3), echo=False)
    with pytest.raises(MeasureError, match="no log"):
        trim_table.row(CASE, tmp_path)


def test_row_fails_without_a_run(tmp_path):
    with pytest.raises(MeasureError, match="no codes run"):
        trim_table.row(CASE, tmp_path)


# ---------------------------------------------------------------------
# common-mode level of a Gm
# ---------------------------------------------------------------------

CM = np.linspace(0.9, 2.1, 121)


def rising_then_falling():
    # peak of 20 uS at 1.1 V, then 10 uS per volt down
    return np.where(CM < 1.1, 20e-6 - 50e-6 * (1.1 - CM), 20e-6 - 10e-6 * (CM - 1.1))


def test_level_on_the_falling_side():
    assert level(CM, rising_then_falling(), 15e-6) == pytest.approx(1.6, abs=1e-9)
    assert level(CM, rising_then_falling(), 12e-6) == pytest.approx(1.9, abs=1e-9)


def test_level_out_of_reach():
    assert level(CM, rising_then_falling(), 21e-6) is None
    assert level(CM, rising_then_falling(), 9e-6) is None


def test_bound_says_which_side_is_out_of_reach():
    gm = rising_then_falling()
    assert bound(None, 21e-6, gm, "none", ">2.1") == "none"
    assert bound(None, 9e-6, gm, "none", ">2.1") == ">2.1"
    assert bound(1.6, 15e-6, gm, "none", ">2.1") == "1.600"


def test_level_fails_on_a_second_rise():
    gm = rising_then_falling()
    gm[-10:] = gm[-10:][::-1]
    with pytest.raises(MeasureError, match="rises again"):
        level(CM, gm, 15e-6)


# ---------------------------------------------------------------------
# common-mode span of the gain
# ---------------------------------------------------------------------

OFFSETS = np.round(np.arange(-0.3, 0.3001, 0.05), 3)


def test_edges_of_a_falling_gain():
    # -5 dB per volt through zero: leaves 1 dB at -0.2 V and +0.2 V
    lower, upper, lower_end, upper_end = edges(OFFSETS, -5 * OFFSETS, -1, 1)
    assert (lower, upper) == (pytest.approx(-0.2), pytest.approx(0.2))
    assert not lower_end and not upper_end


def test_edges_of_unequal_slopes_both_signs():
    gain = np.where(OFFSETS < 0, -4 * OFFSETS, -8 * OFFSETS)
    assert edges(OFFSETS, gain, -1, 1)[:2] == (pytest.approx(-0.25),
                                               pytest.approx(0.125))
    assert edges(OFFSETS, -gain[::-1], -1, 1)[:2] == (pytest.approx(-0.125),
                                                      pytest.approx(0.25))


def test_edges_at_the_sweep_ends():
    lower, upper, lower_end, upper_end = edges(OFFSETS, -OFFSETS, -1, 1)
    assert (lower, upper, lower_end, upper_end) == (-0.3, 0.3, True, True)


def test_edges_fail_outside_at_zero():
    with pytest.raises(MeasureError, match="zero offset"):
        edges(OFFSETS, 2 - 5 * OFFSETS, -1, 1)
    with pytest.raises(MeasureError, match="no zero offset"):
        edges(OFFSETS + 0.01, -OFFSETS, -1, 1)


def test_offset_runs_follow_the_case(tmp_path):
    top = tmp_path / "cm_gain" / "x" / "spec" / "cm_gain"
    for name in ["ss_cold_cmoff_-0.3_temp_85.0_vdd_3.0",
                 "ss_cold_cmoff_0.1_temp_85.0_vdd_3.0",
                 "ss_cold_cmoff_0.0_temp_85.0_vdd_3.0",
                 "ss_cold_cmoff_0.2", "tt_cmoff_0.2"]:
        (top / name).mkdir(parents=True)
    found = offset_runs("cm_gain", "x", CASE, tmp_path)
    assert [offset for offset, _ in found] == [-0.3, 0.0, 0.1]
    with pytest.raises(MeasureError, match="no cm_gain run"):
        offset_runs("cm_gain", "y", CASE, tmp_path)

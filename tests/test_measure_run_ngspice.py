# ---------------------------------------------------------------------
# test_measure_run_ngspice.py  the one ngspice runner of the measures
# ---------------------------------------------------------------------
import pytest

from measure import MeasureError, run_ngspice

DIVIDER = """divider with a known answer
v1 a 0 3
r1 a b 2k
r2 b 0 1k
.control
op
print v(b)
.endc
.end
"""


def test_output_holds_the_known_answer(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    output = run_ngspice(deck)
    line = next(text for text in output.splitlines() if "v(b)" in text)
    assert float(line.split("=")[1]) == pytest.approx(1.0, rel=1e-6)
    assert (tmp_path / "divider.log").is_file()
    assert (tmp_path / "divider.err").is_file()


def test_error_status_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\n.control\nquit 3\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="exited with 3"):
        run_ngspice(deck)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError):
        run_ngspice(tmp_path / "absent.sp")

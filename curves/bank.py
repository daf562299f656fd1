# ---------------------------------------------------------------------
# bank.py  trim-code cut-offs and the trim search pick
# ---------------------------------------------------------------------
import math
from pathlib import Path

from measure import MeasureError, read_wrdata
from measure.f3db import f3db

CODES    = range(8)
TARGET   = 200e3
TRIMMED  = (180e3, 220e3)
NOMINAL  = 3


def code_label(code):
    return f"{code:03b}"


def read_codes(folder):
    """Frequency and complex response of each code from the codes bench."""
    responses = {}
    for code in CODES:
        path = Path(folder) / f"code{code_label(code)}.txt"
        if not path.is_file():
            raise MeasureError(f"{path}: no record of code {code_label(code)}")
        record = read_wrdata(path)
        if record.count != 2:
            raise MeasureError(f"{path}: {record.count} value columns, "
                               "expected the real and imaginary part")
        responses[code] = (record.scale, record.complex_column("0", "1"))
    return responses


def cutoffs(responses):
    return {code: f3db(freq, response)
            for code, (freq, response) in responses.items()}


def pick(cutoff, target=TARGET):
    """Code whose cut-off is closest to target in log.

    Codes are tried from 000 up and a later code must be strictly
    closer, so a tie goes to the lower code, as in the deck's search.
    """
    if not cutoff:
        raise MeasureError("no code has a cut-off")
    best, best_error = None, math.inf
    for code in sorted(cutoff):
        value = cutoff[code]
        if not value > 0:
            raise MeasureError(f"code {code_label(code)} has cut-off {value}")
        error = abs(math.log(value / target))
        if error < best_error:
            best, best_error = code, error
    return best


def headroom(cutoff, window=TRIMMED):
    """Share by which Gm may still fall and rise with a code left in window.

    The cut-off is taken to follow Gm at every code, so the fastest code
    sets the fall and the slowest code the rise.
    """
    low, high = window
    fastest = max(cutoff.values())
    slowest = min(cutoff.values())
    return 1 - low / fastest, high / slowest - 1

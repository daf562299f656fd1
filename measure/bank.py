# ---------------------------------------------------------------------
# bank.py  trim_cap capacitance and steps by code
# ---------------------------------------------------------------------
import argparse
import math
from pathlib import Path

import numpy as np

from measure import MeasureError, print_figure, read_wrdata, run

CODES = range(8)
RATIO = 1.18


def code_label(code):
    return f"{code:03b}"


def capacitance(record, frequency):
    """Capacitance in F from one admittance point (real, imaginary)."""
    if record.values.shape != (1, 2):
        raise MeasureError(f"{record.path}: {record.values.shape[0]} points "
                           f"of {record.values.shape[1]} values, expected one "
                           "point of the real and imaginary admittance")
    if not math.isclose(record.scale[0], frequency, rel_tol=1e-6):
        raise MeasureError(f"{record.path}: point at {record.scale[0]:g} Hz, "
                           f"expected {frequency:g} Hz")
    value = record.values[0, 1] / (2 * math.pi * frequency)
    if not value > 0:
        raise MeasureError(f"{record.path}: capacitance {value:g} F is not "
                           "positive")
    return value


def read_bank(folder, frequency):
    """Capacitance of each code, in code order."""
    values = []
    for code in CODES:
        path = Path(folder) / f"bank_{code_label(code)}"
        if not path.is_file():
            raise MeasureError(f"{path}: no record of code {code_label(code)}")
        values.append(capacitance(read_wrdata(path), frequency))
    return np.array(values)


def steps(values, ratio=RATIO):
    """(worst step error in %, code of that step, least step ratio)."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasureError("at least two codes are needed")
    ratios = values[1:] / values[:-1]
    errors = np.abs(ratios / ratio - 1) * 100
    worst = int(np.argmax(errors))
    return float(errors[worst]), worst + 1, float(ratios.min())


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.bank",
        description="Print the bank capacitance at every code and its "
                    "steps, from the admittance records of the bank bench.")
    parser.add_argument("folder", help="folder of the bank_CODE records")
    parser.add_argument("--frequency", type=float, default=200e3)
    parser.add_argument("--ratio", type=float, default=RATIO,
                        help="wanted ratio of one code to the one below")
    args = parser.parse_args(argv)

    values = read_bank(args.folder, args.frequency)
    error, code, least = steps(values, args.ratio)
    for number, value in zip(CODES, values):
        print_figure(f"c{code_label(number)}_pf", value * 1e12)
    print_figure("step_error_pct", error)
    print_figure("step_error_code", code)
    print_figure("step_min", least)


if __name__ == "__main__":
    raise SystemExit(run(main, "measure.bank"))

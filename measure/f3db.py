# ---------------------------------------------------------------------
# f3db.py  -3 dB frequency of a frequency response
# ---------------------------------------------------------------------
import argparse

import numpy as np

from measure import MeasureError, check_scale, print_figure, read_wrdata, run

UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6}


def f3db(freq, resp, drop_db=3.0):
    """Frequency where the gain first falls drop_db below the lowest point.

    resp is complex, or a magnitude when real. The crossing is
    interpolated linearly in dB against log frequency.
    """
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(resp))
    if freq.shape != magnitude.shape or freq.ndim != 1:
        raise MeasureError("frequency and response differ in length")
    check_scale(freq, "response", "frequency")
    if freq[0] <= 0:
        raise MeasureError("frequencies must be positive")
    if not np.all(np.isfinite(magnitude)):
        raise MeasureError("response holds non-finite values")
    if magnitude[0] <= 0:
        raise MeasureError("response is zero at the lowest frequency")

    with np.errstate(divide="ignore"):
        gain_db = 20 * np.log10(magnitude / magnitude[0])
    below = np.nonzero(gain_db <= -drop_db)[0]
    if below.size == 0:
        raise MeasureError(
            f"gain never falls {drop_db:g} dB below its value at "
            f"{freq[0]:g} Hz (lowest {gain_db.min():.3g} dB at "
            f"{freq[-1]:g} Hz at most)")
    upper = below[0]
    if upper == 0:
        raise MeasureError("no crossing above the lowest frequency")
    lower = upper - 1

    # log-frequency interpolation
    log_lo, log_hi = np.log10(freq[lower]), np.log10(freq[upper])
    db_lo, db_hi = gain_db[lower], gain_db[upper]
    if not np.isfinite(db_hi):
        return float(freq[upper])
    fraction = (-drop_db - db_lo) / (db_hi - db_lo)
    return float(10 ** (log_lo + fraction * (log_hi - log_lo)))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.f3db",
        description="Print the -3 dB frequency of a response written by "
                    "ngspice wrdata. Value columns are numbered from 0 in "
                    "the order of the wrdata call (scale columns are not "
                    "counted), or named when wr_vecnames was set. A "
                    "complex vector takes two value columns.")
    parser.add_argument("path", help="wrdata file")
    parser.add_argument("--re", default=None,
                        help="real part column (default 0)")
    parser.add_argument("--im", default=None,
                        help="imaginary part column (default 1 when the "
                             "file has two or more value columns)")
    parser.add_argument("--mag", default=None,
                        help="magnitude column, in place of --re and --im")
    parser.add_argument("--unit", choices=sorted(UNITS), default="hz")
    parser.add_argument("--name", default=None,
                        help="figure name (default f3db_UNIT)")
    parser.add_argument("--drop", type=float, default=3.0,
                        help="drop from the lowest-frequency gain, dB")
    args = parser.parse_args(argv)

    record = read_wrdata(args.path)
    if args.mag is not None:
        if args.re is not None or args.im is not None:
            raise MeasureError("--mag excludes --re and --im")
        response = np.abs(record.column(args.mag))
    else:
        real_key = args.re if args.re is not None else "0"
        imag_key = args.im
        if imag_key is None and args.re is None and record.count >= 2:
            imag_key = "1"
        if imag_key is None:
            response = np.abs(record.column(real_key))
        else:
            response = record.complex_column(real_key, imag_key)
    value = f3db(record.scale, response, args.drop)
    name = args.name or f"f3db_{args.unit}"
    print_figure(name, value / UNITS[args.unit])


if __name__ == "__main__":
    raise SystemExit(run(main, "measure.f3db"))

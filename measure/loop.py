# ---------------------------------------------------------------------
# loop.py  DC loop gain and phase margin of a broken loop
# ---------------------------------------------------------------------
"""Loop gain T is signed so that negative feedback at DC gives T(0) > 0.

The margin is 180 degrees plus the phase of T where |T| first falls
through 1, with the phase unwrapped from DC and referred to 0 degrees
for T(0) > 0 and to -180 degrees for T(0) < 0. An open-loop
right-half-plane pole gives T(0) < 0 in a stable loop and then adds
phase lead, so the -180 degree reference keeps the margin right. In
that case the DC figure is reported as -T(0), which is positive (and
above 1) exactly when the loop is stable. A loop below unity at DC has
its magnitude as the DC figure, and no margin.
"""

import argparse
import sys

import numpy as np

from measure import MeasureError, check_scale, print_figure, read_wrdata, run


class NoCrossover(MeasureError):
    """|T| never falls through 1; carries the DC figure."""

    def __init__(self, message, t0):
        super().__init__(message)
        self.t0 = t0


def loop_dc(T, plant_dc=None):
    """DC figure of the loop: T(0), or -T(0) with an open-loop RHP pole."""
    T = np.asarray(T, dtype=complex)
    first = T[0]
    if not np.isfinite(first):
        raise MeasureError("loop gain is not finite at the lowest frequency")
    if abs(first.imag) > abs(first.real):
        if abs(first) < 1:
            # below unity the loop holds nothing whatever its sign, as
            # with a node latched at a rail
            return float(abs(first))
        raise MeasureError(
            "loop phase at the lowest frequency is more than 45 degrees "
            "from the real axis, so the sweep does not start near DC")
    if first.real == 0:
        raise MeasureError("loop gain is zero at the lowest frequency")
    if plant_dc is not None and not np.isfinite(plant_dc):
        raise MeasureError("plant DC value is not finite")
    rhp = plant_dc is not None and plant_dc > 0
    return -first.real if rhp else first.real


def margin(freq, T, plant_dc=None):
    """Return (t0, pm_deg, f_cross) of loop gain T sampled at freq.

    A positive plant_dc marks an open-loop right-half-plane pole.
    """
    freq = np.asarray(freq, dtype=float)
    T = np.asarray(T, dtype=complex)
    if freq.shape != T.shape or freq.ndim != 1:
        raise MeasureError("frequency and loop gain differ in length")
    check_scale(freq, "loop gain", "frequency")
    if not np.all(np.isfinite(T)):
        raise MeasureError("loop gain holds non-finite values")
    t0 = loop_dc(T, plant_dc)

    # phase from DC
    phase = np.unwrap(np.angle(T))
    reference = 0.0 if T[0].real > 0 else -np.pi
    phase -= 2 * np.pi * np.round((phase[0] - reference) / (2 * np.pi))
    phase_deg = np.degrees(phase)

    # first falling crossing of |T| = 1
    log_mag = np.log10(np.abs(T))
    falls = np.nonzero((log_mag[:-1] >= 0) & (log_mag[1:] < 0))[0]
    if falls.size == 0:
        raise NoCrossover(
            f"|T| never falls through 1 between {freq[0]:g} and "
            f"{freq[-1]:g} Hz (|T(0)| = {abs(T[0]):.4g})", t0)
    lower = falls[0]
    upper = lower + 1
    fraction = log_mag[lower] / (log_mag[lower] - log_mag[upper])
    log_f = np.log10(freq[lower]) + fraction * (
        np.log10(freq[upper]) - np.log10(freq[lower]))
    phase_cross = phase_deg[lower] + fraction * (
        phase_deg[upper] - phase_deg[lower])
    return float(t0), float(180.0 + phase_cross), float(10 ** log_f)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.loop",
        description="Print the DC loop gain and the phase margin of a loop "
                    "gain written by ngspice wrdata, signed so that "
                    "negative feedback at DC is positive. COL is a value "
                    "column numbered from 0 in the order of the wrdata "
                    "call, not counting the scale columns (for 'wrdata f "
                    "tre tim' --re 0 --im 1, also for a plain file of "
                    "frequency, real, imaginary). With wr_vecnames set, "
                    "COL can be a vector name; a complex vector named for "
                    "both --re and --im gives its two columns.")
    parser.add_argument("path", help="wrdata file")
    parser.add_argument("--re", required=True, metavar="COL",
                        help="real part of T")
    parser.add_argument("--im", required=True, metavar="COL",
                        help="imaginary part of T")
    parser.add_argument("--plant", metavar="COL", default=None,
                        help="open-loop plant; a positive value at the "
                             "lowest frequency marks a right-half-plane "
                             "pole, and -T(0) is printed")
    parser.add_argument("--t0-name", required=True, metavar="NAME")
    parser.add_argument("--pm-name", required=True, metavar="NAME")
    parser.add_argument("--fc-name", metavar="NAME", default=None,
                        help="also print the crossover frequency in Hz")
    args = parser.parse_args(argv)

    record = read_wrdata(args.path)
    T = record.complex_column(args.re, args.im)
    plant_dc = None
    if args.plant is not None:
        plant_dc = float(record.column(args.plant)[0])
    try:
        t0, pm_deg, f_cross = margin(record.scale, T, plant_dc)
    except NoCrossover as error:
        # The DC figure is decided and printed; the margin is not, so its
        # row reads as not measured.
        print_figure(args.t0_name, error.t0)
        print(f"measure.loop: {error}; no {args.pm_name} printed",
              file=sys.stderr)
        return
    print_figure(args.t0_name, t0)
    print_figure(args.pm_name, pm_deg)
    if args.fc_name:
        print_figure(args.fc_name, f_cross)


if __name__ == "__main__":
    raise SystemExit(run(main, "measure.loop"))

# ---------------------------------------------------------------------
# chain.py  passband gain and alias rejection from held samples
# ---------------------------------------------------------------------
import argparse
import os

import numpy as np

from measure import MeasureError, print_figure, read_wrdata, run
from measure.sampled import take_samples, tone_amplitude


def held_tone(path, start, period, count, freq):
    """Peak amplitude of one folded tone in the first value column."""
    record = read_wrdata(path)
    samples = take_samples(record.scale, record.column(0), start, period,
                           count)
    return tone_amplitude(samples, period, freq)


def gain_db(amplitude, drive):
    if drive <= 0:
        raise MeasureError("input amplitude must be positive")
    if amplitude <= 0:
        raise MeasureError("output tone has zero amplitude")
    return 20 * np.log10(amplitude / drive)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.chain",
        description="Gain of the in-band tone and its rejection of the "
                    "folded tone, from two wrdata records of the sampled "
                    "output taken with the same input amplitude.")
    parser.add_argument("inband", help="record with the in-band tone")
    parser.add_argument("folded", help="record with the out-of-band tone")
    parser.add_argument("--tone", type=float, required=True,
                        help="in-band tone, Hz")
    parser.add_argument("--alias", type=float, required=True,
                        help="out-of-band tone before folding, Hz")
    parser.add_argument("--amplitude", type=float, required=True,
                        help="input peak amplitude of both tones, V")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder of both records (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    window = (args.start, args.period, args.count)
    inband = held_tone(os.path.join(args.dir, args.inband), *window,
                       args.tone)
    folded = held_tone(os.path.join(args.dir, args.folded), *window,
                       args.alias)
    print_figure("gain_db", gain_db(inband, args.amplitude))
    print_figure("alias_rejection_db", gain_db(inband, folded))


if __name__ == "__main__":
    raise SystemExit(run(main, "measure.chain"))

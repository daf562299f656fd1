# ---------------------------------------------------------------------
# sampled.py  tone and THD figures of a held-sample record
# ---------------------------------------------------------------------
import argparse

import numpy as np

from measure import MeasureError, check_scale, print_figure, read_wrdata, run

HARMONICS = range(2, 10)
COHERENCE_TOLERANCE = 1e-6


def take_samples(time, value, start, period, count):
    """Values at start + k * period, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    check_scale(time, "record", "time")
    if period <= 0 or count < 2:
        raise MeasureError("sample period must be positive and the count "
                           "at least 2")
    instants = start + period * np.arange(count)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError(
            f"sample instants {instants[0]:g} to {instants[-1]:g} s lie "
            f"outside the record ({time[0]:g} to {time[-1]:g} s)")
    return np.interp(instants, time, value)


def _bin(freq, period, count):
    """DFT bin of a tone, failing unless the record is coherent."""
    cycles = freq * period * count
    nearest = round(cycles)
    if abs(cycles - nearest) > COHERENCE_TOLERANCE * max(1.0, cycles):
        raise MeasureError(
            f"tone at {freq:g} Hz runs {cycles:.6f} cycles in the record of "
            f"{count} samples, so the record is not coherent")
    return int(nearest) % count


def _amplitude(samples, index):
    count = samples.size
    index = min(index, count - index)
    phasor = np.exp(-2j * np.pi * index * np.arange(count) / count)
    weight = 1.0 if index in (0, count / 2) else 2.0
    return weight * abs(np.dot(samples, phasor)) / count


def tone_amplitude(samples, period, freq):
    """Peak amplitude of the folded tone at freq in a mean-free record."""
    samples = np.asarray(samples, dtype=float)
    samples = samples - samples.mean()
    index = _bin(freq, period, samples.size)
    if index == 0:
        raise MeasureError(f"tone at {freq:g} Hz folds onto DC, which the "
                           "mean removal takes out")
    return _amplitude(samples, index)


def tone_db(samples, period, freq):
    """Folded tone at freq in dB of the record unit (peak)."""
    amplitude = tone_amplitude(samples, period, freq)
    if amplitude <= 0:
        raise MeasureError(f"tone at {freq:g} Hz has zero amplitude")
    return 20 * np.log10(amplitude)


def thd_db(samples, period, freq):
    """Harmonics 2 to 9, folded, against the fundamental, in dB."""
    samples = np.asarray(samples, dtype=float)
    samples = samples - samples.mean()
    count = samples.size

    # every tone on its own bin
    bins = {}
    for order in [1, *HARMONICS]:
        index = _bin(order * freq, period, count)
        index = min(index, count - index)
        if index == 0:
            raise MeasureError(
                f"harmonic {order} folds onto DC; choose a cycle count "
                "prime to the sample count")
        if index in bins:
            raise MeasureError(
                f"harmonic {order} folds onto the bin of harmonic "
                f"{bins[index]}; choose a cycle count prime to the sample "
                "count")
        bins[index] = order

    powers = {order: _amplitude(samples, index) ** 2
              for index, order in bins.items()}
    if powers[1] <= 0:
        raise MeasureError("fundamental has zero amplitude")
    harmonic_power = sum(powers[order] for order in HARMONICS)
    if harmonic_power <= 0:
        raise MeasureError("harmonics are exactly zero, THD undecided")
    return 10 * np.log10(harmonic_power / powers[1])


def main(argv=None):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("path", help="wrdata file of the transient")
    common.add_argument("--col", default="0",
                        help="value column (number from 0 in the order of "
                             "the wrdata call, or a name with wr_vecnames)")
    common.add_argument("--minus", default=None,
                        help="column subtracted from --col (differential)")
    common.add_argument("--start", type=float, required=True,
                        help="first sample instant, s")
    common.add_argument("--period", type=float, required=True,
                        help="sample period, s")
    common.add_argument("--count", type=int, required=True,
                        help="number of samples")

    parser = argparse.ArgumentParser(
        prog="python3 -m measure.sampled",
        description="Tone figures of a held-sample record. The record must "
                    "hold an integer number of cycles of every tone asked "
                    "for, else the command fails.")
    commands = parser.add_subparsers(dest="command", required=True)
    thd = commands.add_parser("thd", parents=[common],
                              help="THD of harmonics 2 to 9, dB")
    thd.add_argument("--tone", type=float, required=True,
                     help="fundamental frequency, Hz")
    thd.add_argument("--name", default="thd_db")
    tone = commands.add_parser("tone", parents=[common],
                               help="one folded tone, dB of the unit")
    tone.add_argument("--freq", type=float, required=True,
                      help="tone frequency before folding, Hz")
    tone.add_argument("--name", default="tone_db")
    args = parser.parse_args(argv)

    record = read_wrdata(args.path)
    value = record.column(args.col)
    if args.minus is not None:
        value = value - record.column(args.minus)
    samples = take_samples(record.scale, value, args.start, args.period,
                           args.count)
    if args.command == "thd":
        print_figure(args.name, thd_db(samples, args.period, args.tone))
    else:
        print_figure(args.name, tone_db(samples, args.period, args.freq))


if __name__ == "__main__":
    raise SystemExit(run(main, "measure.sampled"))

# ---------------------------------------------------------------------
# settle.py  settling time of a transient after an event
# ---------------------------------------------------------------------
import argparse

import numpy as np

from measure import MeasureError, check_scale, print_figure, read_wrdata, run


class Condition:
    """A named signal and its signed margin (negative when violated)."""

    def __init__(self, label, margin):
        self.label = label
        self.margin = np.asarray(margin, dtype=float)


def band(label, value, reference, tolerance):
    if tolerance < 0:
        raise MeasureError(f"{label}: negative tolerance {tolerance:g}")
    return Condition(label, tolerance - np.abs(np.asarray(value) - reference))


def window(label, value, low, high):
    if high < low:
        raise MeasureError(f"{label}: window {low:g} to {high:g} is empty")
    value = np.asarray(value)
    return Condition(label, np.minimum(value - low, high - value))


def settle(time, event, conditions):
    """Return (settling time in s, labels of conditions unsettled at end).

    The settling time is the last instant after the event at which any
    condition is violated, with the crossing back into the band
    interpolated, minus the event time. When a condition is still
    violated at the end, the record length after the event is returned.
    """
    time = np.asarray(time, dtype=float)
    check_scale(time, "record", "time")
    if not conditions:
        raise MeasureError("no band or window given")
    if not time[0] <= event < time[-1]:
        raise MeasureError(f"event at {event:g} s lies outside the record "
                           f"({time[0]:g} to {time[-1]:g} s)")
    after = np.nonzero(time >= event)[0]
    first = after[0]

    unsettled = []
    worst = 0.0
    for condition in conditions:
        margin = condition.margin
        if margin.shape != time.shape:
            raise MeasureError(f"{condition.label}: length differs from time")
        if margin[-1] < 0:
            unsettled.append(condition.label)
            continue
        violated = np.nonzero(margin[first:] < 0)[0]
        if violated.size == 0:
            continue
        last = first + violated[-1]
        fraction = margin[last] / (margin[last] - margin[last + 1])
        instant = time[last] + fraction * (time[last + 1] - time[last])
        worst = max(worst, instant - event)

    if unsettled:
        return time[-1] - event, unsettled
    return worst, []


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.settle",
        description="Print the settling time in microseconds after an "
                    "event: the last instant at which any band or window "
                    "is violated, minus the event time. A signal still "
                    "violated at the end of the record prints the record "
                    "length after the event and a line 'NAME_unsettled: "
                    "COL out of band at end'. COL is a name from --columns "
                    "(or from the wr_vecnames header), or a value column "
                    "number from 0 in the order of the wrdata call.")
    parser.add_argument("path", nargs="+",
                        help="wrdata file of the transient; several files "
                             "(one --event each, same columns) print each "
                             "figure and the worst under --name")
    parser.add_argument("--columns", nargs="+", metavar="NAME",
                        help="names of the time column and of each value "
                             "column, in order")
    parser.add_argument("--event", type=float, action="append",
                        required=True, help="event time, s (one per file)")
    parser.add_argument("--labels", nargs="+", metavar="LABEL",
                        help="names of the files' figures (default 1, 2, "
                             "...), printed as NAME_LABEL")
    parser.add_argument("--band", nargs=3, action="append", default=[],
                        metavar=("COL", "REF", "TOL"),
                        help="COL within TOL of column REF, or of the "
                             "number REF (repeatable)")
    parser.add_argument("--window", nargs=3, action="append", default=[],
                        metavar=("COL", "LO", "HI"),
                        help="COL within [LO, HI] (repeatable)")
    parser.add_argument("--name", default="settle_us")
    args = parser.parse_args(argv)

    if len(args.event) != len(args.path):
        raise MeasureError(f"{len(args.path)} files need as many --event, "
                           f"{len(args.event)} given")
    labels = args.labels or [str(i + 1) for i in range(len(args.path))]
    if len(labels) != len(args.path):
        raise MeasureError(f"{len(args.path)} files need as many --labels, "
                           f"{len(labels)} given")

    results = [settle_record(path, event, args)
               for path, event in zip(args.path, args.event)]
    if len(results) == 1:
        seconds, unsettled = results[0]
        print_figure(args.name, seconds * 1e6)
        for label in unsettled:
            print(f"{args.name}_unsettled: {label} out of band at end")
        return

    for label, (seconds, unsettled) in zip(labels, results):
        print_figure(f"{args.name}_{label}", seconds * 1e6)
        for column in unsettled:
            print(f"{args.name}_{label}_unsettled: {column} out of band at end")
    print_figure(args.name, max(seconds for seconds, _ in results) * 1e6)


def settle_record(path, event, args):
    """Settling of one file against the bands and windows of args."""
    record = read_wrdata(path)
    if args.columns:
        if len(args.columns) != record.count + 1:
            raise MeasureError(
                f"{record.path}: --columns names {len(args.columns)} "
                f"columns, the file holds time and {record.count} values")
        record.names = args.columns[1:]

    def signal(key):
        return record.column(key)

    def reference(key):
        if record.names is not None and key in record.names:
            return record.column(key)
        try:
            return float(key)
        except ValueError:
            raise MeasureError(f"band reference '{key}' is neither a column "
                               "nor a number") from None

    def number(text):
        try:
            return float(text)
        except ValueError:
            raise MeasureError(f"'{text}' is not a number") from None

    conditions = []
    for column, ref, tolerance in args.band:
        conditions.append(band(column, signal(column), reference(ref),
                               number(tolerance)))
    for column, low, high in args.window:
        conditions.append(window(column, signal(column), number(low),
                                 number(high)))
    return settle(record.scale, event, conditions)


if __name__ == "__main__":
    raise SystemExit(run(main, "measure.settle"))

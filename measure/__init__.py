# ---------------------------------------------------------------------
# __init__.py  wrdata reader and command-line helpers
# ---------------------------------------------------------------------
"""Measurements on ngspice wrdata files.

ngspice writes one scale column (frequency or time) ahead of every
vector unless wr_singlescale is set, and a complex vector takes two
columns (real, imaginary). The reader drops the repeated scale columns,
so value columns are numbered from 0 in the order of the wrdata call
whichever layout was written. With wr_vecnames set, the header names
can be used in place of numbers.
"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """Input missing or garbled, or a result that cannot be decided."""


class Record:
    """Scale column, value columns and (when written) their names."""

    def __init__(self, path, scale, values, names):
        self.path = path
        self.scale = scale
        self.values = values
        self.names = names

    @property
    def count(self):
        return self.values.shape[1]

    def index(self, key, occurrence=0):
        """Value column index from a number or a header name.

        A complex vector appears twice under one name in the header, so
        occurrence 1 selects its imaginary column.
        """
        text = str(key).strip()
        try:
            position = int(text)
        except ValueError:
            position = None
        if position is not None:
            if not 0 <= position < self.count:
                raise MeasureError(
                    f"{self.path}: value column {position} does not exist "
                    f"(the file holds {self.count}, numbered from 0)")
            return position
        if self.names is None:
            raise MeasureError(
                f"{self.path}: column '{text}' asked for by name, but the "
                "file has no header (set wr_vecnames, or give a number)")
        hits = [i for i, name in enumerate(self.names) if name == text]
        if len(hits) <= occurrence:
            raise MeasureError(
                f"{self.path}: no column named '{text}' "
                f"(header holds {', '.join(self.names)})")
        return hits[occurrence]

    def column(self, key, occurrence=0):
        return self.values[:, self.index(key, occurrence)]

    def complex_column(self, real_key, imag_key):
        """Complex vector from its real and imaginary columns."""
        real_index = self.index(real_key)
        imag_index = self.index(imag_key,
                                1 if str(imag_key) == str(real_key) else 0)
        if real_index == imag_index:
            raise MeasureError(f"{self.path}: real and imaginary parts both "
                               f"point at value column {real_index}")
        return self.values[:, real_index] + 1j * self.values[:, imag_index]


def _parse_row(text, path, line_number):
    row = []
    for token in text.split():
        try:
            value = float(token)
        except ValueError:
            raise MeasureError(
                f"{path}:{line_number}: not a number: '{token}'") from None
        if not math.isfinite(value):
            raise MeasureError(
                f"{path}:{line_number}: non-finite value '{token}'")
        row.append(value)
    return row


def read_wrdata(path):
    """Read a wrdata file into a Record.

    Fails on a missing or empty file, a non-numeric or non-finite entry,
    and rows of unequal length.
    """
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    header = None
    rows = []
    for line_number, text in enumerate(lines, start=1):
        if not text.strip():
            continue
        if header is None and not rows and _is_header(text):
            header = text.split()
            continue
        row = _parse_row(text, path, line_number)
        if rows and len(row) != len(rows[0]):
            raise MeasureError(
                f"{path}:{line_number}: {len(row)} fields where earlier "
                f"rows have {len(rows[0])}")
        rows.append(row)

    if not rows:
        raise MeasureError(f"{path}: no data rows")
    table = np.array(rows, dtype=float)
    if table.shape[1] < 2:
        raise MeasureError(f"{path}: a scale column and at least one value "
                           "column are needed")
    if header is not None and len(header) != table.shape[1]:
        raise MeasureError(f"{path}: header has {len(header)} names for "
                           f"{table.shape[1]} columns")

    # repeated scale columns
    scale = table[:, 0]
    if header is not None:
        keep = [i for i in range(1, table.shape[1]) if header[i] != header[0]]
    else:
        keep = [i for i in range(1, table.shape[1])
                if not np.array_equal(table[:, i], scale)]
    if not keep:
        raise MeasureError(f"{path}: no value columns besides the scale")
    names = [header[i] for i in keep] if header is not None else None
    return Record(str(path), scale, table[:, keep], names)


def _is_header(text):
    # Only a line that starts with a scale name is taken as the header, so
    # a garbled first data line still fails.
    first = text.split()[0].lower()
    return first in ("time", "frequency") or first.endswith("sweep")


def check_scale(scale, path, what="scale"):
    """Fail unless the scale column rises strictly."""
    if scale.size < 2:
        raise MeasureError(f"{path}: at least two points are needed")
    if np.any(np.diff(scale) <= 0):
        step = int(np.argmax(np.diff(scale) <= 0))
        raise MeasureError(
            f"{path}: {what} does not rise at row {step + 2} "
            f"({scale[step]:g} then {scale[step + 1]:g})")


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def run_ngspice(deck):
    """Run ngspice in batch on deck in its own folder; return its output.

    stdout goes to DECK.log and stderr to DECK.err: ngspice's notes on
    stderr are unbuffered and can split a line of the buffered stdout.
    The output is the log followed by the notes. An exit status other
    than zero is an error.
    """
    deck = Path(deck)
    log = deck.with_suffix(".log")
    errors = deck.with_suffix(".err")
    with open(log, "w", encoding="utf-8") as log_handle, \
            open(errors, "w", encoding="utf-8") as error_handle:
        try:
            status = subprocess.run(["ngspice", "-b", deck.name],
                                    cwd=deck.parent, stdout=log_handle,
                                    stderr=error_handle,
                                    stdin=subprocess.DEVNULL).returncode
        except OSError as error:
            raise MeasureError(f"cannot run ngspice ({error.strerror})") \
                from None
    output = (log.read_text(encoding="utf-8", errors="replace") + "\n"
              + errors.read_text(encoding="utf-8", errors="replace"))
    if status != 0:
        raise MeasureError(f"ngspice exited with {status}, see {log} "
                           f"and {errors}")
    return output


def run(main, program, argv=None):
    """Run a command-line entry, turning MeasureError into exit status 1."""
    try:
        main(argv)
    except MeasureError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    return 0

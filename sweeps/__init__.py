# ---------------------------------------------------------------------
# __init__.py  sweep decks, held records and point files
# ---------------------------------------------------------------------
"""Shared parts of the long sweeps.

Every sweep point is one ngspice run of a deck from sweeps/benches,
with its own trim search, on the model or on the transistor chain.
Each command writes one point file (CSV) into its run folder; a point
that fails keeps its row with status 'failed' and the reason.
"""

import argparse
import csv
import math
import resource
from pathlib import Path

import numpy as np

from measure import MeasureError, read_wrdata
from measure.sampled import HARMONICS, take_samples, thd_db, tone_amplitude
from model import bench as bench_decks
from model.bench import read_pick, simulate

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "sweeps" / "benches"
CHAIN = ROOT / "benches"

# held samples, as the thd bench takes them
PERIOD = 1e-6
FIRST_SAMPLE = 20.75e-6
TAIL = 0.05e-6

POINTS = "points.csv"
STATUSES = ("ok", "failed")



# ---------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------

def record_stop(count, first=FIRST_SAMPLE):
    """End of a transient that holds count samples from first."""
    return first + count * PERIOD + TAIL


def record_start(first=FIRST_SAMPLE):
    """Start of the saved transient, one clock period before first."""
    return first - 0.75 * PERIOD


def deck_body(name, fixture, values):
    """Lines of a sweep deck after its title, with fixture and values."""
    return bench_decks.deck_body(DECKS / name, fixture, values)


def deck(title, header, netlist, body, cards=(), osdi=()):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    if osdi:
        lines += [".control"] + [f"pre_osdi {path}" for path in osdi] \
                 + [".endc"]
    lines += list(cards) + list(body) + [".end"]
    return "\n".join(lines) + "\n"


def run_record(folder, deck_name, text, record_name):
    """Simulate a point deck and keep its record.

    Returns (code, cut-off in Hz, CPU seconds, record path).
    """
    folder = Path(folder)
    written = folder / "thd.txt"
    written.unlink(missing_ok=True)
    output, cpu = simulate(folder, deck_name, text)
    code, cutoff = read_pick(output, deck_name)
    if not written.is_file():
        raise MeasureError(f"{deck_name}: wrote no thd.txt")
    kept = folder / record_name
    kept.unlink(missing_ok=True)
    written.rename(kept)
    return code, cutoff, cpu, kept


POINT_COLUMNS = ("corner", "source", "amplitude_vppd", "tone_hz", "cycles",
                 "samples", "first_s", "status", "code", "f3db_khz",
                 "thd_db", "tone_v",
                 *(f"hd{order}_dbc" for order in HARMONICS), "cpu_s",
                 "deck", "reason")


def thd_point(folder, label, header, netlist, source, amplitude, cycles,
              count, cards=(), osdi=(), first=FIRST_SAMPLE):
    """One held-sample THD run on the model or the transistors.

    Returns (row, samples); a failed run gives status 'failed', its
    reason and no samples.
    """
    if source not in ("model", "transistor"):
        raise MeasureError(f"source '{source}' is neither model nor "
                           "transistor")
    fixture = "model_chain.spice" if source == "model" else "chain.spice"
    tone = tone_of(cycles, count)
    row = {"source": source, "amplitude_vppd": amplitude, "tone_hz": tone,
           "cycles": cycles, "samples": count, "first_s": first,
           "deck": f"{label}.sp"}
    try:
        folded_bins(cycles, count)
        body = deck_body("thd_point.sp", fixture,
                         {"amp": amplitude, "freq": tone,
                          "tstop": record_stop(count, first),
                          "tstart": record_start(first)})
        title = (f"{label}: {source}, {amplitude:g} Vppd, {tone:.6g} Hz, "
                 f"{count} samples")
        text = deck(title, header, netlist, body,
                    cards if source == "model" else (),
                    osdi if source == "model" else ())
        code, cutoff, cpu, record = run_record(folder, f"{label}.sp", text,
                                               f"{label}.txt")
        samples = held_samples(record, count, first)
        thd, levels, fundamental = harmonics_db(samples, cycles)
    except MeasureError as error:
        row.update(status="failed", reason=str(error))
        return row, None
    row.update(status="ok", code=code, f3db_khz=cutoff / 1e3, thd_db=thd,
               tone_v=fundamental, cpu_s=cpu, reason="")
    row.update({f"hd{order}_dbc": level for order, level in levels.items()})
    return row, samples


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ---------------------------------------------------------------------
# held records
# ---------------------------------------------------------------------

def held_samples(path, count, first=FIRST_SAMPLE):
    record = read_wrdata(path)
    return take_samples(record.scale, record.column(0), first, PERIOD,
                        count)


def folded_bins(cycles, count, orders=(1, *HARMONICS)):
    """Folded DFT bin of each order; fails on DC or a shared bin."""
    bins = {}
    for order in orders:
        index = (order * cycles) % count
        index = min(index, count - index)
        if index == 0:
            raise MeasureError(f"harmonic {order} of {cycles} cycles in "
                               f"{count} samples folds onto DC")
        if index in bins.values():
            raise MeasureError(f"harmonic {order} of {cycles} cycles in "
                               f"{count} samples shares a bin")
        bins[order] = index
    return bins


def coherent_record(freq, least=100, most=4000, tolerance=0.005):
    """(cycles, count) of the shortest record near freq.

    The count is at least least samples, the cycle count is prime to
    it, harmonics 2 to 9 fold onto bins of their own, and the tone lies
    within tolerance of freq.
    """
    if not freq > 0:
        raise MeasureError(f"tone {freq:g} Hz is not positive")
    for count in range(least, most + 1):
        cycles = round(freq * PERIOD * count)
        if cycles < 1 or math.gcd(cycles, count) != 1:
            continue
        if abs(cycles / (count * PERIOD) / freq - 1) > tolerance:
            continue
        try:
            folded_bins(cycles, count)
        except MeasureError:
            continue
        return cycles, count
    raise MeasureError(f"no coherent record of {least} to {most} samples "
                       f"within {100 * tolerance:g} % of {freq:g} Hz")


def tone_of(cycles, count):
    return cycles / (count * PERIOD)


def harmonics_db(samples, cycles):
    """THD and each of harmonics 2 to 9 in dBc, and the peak tone (V)."""
    count = len(samples)
    tone = tone_of(cycles, count)
    fundamental = tone_amplitude(samples, PERIOD, tone)
    if fundamental <= 0:
        raise MeasureError("fundamental has zero amplitude")
    levels = {}
    for order in HARMONICS:
        amplitude = tone_amplitude(samples, PERIOD, order * tone)
        levels[order] = (20 * np.log10(amplitude / fundamental)
                         if amplitude > 0 else -math.inf)
    return thd_db(samples, PERIOD, tone), levels, fundamental


def spectrum_dbc(samples, cycles):
    """Single-sided spectrum of a coherent record in dBc, from bin 1."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    folded_bins(cycles, count)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    fundamental = spectrum[cycles if cycles <= count // 2
                           else count - cycles]
    if fundamental <= 0:
        raise MeasureError("fundamental has zero amplitude")
    floor = np.finfo(float).tiny
    return 20 * np.log10(np.maximum(spectrum[1:], floor) / fundamental)


def largest_spur_dbc(levels_dbc, cycles, count):
    """Largest bin of a spectrum from spectrum_dbc other than the tone."""
    levels = np.asarray(levels_dbc, dtype=float)
    tone = folded_bins(cycles, count, orders=(1,))[1]
    others = np.delete(levels, tone - 1)
    if others.size == 0:
        raise MeasureError("the record has no bin besides the tone")
    return float(others.max())


def sndr_db(thd, tone, noise):
    """Tone over harmonics 2 to 9 plus sampled noise, in dB.

    thd in dBc, tone the peak amplitude and noise the rms noise, both in
    volts and both differential.
    """
    if not tone > 0:
        raise MeasureError(f"tone amplitude {tone:g} V is not positive")
    if not noise >= 0 or not math.isfinite(noise):
        raise MeasureError(f"noise {noise:g} Vrms is not a level")
    if not math.isfinite(thd):
        raise MeasureError(f"THD {thd:g} dBc is not a level")
    signal = tone ** 2 / 2
    return -10 * math.log10(10 ** (thd / 10) + noise ** 2 / signal)


# ---------------------------------------------------------------------
# point files
# ---------------------------------------------------------------------

def write_points(path, columns, rows):
    with open(path, "w", encoding="utf-8", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns,
                                lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: format_value(row.get(key, ""))
                             for key in columns})


def format_value(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def read_points(path, columns, keys=(), figures=()):
    """Rows of a point file.

    keys must be numbers on every row and figures on every 'ok' row.
    """
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            reader = csv.DictReader(handle)
            header = reader.fieldnames or []
            rows = list(reader)
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") \
            from None
    missing = [key for key in (*columns, "status", "reason")
               if key not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if not rows:
        raise MeasureError(f"{path}: no points")
    for line, row in enumerate(rows, start=2):
        if row["status"] not in STATUSES:
            raise MeasureError(f"{path}:{line}: status "
                               f"'{row['status']}' is neither ok nor failed")
        if row["status"] == "failed" and not (row["reason"] or "").strip():
            raise MeasureError(f"{path}:{line}: failed without a reason")
        names = list(keys) + (list(figures) if row["status"] == "ok" else [])
        for key in names:
            try:
                value = float(row[key])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}:{line}: {key} "
                                   f"'{row[key]}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{line}: {key} is not finite")
            row[key] = value
    return rows


# ---------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------

def bench_arguments(description, model=True):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--netlist", required=True,
                        help="cells to simulate ($SIGNOFF_NETLIST)")
    parser.add_argument("--header", required=True,
                        help="models and corner ($SIGNOFF_HEADER)")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--corner", required=True,
                        help="corner name ($SIGNOFF_CORNER)")
    if model:
        parser.add_argument("--osdi", required=True,
                            help="folder of the compiled modules")
    return parser


def number_list(text):
    try:
        values = [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of "
                                         "numbers") from None
    if not values:
        raise argparse.ArgumentTypeError("empty list")
    return values


def figure_name(text):
    """Number as part of a figure name: 0.8 -> 0p8."""
    return f"{text:g}".replace(".", "p").replace("-", "m")

# ---------------------------------------------------------------------
# wake_plot.py  bias, node common modes and held output at wake-up
# ---------------------------------------------------------------------
import argparse
from pathlib import Path

import numpy as np

from measure import MeasureError, check_scale, read_wrdata, run
from curves.bench_runs import core, read_figures, save_figure, select

BENCH = "wake"
GENERATOR = "curves.wake_plot"
CONFIG = "curves/noise.toml"
COLUMNS = ("ib_rel", "ir_rel", "cm1_err", "cm2_err", "v(vcm)", "held_err",
           "v(ena)", "v(read)")
FIGURES = ("wake_us", "wake_toggle_us", "ib_final_ua", "ir_final_ua")
LSB = 0.8 / 1024


def load_record(path):
    """Time and the named columns of one wake record."""
    record = read_wrdata(path)
    if record.names is None:
        raise MeasureError(f"{record.path}: no header (the bench sets "
                           "wr_vecnames)")
    check_scale(record.scale, record.path, "time")
    return record.scale, {name: record.column(name) for name in COLUMNS}


def rising_edge(time, ena):
    """Last instant at which ena rises through half of its high level."""
    ena = np.asarray(ena, dtype=float)
    high = ena.max()
    if high - ena.min() < 1.0:
        raise MeasureError("ena does not switch in the record")
    above = ena > 0.5 * high
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if rises.size == 0:
        raise MeasureError("ena never rises in the record")
    index = rises[-1]
    fraction = (0.5 * high - ena[index]) / (ena[index + 1] - ena[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def held_samples(time, value, strobe):
    """Start and mean value of each read window (strobe above 0.5)."""
    inside = np.asarray(strobe) > 0.5
    starts = np.nonzero(inside[1:] & ~inside[:-1])[0] + 1
    ends = np.nonzero(inside[:-1] & ~inside[1:])[0] + 1
    if inside[0]:
        ends = ends[1:]
    starts = starts[:ends.size]
    if starts.size == 0:
        raise MeasureError("no complete read window in the record")
    means = np.array([value[begin:end].mean()
                      for begin, end in zip(starts, ends)])
    return time[starts], means


def source(bench_run):
    """The command that made the run, and the cells it used."""
    options = "".join(f" --at {name}={value}"
                      for name, value in bench_run.settings)
    text = f"signoff sim {CONFIG} {BENCH} --corner {bench_run.corner}{options}"
    return f"{text}\n{core(bench_run.folder)}"


def load(spec):
    bench_run = select(spec, BENCH)
    figures = read_figures(bench_run.path("run.log"))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasureError(f"{bench_run.directory}: no figure "
                           f"{', '.join(missing)}")
    records = {}
    for label in ("dc", "toggle"):
        time, values = load_record(bench_run.path(f"wake_{label}.txt"))
        records[label] = (time, values, rising_edge(time, values["v(ena)"]))
    return bench_run, figures, records


def plot(bench_run, figures, records, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, values, event = records["dc"]
    after = (time - event) * 1e6
    shown = after >= -1
    wake_us = figures["wake_us"]

    figure, axes = plt.subplots(3, 1, figsize=(5.6, 6.4), dpi=90,
                                sharex=True)
    current, common, held = axes

    current.plot(after[shown], (1 + values["ib_rel"][shown])
                 * figures["ib_final_ua"], label="bias_core (vddbias)")
    current.plot(after[shown], (1 + values["ir_rel"][shown])
                 * figures["ir_final_ua"], label="cm_ref (vddref)")
    current.set_ylabel("current (uA)")
    current.set_title(f"wake-up, DC input 0.2 V differential, "
                      f"{bench_run.label}", fontsize=9)

    vcm = values["v(vcm)"]
    common.plot(after[shown], vcm[shown], color="0.4", label="vcm")
    common.plot(after[shown], (values["cm1_err"] + vcm)[shown],
                label="node 1")
    common.plot(after[shown], (values["cm2_err"] + vcm)[shown],
                label="node 2", linestyle="--")
    common.set_ylabel("common mode (V)")

    for label, style in (("dc", "o"), ("toggle", "x")):
        record_time, record, record_event = records[label]
        instants, errors = held_samples(record_time, record["held_err"],
                                        record["v(read)"])
        keep = instants >= record_event - 1e-6
        name = ("DC input, from its settled value" if label == "dc" else
                "toggle with tone, against ena held high")
        held.plot((instants[keep] - record_event) * 1e6,
                  errors[keep] / LSB, style, markersize=3, label=name)
    held.axhspan(-1, 1, color="0.9")
    held.set_xlim(-1, min(after[-1], max(30, 2 * wake_us)))
    held.set_yscale("symlog", linthresh=1)
    held.set_ylabel("held output error (LSB)")
    held.set_xlabel("time after ena rises (us)")

    for axis in axes:
        axis.axvline(wake_us, color="r", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="lower right")
    held.annotate(f"awake {wake_us:.1f} us (toggle "
                  f"{figures['wake_toggle_us']:.1f} us)", (wake_us, 1),
                  xytext=(4, 10), textcoords="offset points", fontsize=7,
                  color="r")

    save_figure(figure, path, GENERATOR, f" {source(bench_run)}",
                fontsize=5.5, caption_y=0.005)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=f"python3 -m {GENERATOR}",
        description="Bias currents, node common modes and the held output "
                    "against time after ena rises, from a run of the wake "
                    "bench.")
    parser.add_argument("run", metavar="FOLDER[:CORNER]")
    parser.add_argument("--doc", default="doc", help="output folder")
    args = parser.parse_args(argv)

    bench_run, figures, records = load(args.run)
    plot(bench_run, figures, records, Path(args.doc) / "wake.png")
    print(f"{bench_run.label}: awake {figures['wake_us']:.2f} us after ena "
          f"rises, {figures['wake_toggle_us']:.2f} us after the toggle")


if __name__ == "__main__":
    raise SystemExit(run(main, GENERATOR))

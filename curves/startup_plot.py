# ---------------------------------------------------------------------
# startup_plot.py  bias currents and node common modes at power-up
# ---------------------------------------------------------------------
import argparse
import re
import shlex
from pathlib import Path

import numpy as np

from measure import MeasureError, check_scale, read_wrdata, run
from curves.bench_runs import core, read_figures, save_figure, select

BENCH = "startup"
GENERATOR = "curves.startup_plot"
COLUMNS = ("cm1_err", "cm2_err", "vcm", "ib_rel", "ir_rel", "ib_typ",
           "ir_typ")
RAMPS = (("fast", "10 us ramp"), ("slow", "1 ms ramp"))
BAND = 0.05
TYPICAL = re.compile(r"^let (ibias_typ|iref_typ) = (\S+)\s*$", re.M)


def events(command_path):
    """Event instant of each record, from the first settle command."""
    try:
        text = Path(command_path).read_text()
    except OSError as error:
        raise MeasureError(f"{command_path}: cannot read "
                           f"({error.strerror})") from None
    start = text.find("python3 -m measure.settle")
    if start < 0:
        raise MeasureError(f"{command_path}: no measure.settle command")
    tokens = shlex.split(text[start:].split("&&", 1)[0])
    instants = [float(tokens[index + 1]) for index, token
                in enumerate(tokens) if token == "--event"]
    if "--labels" not in tokens:
        raise MeasureError(f"{command_path}: no --labels")
    labels = []
    for token in tokens[tokens.index("--labels") + 1:]:
        if token.startswith("--"):
            break
        labels.append(token)
    if len(labels) != len(instants):
        raise MeasureError(f"{command_path}: {len(labels)} labels for "
                           f"{len(instants)} events")
    return dict(zip(labels, instants))


def typical_currents(deck_path):
    found = dict(TYPICAL.findall(Path(deck_path).read_text()))
    if set(found) != {"ibias_typ", "iref_typ"}:
        raise MeasureError(f"{deck_path}: typical currents not found")
    return float(found["ibias_typ"]), float(found["iref_typ"])


def load_record(path):
    record = read_wrdata(path)
    if record.count != len(COLUMNS):
        raise MeasureError(f"{record.path}: {record.count} value columns "
                           f"where the bench writes {len(COLUMNS)}")
    check_scale(record.scale, record.path, "time")
    values = {name: record.values[:, index]
              for index, name in enumerate(COLUMNS)}
    return record.scale, values


def load(spec):
    bench_run = select(spec, BENCH)
    instants = events(bench_run.path("post.log.cmd"))
    settled = read_figures(bench_run.path("post.log"))
    ibias, iref = typical_currents(bench_run.path("run.sp"))
    ramps = {}
    for label, _ in RAMPS:
        if label not in instants:
            raise MeasureError(f"{bench_run.directory}: no event for {label}")
        name = f"settle_us_{label}"
        if name not in settled:
            raise MeasureError(f"{bench_run.directory}: no figure {name}")
        time, values = load_record(bench_run.path(f"startup_{label}.txt"))
        if time[-1] <= instants[label]:
            raise MeasureError(f"startup_{label}.txt ends before its event")
        ramps[label] = (time, values, instants[label], settled[name])
    return bench_run, ramps, ibias, iref


def follow_ratio(time, values, event):
    """Relative distance of the cm_ref current from its final value over
    that of vcm, which is 5/11 of avdd, at the event."""
    vcm = values["vcm"]
    supply = np.interp(event, time, vcm) / vcm[-1] - 1
    if abs(supply) < 1e-3:
        raise MeasureError("vcm has already settled at the event")
    return np.interp(event, time, values["ir_rel"]) / supply


def plot(bench_run, ramps, ibias, iref, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 2, figsize=(8.6, 7.6), dpi=80)
    for column, (label, title) in enumerate(RAMPS):
        time, values, event, settle_us = ramps[label]
        scale = 1e6
        vcm = values["vcm"]

        top = axes[0][column]
        top.plot(time * scale, values["ib_typ"] * ibias * 1e6,
                 label="bias_core (vddbias)")
        top.plot(time * scale, values["ir_typ"] * iref * 1e6,
                 label="cm_ref (vddref)")
        top.set_ylabel("current (uA)")
        top.set_title(f"{title}, {bench_run.corner}", fontsize=10)

        middle = axes[1][column]
        middle.plot(time * scale, vcm, label="vcm", color="0.4")
        middle.plot(time * scale, values["cm1_err"] + vcm, label="node 1 cm")
        middle.plot(time * scale, values["cm2_err"] + vcm, label="node 2 cm",
                    linestyle="--")
        middle.set_ylabel("common mode (V)")
        middle.set_xlabel("time (us)")
        for axis in (top, middle):
            axis.axvline(event * scale, color="k", linewidth=0.6,
                         linestyle=":")
            axis.grid(True, linewidth=0.3)
            axis.legend(fontsize=7, loc="lower right")

        # settling after the 95 % point; vcm stands for avdd (5/11 of it)
        bottom = axes[2][column]
        after = (time - event) * scale
        shown = after >= -2
        final_vcm = vcm[-1]
        bottom.plot(after[shown], 100 * values["ib_rel"][shown],
                    label="bias_core current")
        bottom.plot(after[shown], 100 * values["ir_rel"][shown],
                    label="cm_ref current")
        bottom.plot(after[shown], 100 * (vcm[shown] / final_vcm - 1),
                    label="vcm, 5/11 of avdd", color="0.4")
        bottom.axhspan(-100 * BAND, 100 * BAND, color="0.9")
        bottom.axvline(settle_us, color="r", linewidth=0.8)
        bottom.annotate(f"settled {settle_us:.1f} us", (settle_us, 0),
                        xytext=(4, 8), textcoords="offset points",
                        fontsize=7, color="r")
        # the 10 us ramp outruns the reference, so only the slow one
        # shows the quasi-static tracking
        if label == "slow":
            ratio = follow_ratio(time, values, event)
            bottom.text(0.02, 0.95, f"cm_ref current {ratio:.1f} times as "
                        "far from final as avdd at the 95 % point",
                        fontsize=7, va="top", transform=bottom.transAxes)
        bottom.set_ylim(-25, 10)
        bottom.set_xlim(-2, after[-1])
        bottom.set_xlabel("time after avdd reaches 95 % (us)")
        bottom.set_ylabel("from final value (%)")
        bottom.grid(True, linewidth=0.3)
        bottom.legend(fontsize=7, loc="lower right")

    save_figure(figure, path, GENERATOR,
                f" {bench_run.command(folder=False)}; "
                f"{core(bench_run.folder, short=True)}",
                fontsize=6, caption_y=0.005, bottom=0.015)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=f"python3 -m {GENERATOR}",
        description="Bias currents and node common modes against time for "
                    "the 10 us and 1 ms supply ramps of a startup run.")
    parser.add_argument("run", metavar="FOLDER[:CORNER]")
    parser.add_argument("--doc", default="doc", help="output folder")
    args = parser.parse_args(argv)

    bench_run, ramps, ibias, iref = load(args.run)
    plot(bench_run, ramps, ibias, iref, Path(args.doc) / "startup.png")
    for label, title in RAMPS:
        time, values, event, settle_us = ramps[label]
        at_event = np.interp(event, time, values["ir_rel"])
        print(f"{bench_run.label}, {title}: settled {settle_us:.2f} us after "
              f"the 95 % point; the cm_ref current is "
              f"{100 * at_event:+.1f} % from its final value there, "
              f"{follow_ratio(time, values, event):.2f} times as far as vcm")


if __name__ == "__main__":
    raise SystemExit(run(main, GENERATOR))

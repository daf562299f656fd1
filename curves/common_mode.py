# ---------------------------------------------------------------------
# common_mode.py  gain, THD and dc states against input common mode
# ---------------------------------------------------------------------
import argparse
import csv
import math
import re
from pathlib import Path

import numpy as np

from measure import MeasureError, run
from curves.runs import BUILD, CORNERS, CROSSINGS, ROOT, figure, figures

GAIN_WINDOW = (-1.0, 1.0)
THD_LIMIT   = -40.0
AMPLITUDE   = 0.4
STATE_LIMIT = 0.05

BY_NAME = {case.name: case for case in CORNERS + CROSSINGS}

# bench, --out folder below BUILD/bench, and the cases run there
GAIN_RUNS  = [("corners", ["tt", "ss_cold", "ff_hot", "ff_high_rc"]),
              ("ss_3v0_85c", ["ss_3v0_85c"]), ("ff_3v0_85c", ["ff_3v0_85c"]),
              ("ff_3v6_m40c", ["ff_3v6_m40c"])]
THD_RUNS   = [("tt", ["tt"]), ("ss_cold", ["ss_cold"]), ("ff_hot", ["ff_hot"]),
              ("ff_3v0_85c", ["ff_3v0_85c"])]
LATCH_RUNS = [("corners", ["tt", "ss_cold", "ff_hot", "ff_high_rc"])]
RAMP_RUNS  = [("corners", ["tt", "ss_cold", "ff_hot", "ff_high_rc"])]

OFFSET = re.compile(r"_cmoff_(-?[0-9]+(?:\.[0-9]*)?)")


def offset_runs(bench, out, case, build=BUILD):
    """Offset and folder of every run of one case, by rising offset."""
    top = Path(build) / bench / out / "spec" / bench
    found = []
    if top.is_dir():
        for folder in sorted(top.iterdir()):
            match = OFFSET.search(folder.name)
            if not match or not folder.is_dir():
                continue
            if folder.name[:match.start()] + folder.name[match.end():] != case.run:
                continue
            found.append((float(match.group(1)), folder))
    if not found:
        raise MeasureError(f"{top}: no {bench} run of {case.name}")
    found.sort()
    return found


def edges(offsets, values, low, high):
    """Offsets at which values leave [low, high] either side of zero.

    The span holding zero is followed each way and its edge interpolated
    linearly. An end of the sweep reached inside the window is returned
    as that end, with a flag.
    """
    offsets = np.asarray(offsets, dtype=float)
    values = np.asarray(values, dtype=float)
    if offsets.shape != values.shape or offsets.size < 2:
        raise MeasureError("offsets and values differ in length")
    if not np.all(np.diff(offsets) > 0):
        raise MeasureError("offsets do not rise")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values hold non-finite entries")
    inside = (values >= low) & (values <= high)
    zero = np.nonzero(np.isclose(offsets, 0.0, atol=1e-9))[0]
    if zero.size != 1:
        raise MeasureError("the sweep has no zero offset")
    start = int(zero[0])
    if not inside[start]:
        raise MeasureError(f"value {values[start]:g} at zero offset lies "
                           f"outside {low:g} to {high:g}")

    def walk(step):
        index = start
        while 0 <= index + step < offsets.size and inside[index + step]:
            index += step
        if not 0 <= index + step < offsets.size:
            return float(offsets[index]), True
        outer = index + step
        bound = high if values[outer] > high else low
        share = (bound - values[index]) / (values[outer] - values[index])
        return float(offsets[index] + share * (offsets[outer] - offsets[index])), False

    (lower, lower_end), (upper, upper_end) = walk(-1), walk(1)
    return lower, upper, lower_end, upper_end


def gain_rows(build=BUILD):
    rows = []
    for out, names in GAIN_RUNS:
        for name in names:
            case = BY_NAME[name]
            for offset, folder in offset_runs("cm_gain", out, case, build):
                log = folder / "run.log"
                found = figures(log)
                values = {key: figure(found, key, log) for key in
                          ("vcm_v", "cm_in_v", "cm_node1_v", "cm_node2_v",
                           "code", "f3db_khz", "gain_dc_db", "gain_50k_db")}
                state = max(abs(values["cm_node1_v"] - values["vcm_v"]),
                            abs(values["cm_node2_v"] - values["vcm_v"]))
                if state > STATE_LIMIT:
                    raise MeasureError(f"{folder}: a node common mode lies "
                                       f"{state:.3f} V from vcm")
                rows.append({"case": name, "offset": offset, **values})
    return rows


def thd_rows(build=BUILD):
    rows = []
    for out, names in THD_RUNS:
        for name in names:
            case = BY_NAME[name]
            for offset, folder in offset_runs("cm_thd", out, case, build):
                post = figures(folder / "post.log")
                thd = figure(post, "thd_db", folder / "post.log")
                tone = figure(post, "tone_db", folder / "post.log")
                code = figure(figures(folder / "run.log"), "code",
                              folder / "run.log")
                rows.append({"case": name, "offset": offset, "code": code,
                             "thd_db": thd,
                             "gain_sampled_db": tone - 20 * math.log10(AMPLITUDE)})
    return rows


def state_rows(build=BUILD):
    rows = []
    for out, names in LATCH_RUNS:
        for name in names:
            for offset, folder in offset_runs("cm_latch", out, BY_NAME[name], build):
                log = folder / "run.log"
                found = figures(log)
                values = {key: figure(found, key, log) for key in
                          ("op_cm1_err_v", "op_cm2_err_v", "held_cm1_err_v",
                           "held_cm2_err_v", "released_cm1_err_v",
                           "released_cm2_err_v")}
                rows.append({"bench": "cm_latch", "case": name,
                             "offset": offset, **values})
    for out, names in RAMP_RUNS:
        for name in names:
            for offset, folder in offset_runs("cm_ramp", out, BY_NAME[name], build):
                log = folder / "run.log"
                found = figures(log)
                values = {key: figure(found, key, log) for key in
                          ("powerup_cm1_err_v", "powerup_cm2_err_v",
                           "sweep_cm_err_max_v")}
                rows.append({"bench": "cm_ramp", "case": name,
                             "offset": offset, **values})
    return rows


def ranges(gain, thd):
    result = []
    for name in dict.fromkeys(row["case"] for row in gain):
        rows = [row for row in gain if row["case"] == name]
        offsets = np.array([row["offset"] for row in rows])
        gains = np.array([row["gain_50k_db"] for row in rows])
        lower, upper, lower_end, upper_end = edges(offsets, gains, *GAIN_WINDOW)

        # change from the gain at zero offset
        zero = gains[int(np.argmin(np.abs(offsets)))]
        drift_low, drift_high, drift_low_end, drift_high_end = edges(
            offsets, gains - zero, *GAIN_WINDOW)
        tested = [row for row in thd if row["case"] == name]
        vcm = rows[0]["vcm_v"]
        item = {
            "case": name, "vcm_v": vcm,
            "gain_low_offset_v": lower, "gain_high_offset_v": upper,
            "gain_low_at_sweep_end": lower_end,
            "gain_high_at_sweep_end": upper_end,
            "cm_low_v": vcm + lower, "cm_high_v": vcm + upper,
            "gain_zero_db": float(zero),
            "drift_low_offset_v": drift_low, "drift_high_offset_v": drift_high,
            "drift_low_at_sweep_end": drift_low_end,
            "drift_high_at_sweep_end": drift_high_end,
            "thd_offsets": [row["offset"] for row in tested],
            "thd_worst_db": max((row["thd_db"] for row in tested), default=None),
        }
        item["thd_met"] = None if not tested else all(
            row["thd_db"] < THD_LIMIT for row in tested)
        result.append(item)
    return result


def write_csv(path, header, columns, rows):
    with Path(path).open("w", newline="") as handle:
        handle.write(f"# generated by python3 -m curves.common_mode from {header}\n")
        writer = csv.DictWriter(handle, columns, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float)
                                   else value) for key, value in row.items()})


def plot(gain, thd, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    canvas, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 5.4), sharex=True)
    colours = {}
    for name in dict.fromkeys(row["case"] for row in gain):
        rows = [row for row in gain if row["case"] == name]
        (line,) = top.plot([row["offset"] for row in rows],
                           [row["gain_50k_db"] for row in rows], "-o",
                           markersize=2.5, linewidth=1.0, label=name)
        colours[name] = line.get_color()
    for name in dict.fromkeys(row["case"] for row in thd):
        rows = [row for row in thd if row["case"] == name]
        bottom.plot([row["offset"] for row in rows],
                    [row["thd_db"] for row in rows], "-o", markersize=3,
                    linewidth=1.0, color=colours.get(name), label=name)
    top.axhspan(*GAIN_WINDOW, color="grey", alpha=0.15, linewidth=0)
    top.set_ylabel("gain at 50 kHz, .ac (dB)", fontsize=8)
    top.legend(fontsize=6, ncol=3, loc="upper right")
    bottom.axhline(THD_LIMIT, color="grey", linewidth=0.8, linestyle="--")
    bottom.set_ylabel("THD of held samples (dBc)", fontsize=8)
    bottom.set_ylim(-75, -35)
    bottom.legend(fontsize=6, ncol=2, loc="upper right")
    bottom.set_xlabel("driver common mode minus vcm (V)", fontsize=8)
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    canvas.tight_layout()
    canvas.savefig(path, dpi=80)
    plt.close(canvas)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m curves.common_mode")
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)

    gain, thd, states = gain_rows(args.build), thd_rows(args.build), \
        state_rows(args.build)
    spans = ranges(gain, thd)
    doc = Path(args.doc)
    write_csv(doc / "common_mode_gain.csv", "the cm_gain runs",
              ["case", "offset", "cm_in_v", "vcm_v", "code", "f3db_khz",
               "gain_dc_db", "gain_50k_db", "cm_node1_v", "cm_node2_v"], gain)
    write_csv(doc / "common_mode_thd.csv", "the cm_thd runs",
              ["case", "offset", "code", "thd_db", "gain_sampled_db"], thd)
    write_csv(doc / "common_mode_states.csv", "the cm_latch and cm_ramp runs",
              ["bench", "case", "offset", "op_cm1_err_v", "op_cm2_err_v",
               "held_cm1_err_v", "held_cm2_err_v", "released_cm1_err_v",
               "released_cm2_err_v", "powerup_cm1_err_v", "powerup_cm2_err_v",
               "sweep_cm_err_max_v"], states)
    flat = [{**item, "thd_offsets": " ".join(f"{value:g}" for value in item["thd_offsets"]),
             "thd_met": {True: "yes", False: "no", None: "not run"}[item["thd_met"]]}
            for item in spans]
    write_csv(doc / "common_mode_range.csv", "the cm_gain and cm_thd runs",
              ["case", "vcm_v", "gain_zero_db", "gain_low_offset_v",
               "gain_high_offset_v", "gain_low_at_sweep_end",
               "gain_high_at_sweep_end", "cm_low_v", "cm_high_v",
               "drift_low_offset_v", "drift_high_offset_v",
               "drift_low_at_sweep_end", "drift_high_at_sweep_end",
               "thd_offsets", "thd_worst_db", "thd_met"], flat)
    plot(gain, thd, doc / "common_mode.png")

    for item in flat:
        worst = item["thd_worst_db"]
        print(f"{item['case']:<12} vcm {item['vcm_v']:.3f} V, gain within 1 dB "
              f"from {item['gain_low_offset_v']:+.3f}"
              f"{' (sweep end)' if item['gain_low_at_sweep_end'] else ''} to "
              f"{item['gain_high_offset_v']:+.3f} V"
              f"{' (sweep end)' if item['gain_high_at_sweep_end'] else ''}, "
              f"input {item['cm_low_v']:.3f} to {item['cm_high_v']:.3f} V, THD "
              + ("not run" if worst is None else
                 f"worst {worst:.1f} dBc at {item['thd_offsets']}")
              + f"; change within 1 dB from {item['drift_low_offset_v']:+.3f} "
                f"to {item['drift_high_offset_v']:+.3f} V")
    for row in states:
        errors = {key: value for key, value in row.items()
                  if key.endswith("_v")}
        print(f"{row['bench']:<9} {row['case']:<11} {row['offset']:+.2f} V: "
              + ", ".join(f"{key} {value * 1e3:.1f} mV"
                          for key, value in errors.items()))


if __name__ == "__main__":
    raise SystemExit(run(main, "curves.common_mode"))

# ---------------------------------------------------------------------
# collect.py  sweep tables and plots from the run folders
# ---------------------------------------------------------------------
import argparse
import csv
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure import MeasureError, run  # noqa: E402
from sweeps import (POINT_COLUMNS, POINTS, ROOT, format_value,  # noqa: E402
                    read_points, sndr_db)

CONFIG = "sweeps/sweeps.toml"
CORNERS = ("tt", "ss_cold", "ff_hot", "ff_high_rc")
MODEL_LIMIT_DB = 3.0
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red",
           "ff_high_rc": "tab:purple"}


# ---------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------

class Run:
    """One signoff sim run of a sweep bench over the corners."""

    def __init__(self, folder, bench, corners, config=CONFIG):
        self.folder = Path(folder)
        self.bench = bench
        self.corners = list(corners)
        self.config = config

    @property
    def command(self):
        """The signoff sim command of the run, its corners as found."""
        found = self.folder / "spec" / self.bench
        names = sorted((path.name for path in found.glob("*")
                        if path.is_dir()),
                       key=lambda name: (CORNERS.index(name)
                                         if name in CORNERS else len(CORNERS),
                                         name))
        if not names:
            raise MeasureError(f"{found}: no corner folders, so this is not "
                               "a run of the bench")
        return (f"signoff sim {self.config} {self.bench} --corner "
                f"{','.join(names)} -j 2 --samples 0 --out {self.folder}")

    def corner_folder(self, corner):
        return self.folder / "spec" / self.bench / corner

    def cells(self):
        """(extracted, schematic) cell names from the run's netlists."""
        netlists = self.folder / "netlists"
        if not netlists.is_dir():
            raise MeasureError(f"{netlists}: no such folder, so the run "
                               "cannot say which cells were extracted")
        extracted, schematic = [], []
        for path in sorted(netlists.glob("*.spice")):
            name = path.name[:-len(".spice")]
            if name.endswith(".schematic"):
                schematic.append(name[:-len(".schematic")])
            else:
                extracted.append(name)
        if not extracted and not schematic:
            raise MeasureError(f"{netlists}: no cell netlists")
        return extracted, schematic

    def cell_words(self):
        extracted, schematic = self.cells()
        words = []
        if extracted:
            words.append(", ".join(extracted) + " extracted from layout")
        if schematic:
            words.append(", ".join(schematic) + " schematic")
        return " and ".join(words)

    def points(self, corner, columns, keys=(), figures=(), name=POINTS):
        """Rows of one corner, or one failed row saying why there are none."""
        path = self.corner_folder(corner) / name
        try:
            rows = read_points(path, columns, keys, figures)
        except MeasureError as error:
            return [{"corner": corner, "status": "failed",
                     "reason": f"no points: {error}{log_tail(path.parent)}"}]
        for row in rows:
            if row["corner"] != corner:
                raise MeasureError(f"{path}: row of corner "
                                   f"'{row['corner']}' in the folder of "
                                   f"{corner}")
        return rows


def log_tail(folder):
    log = folder / "command.log"
    try:
        lines = [line.strip() for line in
                 log.read_text(encoding="utf-8", errors="replace")
                 .splitlines() if line.strip()]
    except OSError:
        return ""
    return f" (command.log ends '{lines[-1]}')" if lines else ""


def revision():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"],
                                cwd=ROOT, capture_output=True, text=True,
                                check=True)
    except (OSError, subprocess.CalledProcessError):
        raise MeasureError("git describe failed, so the tree of the run "
                           "cannot be named") from None
    name = result.stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--", "sweeps"],
                            cwd=ROOT, capture_output=True, text=True)
    if status.returncode != 0:
        raise MeasureError("git status failed on sweeps/")
    if status.stdout.strip():
        name += " with sweeps/ uncommitted"
    return name


# ---------------------------------------------------------------------
# tables and plots
# ---------------------------------------------------------------------

def write_table(path, command, runs, notes, columns, rows):
    first = (f"# generated by {command} from "
             + " and ".join(f"'{run.command}'" for run in runs)
             + f" on tree {revision()}; do not edit")
    with open(path, "w", encoding="utf-8", newline="") as handle:
        handle.write(first + "\n")
        for note in notes:
            handle.write(f"# {note}\n")
        writer = csv.DictWriter(handle, fieldnames=columns,
                                extrasaction="ignore", lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: format_value(row.get(key, ""))
                             for key in columns})


def finish_plot(figure, path, caption):
    figure.text(0.01, 0.005, caption, fontsize=5.5, va="bottom",
                wrap=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def failed_words(failed):
    if not failed:
        return ""
    return f" ({len(failed)} point{'s' if len(failed) > 1 else ''} failed)"


def start_words(rows):
    starts = sorted({row["first_s"] for row in rows
                     if isinstance(row.get("first_s"), float)})
    if not starts:
        return ""
    return (" Held samples from "
            + ", ".join(f"{value * 1e3:g} ms" for value in starts)
            + " after the tone starts.")


def numbers(rows, key):
    return [row[key] for row in rows]


# ---------------------------------------------------------------------
# THD against amplitude
# ---------------------------------------------------------------------

def compare(rows, limit=MODEL_LIMIT_DB):
    """Error of each transistor row against the model row at its amplitude.

    Adds model_thd_db, error_db and departs ('yes' beyond limit) to the
    transistor rows; a transistor row without its model point is
    undecided.
    """
    model = {(row["corner"], row["amplitude_vppd"]): row for row in rows
             if row.get("source") == "model"}
    for row in rows:
        if row.get("source") != "transistor" or row["status"] != "ok":
            continue
        partner = model.get((row["corner"], row["amplitude_vppd"]))
        if partner is None or partner["status"] != "ok":
            row["departs"] = "undecided"
            row["reason"] = "no model point at this amplitude"
            continue
        error = abs(row["thd_db"] - partner["thd_db"])
        row.update(model_thd_db=partner["thd_db"], error_db=error,
                   departs="yes" if error > limit else "no")
    return rows


def first_departure(rows):
    """Lowest amplitude per corner where a transistor run departs."""
    lowest = {}
    for row in rows:
        if row.get("departs") != "yes":
            continue
        corner, amplitude = row["corner"], row["amplitude_vppd"]
        if corner not in lowest or amplitude < lowest[corner]:
            lowest[corner] = amplitude
    return lowest


def collect_amplitude(args):
    sweep = Run(args.run, args.bench or "amplitude", args.corners)
    columns = ("corner", "source", "amplitude_vppd", "status", "thd_db",
               "model_thd_db", "error_db", "departs", "hd2_dbc", "hd3_dbc",
               "code", "f3db_khz", "cpu_s", "deck", "reason")
    rows = []
    for corner in sweep.corners:
        rows += sweep.points(corner, POINT_COLUMNS, keys=("amplitude_vppd",),
                             figures=("thd_db", "hd2_dbc", "hd3_dbc",
                                      "f3db_khz", "cpu_s"))
    compare(rows)
    cells = sweep.cell_words()
    departures = first_departure(rows)
    notes = [
        f"model rows: behavioural filter fitted at each corner from block "
        f"sweeps of the same cells; transistor rows: {cells}",
        "THD of the held samples (250 ns into hold, 1 MS/s, 5 cycles in "
        "100 samples from 20.75 us after the tone starts as in the thd "
        "bench, harmonics 2 to 9), 50 kHz, code of each run's own trim "
        "search, a time point every 0.25 ns on the falling clock edge",
        f"departs: transistor THD more than {MODEL_LIMIT_DB:g} dB from the "
        "model at the same amplitude; first departure "
        + (", ".join(f"{corner} {value:g} Vppd"
                     for corner, value in departures.items())
           or "none"),
    ]
    write_table(args.csv, args.invocation, [sweep],
                notes, columns, rows)

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for corner in sweep.corners:
        colour = COLOURS.get(corner, "black")
        model = sorted((row for row in rows if row["corner"] == corner
                        and row.get("source") == "model"
                        and row["status"] == "ok"),
                       key=lambda row: row["amplitude_vppd"])
        chain = [row for row in rows if row["corner"] == corner
                 and row.get("source") == "transistor"
                 and row["status"] == "ok"]
        axes.plot(numbers(model, "amplitude_vppd"), numbers(model, "thd_db"),
                  "-o", color=colour, markersize=3, linewidth=1,
                  label=f"{corner} model")
        axes.plot(numbers(chain, "amplitude_vppd"), numbers(chain, "thd_db"),
                  "s", color=colour, markersize=6, markerfacecolor="none",
                  label=f"{corner} transistors")
        far = [row for row in chain if row.get("departs") == "yes"]
        axes.plot(numbers(far, "amplitude_vppd"), numbers(far, "thd_db"),
                  "x", color="black", markersize=8)
    failed = [row for row in rows if row["status"] != "ok"]
    axes.plot([], [], "x", color="black",
              label=f"transistors > {MODEL_LIMIT_DB:g} dB from model")
    axes.set_xlabel("input amplitude (Vppd)")
    axes.set_ylabel("THD (dBc)")
    axes.set_title("THD against amplitude, 50 kHz, held samples"
                   + failed_words(failed),
                   fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    finish_plot(figure, args.png,
                f"{sweep.command}. Lines: behavioural model; squares: "
                f"transistors ({cells}).")


# ---------------------------------------------------------------------
# THD against frequency
# ---------------------------------------------------------------------

def collect_frequency(args):
    sweep = Run(args.run, args.bench or "frequency", args.corners)
    columns = ("corner", "source", "target_hz", "tone_hz", "cycles",
               "samples", "first_s", "status", "thd_db", "hd2_dbc",
               "hd3_dbc", "code", "f3db_khz", "cpu_s", "deck", "reason")
    rows = []
    for corner in sweep.corners:
        rows += sweep.points(corner, ("target_hz", *POINT_COLUMNS),
                             keys=("target_hz", "cycles", "samples",
                                   "first_s"),
                             figures=("tone_hz", "thd_db", "hd2_dbc",
                                      "hd3_dbc", "f3db_khz", "cpu_s"))
    notes = [
        "every row from the behavioural model, fitted at each corner from "
        f"block sweeps of the cells of the run ({sweep.cell_words()})",
        "0.8 Vppd; THD of the held samples (250 ns into hold, 1 MS/s, "
        "harmonics 2 to 9) on the shortest coherent record of at least "
        "100 samples within 0.5 % of the target, cycle count prime to the "
        "sample count, first held sample first_s after the tone starts; a "
        "time point every 0.25 ns on the falling clock edge",
    ]
    write_table(args.csv, args.invocation, [sweep],
                notes, columns, rows)

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for corner in sweep.corners:
        done = sorted((row for row in rows if row["corner"] == corner
                       and row["status"] == "ok"),
                      key=lambda row: row["tone_hz"])
        axes.plot([row["tone_hz"] / 1e3 for row in done],
                  numbers(done, "thd_db"), "-o", markersize=3, linewidth=1,
                  color=COLOURS.get(corner, "black"), label=f"{corner} model")
    failed = [row for row in rows if row["status"] != "ok"]
    axes.set_xscale("log")
    axes.set_xticks([5, 10, 20, 50, 100, 150])
    axes.set_xticklabels(["5", "10", "20", "50", "100", "150"])
    axes.set_xlabel("tone (kHz)")
    axes.set_ylabel("THD (dBc)")
    axes.set_title("THD against frequency, 0.8 Vppd, held samples"
                   + failed_words(failed),
                   fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    finish_plot(figure, args.png,
                f"{sweep.command}. Behavioural model at every point."
                + start_words(rows))


# ---------------------------------------------------------------------
# spectrum
# ---------------------------------------------------------------------

def read_spectrum(path):
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") \
            from None
    try:
        freq = [float(row["freq_hz"]) for row in rows]
        level = [float(row["level_dbc"]) for row in rows]
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"{path}: not a spectrum table") from None
    if len(freq) < 2:
        raise MeasureError(f"{path}: no spectrum")
    return freq, level


def collect_spectrum(args):
    sweep = Run(args.run, args.bench or "spectrum", args.corners)
    point_columns = (*POINT_COLUMNS, "spur_dbc")
    columns = ("corner", "source", "tone_hz", "cycles", "samples", "first_s",
               "status",
               "thd_db", "hd2_dbc", "hd3_dbc", "hd4_dbc", "hd5_dbc",
               "spur_dbc", "code", "f3db_khz", "cpu_s", "deck", "reason")
    rows, spectra = [], {}
    for corner in sweep.corners:
        found = sweep.points(corner, point_columns,
                             figures=("tone_hz", "first_s", "thd_db",
                                      "hd2_dbc", "hd3_dbc", "hd4_dbc",
                                      "hd5_dbc", "spur_dbc", "cpu_s"))
        for row in found:
            if row["status"] == "ok":
                try:
                    spectra[corner] = read_spectrum(
                        sweep.corner_folder(corner) / "spectrum.csv")
                except MeasureError as error:
                    row.update(status="failed", reason=str(error))
        rows += found
    notes = [
        "every row from the behavioural model, fitted at each corner from "
        f"block sweeps of the cells of the run ({sweep.cell_words()})",
        "0.8 Vppd; held samples 250 ns into hold at 1 MS/s from first_s "
        "after the tone starts, no window, a time point every 0.25 ns on "
        "the falling clock edge; spur_dbc is the largest bin besides the "
        "tone, harmonics included",
    ]
    write_table(args.csv, args.invocation, [sweep],
                notes, columns, rows)

    figure, grid = plt.subplots(2, 2, figsize=(7.0, 4.8), sharex=True,
                                sharey=True)
    for axes, corner in zip(grid.ravel(), sweep.corners):
        axes.set_title(corner, fontsize=8)
        axes.grid(alpha=0.3)
        row = next((row for row in rows if row["corner"] == corner), None)
        if corner not in spectra:
            axes.text(0.5, 0.5, "failed", transform=axes.transAxes,
                      ha="center")
            continue
        freq, level = spectra[corner]
        axes.plot([value / 1e3 for value in freq], level, linewidth=0.5,
                  color=COLOURS.get(corner, "black"))
        axes.text(0.98, 0.95, f"THD {row['thd_db']:.1f} dBc",
                  transform=axes.transAxes, ha="right", va="top",
                  fontsize=7)
    for axes in grid[1]:
        axes.set_xlabel("frequency (kHz)", fontsize=8)
    for axes in grid[:, 0]:
        axes.set_ylabel("dBc", fontsize=8)
    grid[0, 0].set_ylim(-180, 10)
    figure.suptitle("Spectrum of 16384 held samples, 0.8 Vppd, 49.99 kHz, "
                    "behavioural model", fontsize=9)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    finish_plot(figure, args.png, f"{sweep.command}." + start_words(rows))


# ---------------------------------------------------------------------
# SNDR
# ---------------------------------------------------------------------

def peak_rows(rows):
    """Mark the highest SNDR of each corner whose sweep is complete."""
    for corner in {row["corner"] for row in rows}:
        members = [row for row in rows if row["corner"] == corner]
        if any(row["status"] != "ok" for row in members):
            for row in members:
                if row["status"] == "ok":
                    row["peak"] = "undecided"
            continue
        best = max(members, key=lambda row: row["sndr_db"])
        for row in members:
            row["peak"] = "yes" if row is best else "no"
    return rows


def collect_sndr(args):
    distortion = Run(args.run, args.bench or "amplitude", args.corners)
    noise = Run(args.noise_run, args.noise_bench or "sampled_noise",
                args.corners)
    columns = ("corner", "amplitude_vppd", "status", "thd_db", "tone_v",
               "noise_uvrms", "sndr_db", "peak", "past_departure", "code",
               "noise_code", "reason")
    noise_columns = ("corner", "source", "status", "code", "f3db_khz",
                     "vn_band_uvrms", "vn_wide_uvrms", "cpu_s", "deck",
                     "reason")
    rows = []
    for corner in distortion.corners:
        found = noise.points(corner, noise_columns,
                             figures=("vn_wide_uvrms", "code"))
        level = found[0] if len(found) == 1 else None
        every = compare(distortion.points(
            corner, POINT_COLUMNS, keys=("amplitude_vppd",),
            figures=("thd_db", "tone_v", "code")))
        departure = first_departure(every).get(corner)
        points = [row for row in every
                  if row.get("source", "model") == "model"]
        for point in points:
            row = {"corner": corner,
                   "amplitude_vppd": point.get("amplitude_vppd", "")}
            if point["status"] != "ok":
                row.update(status="failed",
                           reason=f"distortion: {point['reason']}")
            elif level is None or level["status"] != "ok":
                reason = (level or {}).get("reason", "no single noise row")
                row.update(status="failed", reason=f"noise: {reason}")
            else:
                try:
                    sndr = sndr_db(point["thd_db"], point["tone_v"],
                                   level["vn_wide_uvrms"] * 1e-6)
                except MeasureError as error:
                    row.update(status="failed", reason=str(error))
                else:
                    past = departure is not None \
                        and point["amplitude_vppd"] >= departure
                    row.update(status="ok", thd_db=point["thd_db"],
                               tone_v=point["tone_v"],
                               past_departure="yes" if past else "no",
                               noise_uvrms=level["vn_wide_uvrms"],
                               sndr_db=sndr, code=point["code"],
                               noise_code=level["code"], reason="")
            rows.append(row)
    peak_rows(rows)
    notes = [
        "estimate: signal over model distortion (harmonics 2 to 9 of the "
        "held samples, 50 kHz, behavioural model at its own trim code) "
        "plus sampled noise from .noise of the transistor chain "
        f"({noise.cell_words()}) at its picked code, switch in track, "
        "10 Hz to 100 MHz, all of it taken to fold into the 1 MS/s samples",
        "tone_v: peak differential tone of the held samples; peak: highest "
        "SNDR of the corner's amplitude points; past_departure: at or above "
        "the lowest amplitude where a transistor run of the same run lies "
        f"more than {MODEL_LIMIT_DB:g} dB from the model, so the figure "
        "there is optimistic",
    ]
    write_table(args.csv, args.invocation,
                [distortion, noise], notes, columns, rows)

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for corner in distortion.corners:
        done = sorted((row for row in rows if row["corner"] == corner
                       and row["status"] == "ok"),
                      key=lambda row: row["amplitude_vppd"])
        axes.plot(numbers(done, "amplitude_vppd"), numbers(done, "sndr_db"),
                  "-o", markersize=3, linewidth=1,
                  color=COLOURS.get(corner, "black"), label=corner)
        best = [row for row in done if row.get("peak") == "yes"]
        axes.plot(numbers(best, "amplitude_vppd"), numbers(best, "sndr_db"),
                  "*", markersize=9, color=COLOURS.get(corner, "black"))
        past = [row for row in done if row.get("past_departure") == "yes"]
        axes.plot(numbers(past, "amplitude_vppd"), numbers(past, "sndr_db"),
                  "o", markersize=7, markerfacecolor="white",
                  color=COLOURS.get(corner, "black"))
    axes.plot([], [], "o", markerfacecolor="white", color="black",
              label="transistor THD over 3 dB worse here")
    failed = [row for row in rows if row["status"] != "ok"]
    axes.set_xlabel("input amplitude (Vppd)")
    axes.set_ylabel("SNDR (dB), estimate")
    axes.set_title("SNDR estimate against amplitude, 50 kHz (model "
                   "distortion + .noise)"
                   + failed_words(failed),
                   fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    finish_plot(figure, args.png,
                f"{distortion.command}; {noise.command}. Distortion: "
                "behavioural model; noise: .noise of the transistor chain to "
                "100 MHz. Star: peak.")


# ---------------------------------------------------------------------
# speed
# ---------------------------------------------------------------------

def speed_row(rows, fit_rows, amplitude):
    """Model and transistor CPU seconds at one amplitude, with the ratio."""
    found = {}
    for row in rows:
        if row.get("amplitude_vppd") != amplitude:
            continue
        source = row.get("source")
        if source in found:
            raise MeasureError(f"two {source} points at {amplitude:g} Vppd")
        found[source] = row
    result = {"amplitude_vppd": amplitude}
    for source in ("model", "transistor"):
        row = found.get(source)
        if row is None or row["status"] != "ok":
            reason = (row or {}).get("reason", f"no {source} point")
            result.update(status="failed", reason=f"{source}: {reason}")
            return result
        if not row["cpu_s"] > 0:
            result.update(status="failed",
                          reason=f"{source}: CPU time {row['cpu_s']:g} s")
            return result
    fit = fit_rows[0] if len(fit_rows) == 1 else {}
    result.update(status="ok", tone_hz=found["model"]["tone_hz"],
                  model_cpu_s=found["model"]["cpu_s"],
                  transistor_cpu_s=found["transistor"]["cpu_s"],
                  ratio=found["transistor"]["cpu_s"]
                  / found["model"]["cpu_s"],
                  model_thd_db=found["model"]["thd_db"],
                  transistor_thd_db=found["transistor"]["thd_db"],
                  fit_cpu_s=fit.get("cpu_s", "")
                  if fit.get("status") == "ok" else "", reason="")
    return result


def collect_speed(args):
    sweep = Run(args.run, args.bench or "amplitude", args.corners)
    columns = ("corner", "amplitude_vppd", "tone_hz", "status",
               "model_cpu_s", "transistor_cpu_s", "ratio", "fit_cpu_s",
               "model_thd_db", "transistor_thd_db", "reason")
    rows = []
    for corner in sweep.corners:
        points = sweep.points(corner, POINT_COLUMNS,
                              keys=("amplitude_vppd",),
                              figures=("tone_hz", "thd_db", "cpu_s"))
        fit_rows = sweep.points(corner, ("corner", "cpu_s"),
                                figures=("cpu_s",), name="fit.csv")
        if len(points) == 1 and points[0]["status"] == "failed" \
                and "source" not in points[0]:
            row = {"amplitude_vppd": args.amplitude, "status": "failed",
                   "reason": points[0]["reason"]}
        else:
            row = speed_row(points, fit_rows, args.amplitude)
        row["corner"] = corner
        rows.append(row)
    notes = [
        "CPU seconds of one ngspice run each, from the same run: "
        "held-sample THD deck with its own trim search, 120.8 us transient "
        "at 2 ns edges with a time point every 0.25 ns on the falling one; "
        "model: behavioural filter; transistors: "
        f"{sweep.cell_words()}",
        "fit_cpu_s: block sweeps for the model's fit at that corner, run "
        "once per corner",
    ]
    write_table(args.csv, args.invocation, [sweep], notes,
                columns, rows)


# ---------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m sweeps.collect",
        description="Read the point files of a sweep run, corner by "
                    "corner, and write its table and plot. A corner "
                    "without points is recorded as failed.")
    commands = parser.add_subparsers(dest="command", required=True)

    def add(name, png=True):
        command = commands.add_parser(name)
        command.add_argument("--run", required=True,
                             help="--out folder of the sweep run")
        command.add_argument("--bench", default=None,
                             help="bench name (default: the sweep's)")
        command.add_argument("--corners", default=",".join(CORNERS),
                             type=lambda text: text.split(","))
        command.add_argument("--csv", required=True)
        if png:
            command.add_argument("--png", required=True)
        return command

    add("amplitude")
    add("frequency")
    add("spectrum")
    sndr = add("sndr")
    sndr.add_argument("--noise-run", required=True,
                      help="--out folder of the sampled_noise run")
    sndr.add_argument("--noise-bench", default=None)
    speed = add("speed", png=False)
    speed.add_argument("--amplitude", type=float, default=0.8)
    args = parser.parse_args(argv)

    words = sys.argv[1:] if argv is None else list(argv)
    args.invocation = "python3 -m sweeps.collect " + " ".join(words)
    {"amplitude": collect_amplitude, "frequency": collect_frequency,
     "spectrum": collect_spectrum, "sndr": collect_sndr,
     "speed": collect_speed}[args.command](args)


if __name__ == "__main__":
    raise SystemExit(run(main, "sweeps.collect"))

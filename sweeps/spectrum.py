# ---------------------------------------------------------------------
# spectrum.py  long coherent spectrum of the model's held samples
# ---------------------------------------------------------------------
import csv
import sys
from pathlib import Path

from measure import MeasureError, print_figure, run
from model.bench import compiled, fit_model
from sweeps import (FIRST_SAMPLE, PERIOD, POINT_COLUMNS, POINTS,
                    bench_arguments, largest_spur_dbc, spectrum_dbc,
                    thd_point, write_points)

SPECTRUM = "spectrum.csv"


def write_spectrum(path, levels, count):
    with open(path, "w", encoding="utf-8", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["bin", "freq_hz", "level_dbc"])
        for index, level in enumerate(levels, start=1):
            writer.writerow([index, f"{index / (count * PERIOD):.6g}",
                             f"{level:.4f}"])


def main(argv=None):
    parser = bench_arguments(
        "Spectrum of a long coherent record of held samples from the "
        "behavioural model, with THD, harmonics and the largest spur.")
    parser.add_argument("--amplitude", type=float, required=True,
                        help="input amplitude, Vppd")
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--first", type=float, default=FIRST_SAMPLE,
                        help="first held sample after the tone starts, s")
    args = parser.parse_args(argv)

    folder = Path(args.dir)
    header = Path(args.header).resolve()
    netlist = Path(args.netlist).resolve()
    osdi = compiled(args.osdi)
    base = {"corner": args.corner, "source": "model",
            "amplitude_vppd": args.amplitude, "cycles": args.cycles,
            "samples": args.count, "first_s": args.first}
    columns = (*POINT_COLUMNS, "spur_dbc")

    try:
        _, cards = fit_model(header, netlist, folder)
    except MeasureError as error:
        write_points(folder / POINTS, columns,
                     [{**base, "status": "failed",
                       "reason": f"model fit: {error}"}])
        raise

    row, samples = thd_point(folder, "model_spectrum", header, netlist,
                             "model", args.amplitude, args.cycles,
                             args.count, cards, osdi, args.first)
    row.update(corner=args.corner)
    if samples is not None:
        levels = spectrum_dbc(samples, args.cycles)
        write_spectrum(folder / SPECTRUM, levels, args.count)
        row["spur_dbc"] = largest_spur_dbc(levels, args.cycles, args.count)
    write_points(folder / POINTS, columns, [row])
    if row["status"] != "ok":
        print(f"sweeps.spectrum: {row['deck']}: {row['reason']}",
              file=sys.stderr)
        raise MeasureError(f"the spectrum run failed, see {folder / POINTS}")

    print_figure("thd_db", row["thd_db"])
    for order in (2, 3, 4, 5):
        print_figure(f"hd{order}_dbc", row[f"hd{order}_dbc"])
    print_figure("spur_dbc", row["spur_dbc"])
    print_figure("cpu_s", row["cpu_s"])


if __name__ == "__main__":
    raise SystemExit(run(main, "sweeps.spectrum"))

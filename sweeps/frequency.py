# ---------------------------------------------------------------------
# frequency.py  THD against tone frequency on the model
# ---------------------------------------------------------------------
import sys
from pathlib import Path

from measure import MeasureError, print_figure, run
from model.bench import compiled, fit_model
from sweeps import (FIRST_SAMPLE, POINT_COLUMNS, POINTS, bench_arguments,
                    coherent_record, figure_name, number_list, thd_point,
                    write_points)

COLUMNS = ("target_hz", *POINT_COLUMNS)


def main(argv=None):
    parser = bench_arguments(
        "THD of the held samples against tone frequency from the "
        "behavioural model, each tone on the shortest coherent record "
        "near it.")
    parser.add_argument("--amplitude", type=float, required=True,
                        help="input amplitude, Vppd")
    parser.add_argument("--tones", type=number_list, required=True,
                        help="tone frequencies, Hz, comma-separated")
    parser.add_argument("--first", type=float, default=FIRST_SAMPLE,
                        help="first held sample after the tone starts, s")
    args = parser.parse_args(argv)

    folder = Path(args.dir)
    header = Path(args.header).resolve()
    netlist = Path(args.netlist).resolve()
    osdi = compiled(args.osdi)
    records = [(target, *coherent_record(target)) for target in args.tones]

    try:
        _, cards = fit_model(header, netlist, folder)
    except MeasureError as error:
        rows = [{"corner": args.corner, "source": "model",
                 "amplitude_vppd": args.amplitude, "target_hz": target,
                 "cycles": cycles, "samples": count, "first_s": args.first,
                 "status": "failed",
                 "reason": f"model fit: {error}"}
                for target, cycles, count in records]
        write_points(folder / POINTS, COLUMNS, rows)
        raise

    rows = []
    for target, cycles, count in records:
        label = f"model_{figure_name(target / 1e3)}khz"
        row, _ = thd_point(folder, label, header, netlist, "model",
                           args.amplitude, cycles, count, cards, osdi,
                           args.first)
        row.update(corner=args.corner, target_hz=target)
        rows.append(row)
    write_points(folder / POINTS, COLUMNS, rows)

    for row in rows:
        if row["status"] == "ok":
            print_figure(f"thd_{figure_name(row['target_hz'] / 1e3)}khz_db",
                         row["thd_db"])
    failed = [row for row in rows if row["status"] != "ok"]
    for row in failed:
        print(f"sweeps.frequency: {row['deck']}: {row['reason']}",
              file=sys.stderr)
    if failed:
        raise MeasureError(f"{len(failed)} of {len(rows)} points failed, "
                           f"see {folder / POINTS}")


if __name__ == "__main__":
    raise SystemExit(run(main, "sweeps.frequency"))

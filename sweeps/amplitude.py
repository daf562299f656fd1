# ---------------------------------------------------------------------
# amplitude.py  THD against amplitude, model and transistor points
# ---------------------------------------------------------------------
import sys
from pathlib import Path

from measure import MeasureError, print_figure, run
from model import fit
from model.bench import compiled, fit_model
from sweeps import (POINT_COLUMNS, POINTS, bench_arguments, child_cpu,
                    figure_name, folded_bins, number_list, thd_point,
                    write_points)

FIT = "fit.csv"
FIT_COLUMNS = ("corner", "status", "cpu_s", "reason")


def transistor_amplitudes(entries, corner):
    """Amplitudes for this corner from CORNER=LIST entries.

    An entry named 'other' covers every corner without its own.
    """
    table = {}
    for entry in entries:
        name, separator, values = entry.partition("=")
        if not separator or not name.strip():
            raise MeasureError(f"--transistor '{entry}' is not CORNER=LIST")
        if name.strip() in table:
            raise MeasureError(f"--transistor names {name.strip()} twice")
        table[name.strip()] = number_list(values)
    if corner in table:
        return table[corner]
    return table.get("other", [])


def main(argv=None):
    parser = bench_arguments(
        "THD of the held samples against amplitude from the behavioural "
        "model at the code of its own trim search, with transistor "
        "points at the amplitudes given for the corner.")
    parser.add_argument("--amplitudes", type=number_list, required=True,
                        help="model amplitudes, Vppd, comma-separated")
    parser.add_argument("--transistor", action="append", default=[],
                        help="CORNER=LIST of transistor amplitudes, or "
                             "other=LIST for the remaining corners")
    parser.add_argument("--cycles", type=int, default=5)
    parser.add_argument("--count", type=int, default=100)
    args = parser.parse_args(argv)

    folder = Path(args.dir)
    header = Path(args.header).resolve()
    netlist = Path(args.netlist).resolve()
    osdi = compiled(args.osdi)
    folded_bins(args.cycles, args.count)
    plan = [("model", amplitude) for amplitude in args.amplitudes]
    plan += [("transistor", amplitude)
             for amplitude in transistor_amplitudes(args.transistor,
                                                    args.corner)]

    # fit at this corner
    before = child_cpu()
    try:
        _, cards = fit_model(header, netlist, folder)
    except MeasureError as error:
        rows = [{"corner": args.corner, "source": source,
                 "amplitude_vppd": amplitude, "status": "failed",
                 "reason": f"model fit: {error}"}
                for source, amplitude in plan]
        write_points(folder / POINTS, POINT_COLUMNS, rows)
        raise
    fit_cpu = child_cpu() - before
    write_points(folder / FIT, FIT_COLUMNS,
                 [{"corner": args.corner, "status": "ok", "cpu_s": fit_cpu,
                   "reason": ""}])

    rows = []
    for source, amplitude in plan:
        label = f"{source}_{figure_name(amplitude)}vppd"
        row, _ = thd_point(folder, label, header, netlist, source, amplitude,
                           args.cycles, args.count, cards, osdi)
        row["corner"] = args.corner
        rows.append(row)
    write_points(folder / POINTS, POINT_COLUMNS, rows)

    # figures, model first
    print_figure("fit_cpu_s", fit_cpu)
    model = {row["amplitude_vppd"]: row for row in rows
             if row["source"] == "model" and row["status"] == "ok"}
    for row in rows:
        if row["status"] != "ok":
            continue
        name = f"{row['source']}_{figure_name(row['amplitude_vppd'])}vppd"
        print_figure(f"thd_{name}_db", row["thd_db"])
        print_figure(f"cpu_{name}_s", row["cpu_s"])
        if row["source"] == "transistor" and row["amplitude_vppd"] in model:
            error = fit.error_db(model[row["amplitude_vppd"]]["thd_db"],
                                 row["thd_db"])
            print_figure(f"thd_error_{figure_name(row['amplitude_vppd'])}"
                         "vppd_db", error)

    failed = [row for row in rows if row["status"] != "ok"]
    for row in failed:
        print(f"sweeps.amplitude: {row['deck']}: {row['reason']}",
              file=sys.stderr)
    if failed:
        raise MeasureError(f"{len(failed)} of {len(rows)} points failed, "
                           f"see {folder / POINTS}")


if __name__ == "__main__":
    raise SystemExit(run(main, "sweeps.amplitude"))

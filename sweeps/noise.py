# ---------------------------------------------------------------------
# noise.py  sampled-noise estimate from .noise on transistors
# ---------------------------------------------------------------------
import math
import re
from pathlib import Path

from measure import MeasureError, print_figure, run
from model.bench import read_pick, simulate
from sweeps import POINTS, bench_arguments, deck, deck_body, write_points

COLUMNS = ("corner", "source", "status", "code", "f3db_khz",
           "vn_band_uvrms", "vn_wide_uvrms", "cpu_s", "deck", "reason")
LEVEL = re.compile(r"^(vn_band_v|vn_wide_v) = (\S+)\s*$", re.MULTILINE)


def read_levels(output, deck_name):
    """Band and wide noise in Vrms from the deck's echo lines."""
    found = {}
    for name, text in LEVEL.findall(output):
        if name in found:
            raise MeasureError(f"{deck_name}: {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{deck_name}: {name} '{text}' is not a "
                               "number") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{deck_name}: {name} = {text} is not a "
                               "noise level")
        found[name] = value
    for name in ("vn_band_v", "vn_wide_v"):
        if name not in found:
            raise MeasureError(f"{deck_name}: no {name} line")
    if found["vn_wide_v"] < found["vn_band_v"]:
        raise MeasureError(f"{deck_name}: noise to 100 MHz is below the "
                           "noise to 1 MHz")
    return found["vn_band_v"], found["vn_wide_v"]


def main(argv=None):
    parser = bench_arguments(
        "Differential output noise of the transistor chain at the picked "
        "code with the sampling switch in track, integrated from 10 Hz to "
        "1 MHz and to 100 MHz.", model=False)
    args = parser.parse_args(argv)

    folder = Path(args.dir)
    header = Path(args.header).resolve()
    netlist = Path(args.netlist).resolve()
    name = "sampled_noise.sp"
    row = {"corner": args.corner, "source": "transistor", "deck": name}
    try:
        body = deck_body(name, "chain.spice", {})
        text = deck("sampled_noise: transistor chain, switch in track",
                    header, netlist, body)
        output, cpu = simulate(folder, name, text)
        code, cutoff = read_pick(output, name)
        band, wide = read_levels(output, name)
    except MeasureError as error:
        row.update(status="failed", reason=str(error))
        write_points(folder / POINTS, COLUMNS, [row])
        raise
    row.update(status="ok", code=code, f3db_khz=cutoff / 1e3,
               vn_band_uvrms=band * 1e6, vn_wide_uvrms=wide * 1e6, cpu_s=cpu,
               reason="")
    write_points(folder / POINTS, COLUMNS, [row])

    print_figure("code", code)
    print_figure("f3db_khz", cutoff / 1e3)
    print_figure("vn_band_uvrms", band * 1e6)
    print_figure("vn_sampled_uvrms", wide * 1e6)


if __name__ == "__main__":
    raise SystemExit(run(main, "sweeps.noise"))

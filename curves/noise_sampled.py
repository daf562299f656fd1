# ---------------------------------------------------------------------
# noise_sampled.py  sampled-noise estimate for SNDR, every corner
# ---------------------------------------------------------------------
import argparse
from pathlib import Path

from measure import MeasureError, run
from curves.bench_runs import banner, cores, percent, select, worst
from curves.noise_devices import Breakdown

BENCH = "noise_sampled"
GENERATOR = "curves.noise_sampled"
NOTE = ("# estimate from .noise with the sampling switch in track: ngspice "
        "has no periodic noise analysis, so every bit of the 10 Hz to "
        "100 MHz noise is taken to fold into the 1 MS/s samples\n"
        "# the kit gives a fully-on g5v0d10v5 switch less than its thermal "
        "noise, so the estimate can read low\n")


def load(spec):
    bench_run = select(spec, BENCH)
    breakdown = Breakdown(bench_run.path("noise_sampled_devices.txt"),
                          bench_run.path("run.sp"))
    figures = bench_run.figures()
    for name in ("code", "f3db_khz", "vn_uvrms", "vn_sampled_uvrms"):
        if name not in figures:
            raise MeasureError(f"{bench_run.directory}: no figure {name}")
    if abs(figures["vn_sampled_uvrms"] / breakdown.vn_uvrms - 1) > 1e-3:
        raise MeasureError(f"{bench_run.directory}: vectors give "
                           f"{breakdown.vn_uvrms:.4g} uVrms, the deck "
                           f"printed {figures['vn_sampled_uvrms']:.4g}")
    if not figures["vn_sampled_uvrms"] > figures["vn_uvrms"]:
        raise MeasureError(f"{bench_run.directory}: the wide band gives no "
                           "more noise than the row band")
    return bench_run, figures, breakdown


def table(loaded):
    lines = ["corner,code,f3db_khz,vn_1mhz_uvrms,vn_100mhz_uvrms,"
             "out_buffer_pct,follower_pct,sampling_switch_pct,run"]
    for bench_run, figures, breakdown in loaded:
        buffer = breakdown.buffer()
        cells = [bench_run.corner, f"{figures['code']:.0f}",
                 f"{figures['f3db_khz']:.1f}", f"{figures['vn_uvrms']:.1f}",
                 f"{figures['vn_sampled_uvrms']:.1f}",
                 percent(breakdown.share(breakdown.blocks()["out_buffer"])),
                 percent(breakdown.share(buffer["follower"])),
                 percent(breakdown.share(buffer["sampling switch"])),
                 f'"{bench_run.command()}"']
        lines.append(",".join(cells))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=f"python3 -m {GENERATOR}",
        description="Output noise up to 100 MHz beside the 10 Hz to 1 MHz "
                    f"figure, from {BENCH} runs.")
    parser.add_argument("runs", nargs="+", metavar="FOLDER[:CORNER]")
    parser.add_argument("--doc", default="doc", help="output folder")
    args = parser.parse_args(argv)

    loaded = [load(spec) for spec in args.runs]
    runs = [bench_run for bench_run, _, _ in loaded]
    head = banner(GENERATOR, cells_from=runs) + NOTE
    negative = [bench_run.corner for bench_run, _, breakdown in loaded
                if breakdown.buffer()["sampling switch"] < 0]
    if negative:
        head += (f"# the sampling switch reads below zero at "
                 f"{', '.join(negative)}\n")
    (Path(args.doc) / "noise_sampled.csv").write_text(head + table(loaded))
    for bench_run, figures, breakdown in loaded:
        print(f"{bench_run.label}: {figures['vn_uvrms']:.1f} uVrms to 1 MHz, "
              f"{figures['vn_sampled_uvrms']:.1f} uVrms to 100 MHz "
              f"(out_buffer "
              f"{percent(breakdown.share(breakdown.blocks()['out_buffer']))} "
              "% of the wide band)")
    highest = worst(loaded, lambda item: item[1]["vn_sampled_uvrms"])
    print(f"highest sampled estimate {highest[1]['vn_sampled_uvrms']:.1f} "
          f"uVrms at {highest[0].label}; {cores(runs)}")


if __name__ == "__main__":
    raise SystemExit(run(main, GENERATOR))

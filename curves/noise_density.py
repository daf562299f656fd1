# ---------------------------------------------------------------------
# noise_density.py  differential output noise density at each corner
# ---------------------------------------------------------------------
import argparse
import math
from pathlib import Path

import numpy as np

from measure import MeasureError, check_scale, read_wrdata, run
from curves.bench_runs import banner, cores, save_figure, select

BENCH = "noise_devices"
GENERATOR = "curves.noise_density"
INTEGRAL_TOLERANCE = 0.01


def power_law_integral(freq, density):
    """Integral of a density taken as a power law between points."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    check_scale(freq, "density record", "frequency")
    if np.any(freq <= 0) or np.any(density <= 0):
        raise MeasureError("frequencies and densities must be positive")
    total = 0.0
    for low, high, first, second in zip(freq[:-1], freq[1:],
                                        density[:-1], density[1:]):
        slope = math.log(second / first) / math.log(high / low)
        if abs(slope + 1) < 1e-9:
            total += first * low * math.log(high / low)
        else:
            total += first * low / (slope + 1) * (
                (high / low) ** (slope + 1) - 1)
    return total


def load(spec):
    """Frequency and density (V^2/Hz) of one run, checked against the
    integrated figure that the deck printed."""
    bench_run = select(spec, BENCH)
    record = read_wrdata(bench_run.path("noise_density.txt"))
    if record.count != 1:
        raise MeasureError(f"{record.path}: {record.count} value columns, "
                           "one expected")
    freq, density = record.scale, record.values[:, 0]
    integral = math.sqrt(power_law_integral(freq, density)) * 1e6
    printed = bench_run.figure("vn_uvrms")
    if abs(integral / printed - 1) > INTEGRAL_TOLERANCE:
        raise MeasureError(f"{record.path}: density integrates to "
                           f"{integral:.4g} uVrms, the deck printed "
                           f"{printed:.4g}")
    return bench_run, freq, density


def table(loaded):
    first = loaded[0][1]
    for bench_run, freq, _ in loaded[1:]:
        if freq.shape != first.shape or not np.allclose(freq, first,
                                                        rtol=1e-9):
            raise MeasureError(f"{bench_run.directory}: frequencies differ "
                               "from the first run")
    header = ["freq_hz"] + [f"{bench_run.corner}_nv_per_rthz"
                            for bench_run, _, _ in loaded]
    lines = [",".join(header)]
    for index, freq in enumerate(first):
        cells = [f"{freq:.6g}"] + [f"{math.sqrt(density[index]) * 1e9:.2f}"
                                   for _, _, density in loaded]
        lines.append(",".join(cells))
    return "\n".join(lines) + "\n"


def plot(loaded, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for bench_run, freq, density in loaded:
        figures = bench_run.figures()
        axes.loglog(freq, np.sqrt(density) * 1e9, linewidth=1.4,
                    label=f"{bench_run.corner}, code "
                          f"{figures['code']:.0f}, "
                          f"{figures['vn_uvrms']:.1f} uVrms")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/\u221aHz, differential)")
    axes.set_xlim(freq[0], freq[-1])
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    axes.set_title("Output noise density at the picked trim code",
                   fontsize=10)
    cells = cores(bench_run for bench_run, _, _ in loaded)
    save_figure(figure, path, GENERATOR, f" signoff sim {BENCH}; {cells}",
                fontsize=5)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=f"python3 -m {GENERATOR}",
        description=f"Output noise density of {BENCH} runs, as a table "
                    "and a plot.")
    parser.add_argument("runs", nargs="+", metavar="FOLDER[:CORNER]")
    parser.add_argument("--doc", default="doc", help="output folder")
    args = parser.parse_args(argv)

    loaded = [load(spec) for spec in args.runs]
    doc = Path(args.doc)
    head = banner(GENERATOR, [bench_run for bench_run, _, _ in loaded])
    head += "# differential output noise density at the picked code\n"
    (doc / "noise_density.csv").write_text(head + table(loaded))
    plot(loaded, doc / "noise_density.png")
    for bench_run, freq, density in loaded:
        print(f"{bench_run.label}: {math.sqrt(density[0]) * 1e9:.1f} nV/rtHz "
              f"at {freq[0]:g} Hz, "
              f"{math.sqrt(np.interp(1e3, freq, density)) * 1e9:.1f} at "
              f"1 kHz, {math.sqrt(np.interp(1e5, freq, density)) * 1e9:.1f} "
              "at 100 kHz")


if __name__ == "__main__":
    raise SystemExit(run(main, GENERATOR))

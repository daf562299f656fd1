# ---------------------------------------------------------------------
# noise_breakdown.py  output noise shares by block and device role
# ---------------------------------------------------------------------
import argparse
from pathlib import Path

from measure import MeasureError, run
from curves.bench_runs import banner, percent, select
from curves.noise_devices import (BLOCKS, BUFFER_ROLES, ROLES,
                                  TRANSCONDUCTORS, Breakdown)

BENCH = "noise_devices"
GENERATOR = "curves.noise_breakdown"
SHORT = {
    "gm_in":                       "gm_in",
    "gm_cell, integrator 1 (gm3)": "gm3",
    "gm_cell, integrator 2 (gm2)": "gm2",
    "gm_damp":                     "gm_damp",
}


def load(folder):
    bench_run = select(folder, BENCH)
    breakdown = Breakdown(bench_run.path("noise_devices.txt"),
                          bench_run.path("run.sp"))
    printed = bench_run.figure("vn_uvrms")
    if abs(printed - breakdown.vn_uvrms) > 1e-3 * printed:
        raise MeasureError(f"{bench_run.directory}: vectors give "
                           f"{breakdown.vn_uvrms:.4g} uVrms, the deck "
                           f"printed {printed:.4g}")
    return bench_run, breakdown


# ---------------------------------------------------------------------
# tables
# ---------------------------------------------------------------------

def block_table(loaded):
    header = ["block"] + [f"{bench_run.corner}_pct"
                          for bench_run, _ in loaded]
    lines = [",".join(header)]
    for block in BLOCKS:
        cells = [block]
        for _, breakdown in loaded:
            cells.append(percent(breakdown.share(breakdown.blocks()[block])))
        lines.append(",".join(f'"{cell}"' if "," in cell else cell
                              for cell in cells))
    totals = ["total_uvrms"] + [f"{breakdown.vn_uvrms:.1f}"
                                for _, breakdown in loaded]
    lines.append(",".join(totals))
    return "\n".join(lines) + "\n"


def role_table(loaded):
    header = ["corner", "role"] + [f"{SHORT[block]}_pct"
                                   for block in TRANSCONDUCTORS.values()]
    header.append("all_four_pct")
    lines = [",".join(header)]
    for bench_run, breakdown in loaded:
        per_block = {block: breakdown.roles(block)
                     for block in TRANSCONDUCTORS.values()}
        together = breakdown.roles()
        for role in ROLES:
            if role == "dummy":
                continue
            cells = [bench_run.corner, role]
            cells += [percent(breakdown.share(per_block[block][role]))
                      for block in TRANSCONDUCTORS.values()]
            cells.append(percent(breakdown.share(together[role])))
            lines.append(",".join(cells))
        buffer = breakdown.buffer()
        for role in BUFFER_ROLES:
            cells = [bench_run.corner, f"out_buffer {role}"]
            cells += [""] * len(TRANSCONDUCTORS)
            cells.append(percent(breakdown.share(buffer[role])))
            lines.append(",".join(cells))
    return "\n".join(lines) + "\n"


def summary(bench_run, breakdown, count=8):
    lines = [f"{bench_run.label}: {breakdown.vn_uvrms:.1f} uVrms at code "
             f"{bench_run.figure('code'):.0f} "
             f"({bench_run.figure('f3db_khz'):.1f} kHz), "
             f"{len(breakdown.devices)} devices add up to the total within "
             f"{breakdown.sum_error:.1e}"]
    pairs = breakdown.by(lambda item: (item.block, item.role))
    ranked = sorted(pairs.items(), key=lambda item: -item[1])[:count]
    for (block, role), power in ranked:
        lines.append(f"  {percent(breakdown.share(power)):>6} %  "
                     f"{block}, {role or 'all devices'}")
    return "\n".join(lines)


# ---------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=f"python3 -m {GENERATOR}",
        description="Shares of the output noise power by block and by "
                    f"transconductor role, from {BENCH} run folders.")
    parser.add_argument("folders", nargs="+",
                        metavar="FOLDER[:CORNER]",
                        help="signoff sim --out folder, and the corner "
                             "folder where it holds several")
    parser.add_argument("--doc", default="doc", help="output folder")
    args = parser.parse_args(argv)

    loaded = [load(folder) for folder in args.folders]
    labels = [bench_run.corner for bench_run, _ in loaded]
    if len(set(labels)) != len(labels):
        raise MeasureError("two folders hold the same corner")

    head = banner(GENERATOR, [bench_run for bench_run, _ in loaded])
    head += ("# shares of the differential output noise power, 10 Hz to "
             "1 MHz, at the picked code\n")
    doc = Path(args.doc)
    (doc / "noise_blocks.csv").write_text(head + block_table(loaded))
    (doc / "noise_roles.csv").write_text(head + role_table(loaded))
    for bench_run, breakdown in loaded:
        print(summary(bench_run, breakdown))


if __name__ == "__main__":
    raise SystemExit(run(main, GENERATOR))

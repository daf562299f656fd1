# ---------------------------------------------------------------------
# supply_table.py  avdd current at the corners and crossings
# ---------------------------------------------------------------------
import argparse
import re
from pathlib import Path

from measure import MeasureError, run
from curves.bench_runs import banner, cores, select, worst

BENCH = "supply"
GENERATOR = "curves.supply_table"
LIMIT_UA = 350.0
LIMIT_CORNER = "tt"
PROCESS = re.compile(r"parameters_fet_(\w+)\.spice")
RESCAP = re.compile(r"rescap/res_([a-z]+)__cap_([a-z]+)(?:__lin)?\.spice")
TEMP = re.compile(r"^\.temp\s+(\S+)\s*$", re.M)
VDD = re.compile(r"^\.param vdd=(\S+)\s*$", re.M)


def applied(deck_path):
    """Process, passives, supply and temperature that the deck applies."""
    text = Path(deck_path).read_text()
    found = {}
    for name, pattern in (("process", PROCESS), ("temp", TEMP),
                          ("vdd", VDD)):
        hits = set(pattern.findall(text))
        if len(hits) != 1:
            raise MeasureError(f"{deck_path}: {len(hits)} settings of "
                               f"{name}")
        found[name] = hits.pop()
    passives = set(RESCAP.findall(text))
    if len(passives) != 1:
        raise MeasureError(f"{deck_path}: {len(passives)} passive corners")
    found["res"], found["cap"] = passives.pop()
    found["temp"] = float(found["temp"])
    found["vdd"] = float(found["vdd"])
    return found


def crossing_name(bench_run, settings):
    """The Makefile's name: ss_3v0_85c for ss_cold at 3.0 V and 85 C."""
    if not bench_run.at or bench_run.corner not in ("ss_cold", "ff_hot"):
        return bench_run.corner
    volts = f"{settings['vdd']:.1f}".replace(".", "v")
    temp = f"{settings['temp']:.0f}".replace("-", "m")
    return f"{settings['process']}_{volts}_{temp}c"


def kind(bench_run):
    return "crossing" if bench_run.at else "corner"


def load(spec):
    bench_run = select(spec, BENCH)
    settings = applied(bench_run.path("run.sp"))
    current = bench_run.figure("iavdd_ua")
    if not current > 0:
        raise MeasureError(f"{bench_run.directory}: supply current "
                           f"{current:g} uA is not positive")
    return crossing_name(bench_run, settings), bench_run, settings, current


def table(loaded):
    lines = ["name,kind,process,res_cap,vdd_v,temp_c,iavdd_ua,judged,run"]
    for name, bench_run, settings, current in loaded:
        judged = "row at most 350" if (bench_run.corner == LIMIT_CORNER
                                        and not bench_run.at) else "reported"
        lines.append(",".join([
            name, kind(bench_run), settings["process"],
            f"{settings['res']}/{settings['cap']}",
            f"{settings['vdd']:.1f}", f"{settings['temp']:.0f}",
            f"{current:.1f}", judged, f'"{bench_run.command()}"']))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=f"python3 -m {GENERATOR}",
        description="Average avdd current of supply runs as a table.")
    parser.add_argument("runs", nargs="+", metavar="FOLDER[:CORNER]")
    parser.add_argument("--doc", default="doc", help="output folder")
    args = parser.parse_args(argv)

    loaded = [load(spec) for spec in args.runs]
    names = [(name, kind(bench_run)) for name, bench_run, _, _ in loaded]
    if len(set(names)) != len(names):
        raise MeasureError("two runs have the same name")
    runs = [bench_run for _, bench_run, _, _ in loaded]
    head = banner(GENERATOR, cells_from=runs)
    head += ("# average avdd current, 10 to 20 us of a transient with the "
             "clock running and no input, code 011; the row holds at tt "
             "only\n")
    (Path(args.doc) / "supply_current.csv").write_text(head + table(loaded))
    for name, bench_run, settings, current in loaded:
        print(f"{name:12s} {kind(bench_run):8s} {settings['process']} "
              f"{settings['res']:>7s} "
              f"{settings['vdd']:.1f} V {settings['temp']:5.0f} C "
              f"{current:7.1f} uA")
    highest = worst(loaded, lambda item: item[3])
    least = worst(loaded, lambda item: item[3], largest=False)
    print(f"highest {highest[3]:.1f} uA at {highest[0]}, least "
          f"{least[3]:.1f} uA at {least[0]}; {cores(runs)}")
    for name, bench_run, _, current in loaded:
        if bench_run.corner == LIMIT_CORNER and not bench_run.at:
            print(f"{name}: {current:.1f} uA against {LIMIT_UA:.0f} uA, "
                  f"{LIMIT_UA - current:.1f} uA left")


if __name__ == "__main__":
    raise SystemExit(run(main, GENERATOR))

# ---------------------------------------------------------------------
# bench_runs.py  signoff sim run folders, figures and commands
# ---------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

from measure import MeasureError

CONFIG = "curves/noise.toml"

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
AT = re.compile(r"_(temp|vdd)_(-?[0-9.]+)")


@dataclass(frozen=True)
class Run:
    """One corner of one bench in a signoff sim --out folder."""
    folder: Path
    bench: str
    corner: str
    at: tuple

    @property
    def directory(self):
        return self.folder / "spec" / self.bench / self.label_dir

    @property
    def label_dir(self):
        return self.corner + "".join(f"_{name}_{value}"
                                     for name, value in self.at)

    @property
    def settings(self):
        """--at values, vdd first as the crossings are named."""
        values = dict(self.at)
        return [(name, format_value(name, values[name]))
                for name in ("vdd", "temp") if name in values]

    @property
    def label(self):
        units = {"vdd": "V", "temp": "C"}
        return ", ".join([self.corner] + [f"{value} {units[name]}"
                                          for name, value in self.settings])

    def command(self, folder=True):
        """A command that makes this run alone, and the folder it is in."""
        options = "".join(f" --at {name}={value}"
                          for name, value in self.settings)
        text = (f"signoff sim {CONFIG} {self.bench} --corner {self.corner}"
                f"{options} --samples 0")
        return f"{text} (in {self.directory})" if folder else text

    def path(self, name):
        path = self.directory / name
        if not path.is_file():
            raise MeasureError(f"{path}: missing (run '{self.command()}')")
        return path

    def figures(self):
        return read_figures(self.path("run.log"))

    def figure(self, name):
        figures = self.figures()
        if name not in figures:
            raise MeasureError(f"{self.directory / 'run.log'}: no figure "
                               f"'{name}'")
        return figures[name]


def format_value(name, text):
    value = float(text)
    if name == "vdd":
        return f"{value:.1f}"
    return f"{value:.0f}" if value == round(value) else f"{value:g}"


def percent(share):
    """Share as a percentage with two decimals, never '-0.00'."""
    text = f"{100 * share:.2f}"
    return "0.00" if text == "-0.00" else text


def read_figures(path):
    """Every 'name = number' line of an ngspice log, the last one winning."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {match.group(1)} is {value}")
        figures[match.group(1)] = value
    return figures


def runs(folder, bench):
    """Every corner folder of a bench, in the order of their names."""
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise MeasureError(f"{base}: no runs of bench {bench} here")
    found = []
    for directory in sorted(path for path in base.iterdir() if path.is_dir()):
        name = directory.name
        first = AT.search(name)
        corner = name[:first.start()] if first else name
        at = tuple(AT.findall(name[len(corner):]))
        if corner + "".join(f"_{n}_{v}" for n, v in at) != name:
            raise MeasureError(f"{directory}: cannot read the corner and "
                               "the --at values from the folder name")
        found.append(Run(Path(folder), bench, corner, at))
    if not found:
        raise MeasureError(f"{base}: no corner folders")
    return found


def select(spec, bench):
    """The run named by FOLDER or FOLDER:CORNER; a folder alone must hold
    exactly one run of the bench."""
    folder, _, corner = str(spec).partition(":")
    found = runs(folder, bench)
    if corner:
        found = [item for item in found if item.label_dir == corner]
        if not found:
            raise MeasureError(f"{folder}: no run of {bench} at {corner}")
    if len(found) != 1:
        raise MeasureError(f"{folder}: {len(found)} runs of {bench}, give "
                           "FOLDER:CORNER")
    return found[0]


def worst(items, key, largest=True):
    """Item with the largest (or least) key; a tie or an empty list fails."""
    items = list(items)
    if not items:
        raise MeasureError("nothing to pick a worst from")
    values = [key(item) for item in items]
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a value to pick the worst from is not finite")
    best = max(values) if largest else min(values)
    picks = [item for item, value in zip(items, values) if value == best]
    if len(picks) > 1:
        raise MeasureError(f"{len(picks)} items tie for the worst at {best:g}")
    return picks[0]


def core(folder, short=False):
    """Which cells a signoff sim --out folder took from their layouts."""
    netlists = sorted((Path(folder) / "netlists").glob("*.spice"))
    if not netlists:
        raise MeasureError(f"{folder}: no netlists folder, so the cells of "
                           "the run are unknown")
    names = [path.name.split(".")[0] for path in netlists]
    plain = [name for name, path in zip(names, netlists)
             if ".schematic." in path.name]
    drawn = [name for name in names if name not in plain]
    if not drawn:
        return "every cell schematic" if short else \
            "every cell from its schematic"
    if not plain:
        return "every cell extracted" if short else \
            "every cell of the run extracted from its layout (capacitance only)"
    return f"{', '.join(drawn)} extracted, {', '.join(plain)} schematic"


def cores(runs, short=False):
    """The cells of several runs, once for each distinct set."""
    found = list(dict.fromkeys(core(run.folder, short) for run in runs))
    if not found:
        raise MeasureError("no run to name the cells of")
    return "; ".join(found)


def banner(generator, runs_used=(), cells_from=()):
    """Comment lines that open every generated table."""
    lines = [f"# generated by python3 -m {generator}; do not edit",
             f"# cells: {cores(list(runs_used) + list(cells_from))}"]
    lines += [f"# run: {run.command()}" for run in runs_used]
    return "\n".join(lines) + "\n"


def save_figure(figure, path, generator, source, fontsize, caption_y=0.01,
                bottom=0.03):
    """Caption naming the generator and its run, then the PNG.

    source follows "generated by python3 -m GENERATOR from", with its own
    separator (a space or a line break).
    """
    import matplotlib.pyplot as plt

    figure.text(0.01, caption_y,
                f"generated by python3 -m {generator} from{source}",
                fontsize=fontsize)
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.savefig(path, metadata={"Software": f"python3 -m {generator}"})
    plt.close(figure)

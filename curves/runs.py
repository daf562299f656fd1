# ---------------------------------------------------------------------
# runs.py  corners, crossings and run folders of the curves
# ---------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

from measure import MeasureError

ROOT  = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "curves_a"


@dataclass(frozen=True)
class Case:
    name: str
    out: str
    run: str
    transistors: str
    vdd: float
    temp: float
    passives: str


# --out folder below BUILD, and the folder that signoff names after the
# corner and the --at settings
CORNERS = [
    Case("tt",          "corners",     "tt",                         "tt", 3.3,  27, "typical"),
    Case("ss_cold",     "corners",     "ss_cold",                    "ss", 3.0, -40, "high"),
    Case("ff_hot",      "corners",     "ff_hot",                     "ff", 3.6,  85, "low"),
    Case("ff_high_rc",  "corners",     "ff_high_rc",                 "ff", 3.6, -40, "high"),
]

CROSSINGS = [
    Case("ss_3v0_85c",  "ss_3v0_85c",  "ss_cold_temp_85.0_vdd_3.0",  "ss", 3.0,  85, "high"),
    Case("ss_3v6_m40c", "ss_3v6_m40c", "ss_cold_temp_-40.0_vdd_3.6", "ss", 3.6, -40, "high"),
    Case("ss_3v6_85c",  "ss_3v6_85c",  "ss_cold_temp_85.0_vdd_3.6",  "ss", 3.6,  85, "high"),
    Case("ff_3v0_m40c", "ff_3v0_m40c", "ff_hot_temp_-40.0_vdd_3.0",  "ff", 3.0, -40, "low"),
    Case("ff_3v0_85c",  "ff_3v0_85c",  "ff_hot_temp_85.0_vdd_3.0",   "ff", 3.0,  85, "low"),
    Case("ff_3v6_m40c", "ff_3v6_m40c", "ff_hot_temp_-40.0_vdd_3.6",  "ff", 3.6, -40, "low"),
    Case("ss_low_rc",   "ss_low_rc",   "ss_low_rc_temp_85.0_vdd_3.0", "ss", 3.0,  85, "low"),
]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s|$)")


def run_folder(bench, case, build=BUILD, out=None):
    """Folder of one run; a missing one fails."""
    folder = Path(build) / bench / (out or case.out) / "spec" / bench / case.run
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no {bench} run of {case.name}")
    return folder


def figures(path):
    """Every 'name = number' line of a run log, the last value of each."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def figure(found, name, path):
    if name not in found:
        raise MeasureError(f"{path}: no figure {name}")
    return found[name]

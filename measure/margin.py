# ---------------------------------------------------------------------
# margin.py  least saturation margin of the signal devices
# ---------------------------------------------------------------------
"""Least |vds| - |vdsat| over the signal devices of a netlist.

The devices are found in the cells that signoff hands to the bench, which
are the extracted ones once a cell is drawn. Extraction renumbers
devices and may exchange drain and source, so a device is picked by its
model and the nets on its terminals, and both ends of the channel are
tried wherever a role names a drain net. The gate level of an input
device is taken as the source net of an attenuator, so the inner nets
need no labels.
"""

import argparse
import re
from dataclasses import dataclass
from pathlib import Path

from measure import MeasureError, print_figure, run, run_ngspice

NVT  = "sky130_fd_pr__nfet_05v0_nvt"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
FETS = (NVT, NFET, PFET)
NTYPE = (NVT, NFET)

# ---------------------------------------------------------------------
# roles, each at least once per side
# ---------------------------------------------------------------------
ROLES = {
    "transconductor": ("attenuator", "input", "sink", "source"),
    "buffer":         ("follower", "sink"),
}
DIODE_ROLES = {
    "transconductor": ("attenuator_load", "mirror_diode"),
    "buffer":         (),
}
KINDS = {
    "gm_cell":    "transconductor",
    "gm_in":      "transconductor",
    "gm_damp":    "transconductor",
    "out_buffer": "buffer",
}

LINE = re.compile(r"^margin (\S+) (\S+)(?: (\S+))?\s*$")
ERROR = re.compile(r"\berror\b", re.IGNORECASE)


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str

    @property
    def ends(self):
        return {self.drain, self.source}

    def other_end(self, net):
        return self.source if self.drain == net else self.drain


# ---------------------------------------------------------------------
# netlist
# ---------------------------------------------------------------------

def logical_lines(text):
    """Netlist lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError("netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def read_cells(text):
    """Transistors of every subcircuit, by cell name, all in lower case.

    A child cell with a file of its own (out_switch, trim_array) comes
    twice while its parent is simulated from the schematic: once under
    the parent and once as a listed cell. ngspice keeps the first
    definition, so a repeat with the same transistors is dropped; a
    repeat that differs is an error.
    """
    lines = logical_lines(text)
    cells = {}
    repeats = {}
    current = None
    for line in lines:
        tokens = line.lower().split()
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {tokens[1]} opens inside "
                                   f"{current}")
            current = tokens[1]
            if current in cells:
                repeats.setdefault(current, []).append([])
            else:
                cells[current] = []
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(".ends with no open subcircuit")
            current = None
        elif current is not None and keyword.startswith(("x", "m")):
            nodes = [token for token in tokens[1:] if "=" not in token]
            if len(nodes) >= 5 and nodes[4] in FETS:
                drain, gate, source, bulk, model = nodes[:5]
                found = (repeats[current][-1] if current in repeats
                         else cells[current])
                found.append(Device(keyword, drain, gate, source, bulk, model))
    if current is not None:
        raise MeasureError(f"subcircuit {current} is never closed")
    for name, copies in repeats.items():
        for copy in copies:
            if copy != cells[name]:
                raise MeasureError(f"subcircuit {name} defined twice, "
                                   "with other transistors")
    return cells


def classify(kind, devices, diodes=False):
    """Signal devices of one cell as (device, role), in netlist order."""
    if kind not in ROLES:
        raise MeasureError(f"no roles for a cell of kind '{kind}'")
    roles = {}

    # followers and attenuators both hang from avdd on a native device
    upper = "attenuator" if kind == "transconductor" else "follower"
    levels = {}
    for device in devices:
        if (device.model == NVT and "avdd" in device.ends
                and device.gate in ("inp", "inn")):
            roles[device] = upper
            levels[device.other_end("avdd")] = device.gate

    for device in devices:
        if device in roles:
            continue
        if kind == "transconductor":
            outputs = device.ends & {"outp", "outn"}
            if device.model == PFET and device.gate in levels:
                roles[device] = "input"
            elif device.model in NTYPE and outputs:
                roles[device] = "sink"
            elif device.model == PFET and outputs:
                roles[device] = "source"
            elif diodes and device.model == NVT and device.gate in levels \
                    and device.gate in device.ends:
                roles[device] = "attenuator_load"
            elif diodes and device.model in NTYPE \
                    and device.gate in device.ends:
                roles[device] = "mirror_diode"
        elif (device.model in NTYPE and device.gate == "vbn"
              and device.ends & set(levels)):
            roles[device] = "sink"
    return [(device, roles[device]) for device in devices if device in roles]


def check_roles(cell, kind, found, diodes=False):
    wanted = ROLES[kind] + (DIODE_ROLES[kind] if diodes else ())
    counts = {}
    for _, role in found:
        counts[role] = counts.get(role, 0) + 1
    short = [f"{role} {counts.get(role, 0)} of 2"
             for role in wanted if counts.get(role, 0) < 2]
    if short:
        raise MeasureError(f"{cell}: too few devices found ("
                           + ", ".join(short) + ")")


def probes(instances, cells, diodes=False):
    """(instance path, device name, model, role) of every device to read."""
    found = []
    for path, cell in instances:
        if cell not in KINDS:
            raise MeasureError(f"{cell}: no roles known for this cell")
        if cell not in cells:
            raise MeasureError(f"{cell}: not in the netlist")
        kind = KINDS[cell]
        devices = classify(kind, cells[cell], diodes)
        check_roles(cell, kind, devices, diodes)
        found += [(path, device.name, device.model, f"{role} of {cell}")
                  for device, role in devices]
    return found


# ---------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------

def vector(path, name, model, quantity):
    # a kit device is a subcircuit around its own M element
    if name.startswith("m"):
        return f"@m.{path}.{name}[{quantity}]"
    return f"@m.{path}.{name}.m{model}[{quantity}]"


def control(found, cases):
    """Control block: per case, every device's least margin on one line.

    The last command of a case is its analysis, and the saves go just
    ahead of it.
    """
    lines = [".control"]
    for label, commands in cases:
        steps = [command.strip() for command in commands.split(";")
                 if command.strip()]
        if not steps:
            raise MeasureError(f"case {label} holds no analysis")
        lines += steps[:-1]
        lines.append("save none")
        for path, name, model, *_ in found:
            lines.append("save " + vector(path, name, model, "vds") + " "
                         + vector(path, name, model, "vdsat"))
        lines.append(steps[-1])
        for number, (path, name, model, *_) in enumerate(found):
            vds = vector(path, name, model, "vds")
            vdsat = vector(path, name, model, "vdsat")
            lines.append(f"let m_{number} = vecmin(abs({vds}) - abs({vdsat}))")
            lines.append(f'echo "margin {label} {path}.{name} $&m_{number}"')
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck(title, header, netlist, bench, found, cases):
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {bench}",
        "",
    ]) + control(found, cases)


# ---------------------------------------------------------------------
# results
# ---------------------------------------------------------------------

def read_margins(text, cases, devices):
    """Margins by (case, device); fails on an error line or a gap."""
    margins = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if ERROR.search(line):
            raise MeasureError(f"simulator line {number}: {line.strip()}")
        match = LINE.match(line)
        if not match:
            continue
        case, device, value = match.groups()
        if value is None:
            raise MeasureError(f"no margin read for {device} in case {case}")
        try:
            margin = float(value)
        except ValueError:
            raise MeasureError(f"margin of {device} in case {case} is not a "
                               f"number: '{value}'") from None
        if margin != margin or abs(margin) == float("inf"):
            raise MeasureError(f"margin of {device} in case {case} is "
                               f"not finite")
        key = (case, device)
        if key in margins:
            raise MeasureError(f"margin of {device} in case {case} read twice")
        margins[key] = margin

    expected = {(case, device) for case in cases for device in devices}
    missing = sorted(expected - set(margins))
    if missing:
        case, device = missing[0]
        raise MeasureError(f"{len(missing)} of {len(expected)} margins not "
                           f"read, first {device} in case {case}")
    extra = sorted(set(margins) - expected)
    if extra:
        case, device = extra[0]
        raise MeasureError(f"margin of unknown device {device} in case {case}")
    return margins


def least(margins):
    """(margin, case, device) of the smallest margin; the first on a tie."""
    if not margins:
        raise MeasureError("no margins to judge")
    key = min(margins, key=lambda item: margins[item])
    return margins[key], key[0], key[1]


# ---------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------

def pair(text):
    if "=" not in text:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=VALUE")
    name, value = text.split("=", 1)
    if not name or not value:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=VALUE")
    return name.strip().lower(), value.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.margin",
        description="Simulate a bench over the cells of a netlist and print "
                    "the least |vds| - |vdsat| of the signal devices of the "
                    "named instances over every case.")
    parser.add_argument("--netlist", required=True,
                        help="cells to simulate ($SIGNOFF_NETLIST)")
    parser.add_argument("--header", required=True,
                        help="models and corner ($SIGNOFF_HEADER)")
    parser.add_argument("--bench", required=True,
                        help="deck body: fixture and stimulus, no control")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--instance", type=pair, action="append",
                        required=True, metavar="PATH=CELL")
    parser.add_argument("--case", type=pair, action="append", required=True,
                        metavar="LABEL=COMMANDS",
                        help="ngspice commands separated by ';', ending in "
                             "the analysis")
    parser.add_argument("--name", required=True, help="figure name")
    parser.add_argument("--devices", type=int, required=True, metavar="N",
                        help="least device count, as in the schematic; "
                             "extraction can only add fingers")
    parser.add_argument("--diodes", action="store_true",
                        help="also read the attenuator loads and mirror "
                             "diodes")
    args = parser.parse_args(argv)

    netlist = Path(args.netlist)
    try:
        text = netlist.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise MeasureError(f"{netlist}: cannot read ({error.strerror})") \
            from None
    for path in (args.header, args.bench):
        if not Path(path).is_file():
            raise MeasureError(f"{path}: no such file")
    labels = [label for label, _ in args.case]
    if len(set(labels)) != len(labels):
        raise MeasureError("case labels repeat")

    found = probes(args.instance, read_cells(text), args.diodes)
    if len(found) < args.devices:
        raise MeasureError(f"{len(found)} signal devices found where at "
                           f"least {args.devices} are expected")
    folder = Path(args.dir)
    stem = Path(args.bench).stem
    deck_path = folder / f"{stem}.sp"
    deck_path.write_text(deck(f"{stem}: least saturation margin",
                              Path(args.header).resolve(), netlist.resolve(),
                              Path(args.bench).resolve(), found, args.case),
                         encoding="utf-8")
    output = run_ngspice(deck_path)

    roles = {f"{path}.{name}": role for path, name, _, role in found}
    margins = read_margins(output, labels, list(roles))
    value, case, device = least(margins)
    print(f"{stem}: {len(roles)} devices in {len(args.instance)} "
          f"instances, {len(labels)} cases, least at {device} "
          f"({roles[device]}) in case {case}")
    print_figure(args.name, value)


if __name__ == "__main__":
    raise SystemExit(run(main, "measure.margin"))

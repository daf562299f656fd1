# ---------------------------------------------------------------------
# noise_devices.py  .noise contributions by device, block and role
# ---------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

from measure import MeasureError
from measure.margin import KINDS, classify, logical_lines, read_cells

TOTAL = "onoise_total"
SUM_TOLERANCE = 1e-6
VECTOR = re.compile(r"^(\S+) = (\S+)$")

LIBRARY = ("gm_cell", "gm_in", "gm_damp", "cmfb", "cm_ref", "bias_core",
           "trim_cap", "out_buffer")
TRANSCONDUCTORS = {
    ("integ1", "gm_in"):   "gm_in",
    ("integ1", "gm_cell"): "gm_cell, integrator 1 (gm3)",
    ("integ2", "gm_cell"): "gm_cell, integrator 2 (gm2)",
    ("integ1", "gm_damp"): "gm_damp",
}
BLOCKS = tuple(TRANSCONDUCTORS.values()) + (
    "cmfb", "cm_ref", "bias_core", "out_buffer", "trim_cap",
    "source resistors")
ROLES = ("attenuator follower", "attenuator load", "input PMOS",
         "mirror diode", "mirror resistors", "output sink", "sink resistor",
         "output sources", "source resistors", "enable switch", "dummy")
BUFFER_ROLES = ("follower", "follower sink", "sampling switch",
                "clock driver")
FET_ROLES = {
    "attenuator":      "attenuator follower",
    "attenuator_load": "attenuator load",
    "input":           "input PMOS",
    "mirror_diode":    "mirror diode",
    "sink":            "output sink",
    "source":          "output sources",
}
ENABLE_NETS = ("ena", "enb")
RESISTOR_ROLES = {
    "mirror diode":   "mirror resistors",
    "output sink":    "sink resistor",
    "output sources": "source resistors",
}


# ---------------------------------------------------------------------
# noise vectors
# ---------------------------------------------------------------------

def read_vectors(path):
    """Vectors of a 'print all > FILE' of a noise plot, by name."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    vectors = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = VECTOR.match(line.strip())
        if not match:
            raise MeasureError(f"{path}:{number}: not 'name = value': "
                               f"'{line.strip()}'")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} is not a number: "
                               f"'{text_value}'") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is {text_value}")
        if name in vectors:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        vectors[name] = value
    if TOTAL not in vectors:
        raise MeasureError(f"{path}: no {TOTAL}")
    return vectors


def device_totals(vectors):
    """Total output noise and the integrated power of every generator set.

    A generator's parts (thermal, 1/f, the channel and gate terms of a
    MOSFET) carry its name plus a suffix, so only names that extend no
    other vector are kept. ngspice joins a top-level element to the
    prefix with '_' and a nested one with '.' or '_'.
    """
    names = {name for name in vectors
             if name.startswith(TOTAL) and name != TOTAL}
    devices = {}
    for name in names:
        cuts = [index for index, char in enumerate(name)
                if char in "._" and index > len(TOTAL)]
        if any(name[:index] in names for index in cuts):
            continue
        element = name[len(TOTAL) + 1:]
        if name[len(TOTAL)] not in "._" or not element:
            raise MeasureError(f"vector {name} names no device")
        devices[element] = vectors[name]
    if not devices:
        raise MeasureError(f"no per-device {TOTAL} vectors (the noise "
                           "analysis needs a summary interval)")
    return vectors[TOTAL], devices


def check_sum(total, devices, tolerance=SUM_TOLERANCE):
    """Fail unless the devices add up to the total within tolerance."""
    if not total > 0:
        raise MeasureError(f"total output noise {total:g} V^2 is not "
                           "positive")
    added = math.fsum(devices.values())
    error = abs(added - total) / total
    if error > tolerance:
        raise MeasureError(f"devices add up to {added:.6g} V^2 against a "
                           f"total of {total:.6g} V^2 ({error:.2g} apart, "
                           f"tolerance {tolerance:g})")
    return error


# ---------------------------------------------------------------------
# netlist
# ---------------------------------------------------------------------

@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    reference: str


class Netlist:
    """Subcircuits and top-level elements of a run deck, in lower case.

    Only relative includes are followed, so the kit's devices stay
    leaves and the project's cells (cells.spice) are read.
    """

    def __init__(self, path):
        self.cells = {}
        self.ports = {}
        self.top = {}
        self._read(Path(path), None)

    def _read(self, path, current):
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise MeasureError(f"{path}: cannot read ({error.strerror})") \
                from None
        control = False
        for line in logical_lines(text):
            tokens = line.lower().split()
            keyword = tokens[0]
            if keyword == ".control":
                control = True
            elif keyword == ".endc":
                control = False
            elif control:
                continue
            elif keyword == ".include":
                target = tokens[1].strip("'\"")
                if not Path(target).is_absolute():
                    current = self._read(path.parent / target, current)
            elif keyword == ".subckt":
                if current is not None:
                    raise MeasureError(f"{path}: subcircuit {tokens[1]} opens "
                                       f"inside {current}")
                current = tokens[1]
                if current in self.cells:
                    raise MeasureError(f"{path}: {current} defined twice")
                self.cells[current] = {}
                self.ports[current] = tuple(token for token in tokens[2:]
                                            if "=" not in token)
            elif keyword.startswith(".ends"):
                if current is None:
                    raise MeasureError(f"{path}: .ends with no open "
                                       "subcircuit")
                current = None
            elif keyword[0].isalpha():
                element = self._element(tokens)
                table = self.top if current is None else self.cells[current]
                table[element.name] = element
        return current

    @staticmethod
    def _element(tokens):
        name = tokens[0]
        positional = [token for token in tokens[1:]
                      if "=" not in token and not token.startswith("{")]
        if name.startswith("x"):
            return Element(name, tuple(positional[:-1]), positional[-1])
        return Element(name, tuple(positional[:2]), "")

    def resolve(self, element):
        """(instance path, cell, device) of a flattened ngspice name.

        A nested name is the element letter, then the instance path,
        then the kit's own inner names, all joined by dots. The walk
        stops at the first instance that is not a cell of the project.
        """
        parts = element.lower().split(".")
        if len(parts) == 1:
            if parts[0] not in self.top:
                raise MeasureError(f"{element}: no such top-level element")
            return (), None, parts[0]
        path = []
        cell = None
        table = self.top
        for part in parts[1:]:
            if part not in table:
                where = cell or "the top level"
                raise MeasureError(f"{element}: no {part} in {where}")
            found = table[part]
            if found.reference in self.cells:
                path.append(part)
                cell = found.reference
                table = self.cells[cell]
                continue
            return tuple(path), cell, part
        raise MeasureError(f"{element}: ends inside cell {cell}")

    def cell_of(self, path):
        """Cells along an instance path, outermost first."""
        cells = []
        table = self.top
        for part in path:
            cell = table[part].reference
            cells.append(cell)
            table = self.cells[cell]
        return cells


# ---------------------------------------------------------------------
# blocks and roles
# ---------------------------------------------------------------------

def block_of(netlist, path, device):
    cells = netlist.cell_of(path)
    if not cells:
        element = netlist.top[device]
        if element.reference.startswith("sky130_fd_pr__res") \
                or device.startswith("r"):
            return "source resistors"
        raise MeasureError(f"top-level device {device} belongs to no block")
    for index, cell in enumerate(cells):
        if cell not in LIBRARY:
            continue
        if cell in KINDS and KINDS[cell] == "transconductor":
            parent = cells[index - 1] if index else None
            if (parent, cell) not in TRANSCONDUCTORS:
                raise MeasureError(f"{'.'.join(path)}: {cell} under "
                                   f"{parent} is not a known transconductor")
            return TRANSCONDUCTORS[(parent, cell)]
        return cell
    raise MeasureError(f"{'.'.join(path)}.{device} lies in no block "
                       f"({' / '.join(cells)})")


def transconductor_roles(netlist, cell):
    """Role of every device of one transconductor cell, by device name.

    Extraction renumbers devices and cuts resistors into segments, so
    the roles come from the nets. A segment chain ends on the source of
    the device it degenerates.
    """
    if cell not in netlist.cells:
        raise MeasureError(f"{cell}: not in the netlist")
    elements = netlist.cells[cell]
    text = "\n".join(
        [f".subckt {cell}"]
        + [" ".join((element.name,) + element.nodes + (element.reference,))
           for element in elements.values() if element.name.startswith("x")]
        + [".ends"])
    fets = read_cells(text)[cell]

    roles = {}
    dummies = [fet for fet in fets
               if len({fet.drain, fet.gate, fet.source}) == 1]
    for fet in dummies:
        roles[fet.name] = "dummy"
    # power-down switches and pull-ups, off or fully on while the cell runs
    enables = [fet for fet in fets
               if fet not in dummies and fet.gate in ENABLE_NETS]
    for fet in enables:
        roles[fet.name] = "enable switch"
    active = [fet for fet in fets if fet not in dummies + enables]
    for fet, role in classify("transconductor", active, diodes=True):
        roles[fet.name] = FET_ROLES[role]
    missing = [fet.name for fet in active if fet.name not in roles]
    if missing:
        raise MeasureError(f"{cell}: no role for {', '.join(missing)}")

    # degenerated ends: the channel end away from the output or gate
    ends = {}
    for fet in active:
        role = roles[fet.name]
        if role not in RESISTOR_ROLES:
            continue
        for net in fet.ends - {fet.gate, "outp", "outn", "avdd", "avss"}:
            ends.setdefault(net, set()).add(RESISTOR_ROLES[role])

    resistors = [element for element in elements.values()
                 if element.reference.startswith("sky130_fd_pr__res")]
    fixed = set(netlist.ports[cell])
    for fet in fets:
        fixed |= {fet.drain, fet.gate, fet.source, fet.bulk}
    # segments that share an inner net form one resistor
    touching = {}
    for number, resistor in enumerate(resistors):
        for net in resistor.nodes[:2]:
            if net not in fixed:
                touching.setdefault(net, []).append(number)
    chain = list(range(len(resistors)))

    def find(number):
        while chain[number] != number:
            number = chain[number]
        return number

    for numbers in touching.values():
        for number in numbers[1:]:
            chain[find(number)] = find(numbers[0])
    chains = {}
    for number, resistor in enumerate(resistors):
        chains.setdefault(find(number), []).append(resistor)

    for members in chains.values():
        nets = set().union(*(set(member.nodes[:2]) for member in members))
        found = set().union(*(ends.get(net, set()) for net in nets))
        if len(found) != 1:
            names = ", ".join(member.name for member in members)
            raise MeasureError(f"{cell}: resistor {names} ends on "
                               f"{len(found)} degenerated devices")
        role = found.pop()
        for member in members:
            roles[member.name] = role

    unclassified = [name for name in elements
                    if name not in roles
                    and elements[name].reference.startswith("sky130_fd_pr__")
                    and "cap_" not in elements[name].reference]
    if unclassified:
        raise MeasureError(f"{cell}: no role for {', '.join(unclassified)}")
    return roles


def buffer_roles(netlist, cell):
    """Roles in out_buffer, or in a cell of its own below it."""
    elements = netlist.cells[cell]
    text = "\n".join(
        [f".subckt {cell}"]
        + [" ".join((element.name,) + element.nodes + (element.reference,))
           for element in elements.values() if element.name.startswith("x")]
        + [".ends"])
    fets = read_cells(text)[cell]
    named = {"follower": "follower", "sink": "follower sink"}
    roles = {fet.name: named[role]
             for fet, role in classify("buffer", fets)}
    for fet in fets:
        if fet.name in roles:
            continue
        if fet.ends & {"outp", "outn"}:
            roles[fet.name] = "sampling switch"
        else:
            roles[fet.name] = "clock driver"
    others = [name for name, element in elements.items()
              if name not in roles
              and element.reference.startswith("sky130_fd_pr__")
              and "cap_" not in element.reference]
    if others:
        raise MeasureError(f"{cell}: no role for {', '.join(others)}")
    return roles


@dataclass(frozen=True)
class Contribution:
    element: str
    path: tuple
    cell: str
    device: str
    block: str
    role: str
    power: float

    @property
    def instance(self):
        return ".".join(self.path + (self.device,))


class Breakdown:
    """Every device's share of one noise run."""

    def __init__(self, vectors_path, deck_path):
        self.total, generators = device_totals(read_vectors(vectors_path))
        self.sum_error = check_sum(self.total, generators)
        netlist = Netlist(deck_path)
        role_cache = {}
        merged = {}
        for element, power in generators.items():
            path, cell, device = netlist.resolve(element)
            block = block_of(netlist, path, device)
            role = ""
            if block in TRANSCONDUCTORS.values():
                if cell not in role_cache:
                    role_cache[cell] = transconductor_roles(netlist, cell)
                role = role_cache[cell][device]
            elif block == "out_buffer":
                if cell not in role_cache:
                    role_cache[cell] = buffer_roles(netlist, cell)
                role = role_cache[cell][device]
            key = path + (device,)
            if key in merged:
                previous = merged[key]
                power += previous.power
            merged[key] = Contribution(element, path, cell, device, block,
                                       role, power)
        self.devices = sorted(merged.values(), key=lambda item: -item.power)

    @property
    def vn_uvrms(self):
        return math.sqrt(self.total) * 1e6

    def share(self, power):
        return power / self.total

    def by(self, key):
        groups = {}
        for item in self.devices:
            label = key(item)
            groups[label] = groups.get(label, 0.0) + item.power
        return groups

    def blocks(self):
        groups = self.by(lambda item: item.block)
        unknown = set(groups) - set(BLOCKS)
        if unknown:
            raise MeasureError(f"unknown blocks {', '.join(sorted(unknown))}")
        return {block: groups.get(block, 0.0) for block in BLOCKS}

    def roles(self, block=None):
        """Role powers of one transconductor, or of all four together."""
        blocks = TRANSCONDUCTORS.values() if block is None else (block,)
        groups = {}
        for item in self.devices:
            if item.block in blocks:
                groups[item.role] = groups.get(item.role, 0.0) + item.power
        return {role: groups.get(role, 0.0) for role in ROLES}

    def buffer(self):
        groups = self.by(lambda item: item.role if item.block == "out_buffer"
                         else None)
        return {role: groups.get(role, 0.0) for role in BUFFER_ROLES}

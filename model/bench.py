# ---------------------------------------------------------------------
# bench.py  model bench: block sweeps, fit, model and transistor THD
# ---------------------------------------------------------------------
"""Fit the behavioural model at one corner and compare it with the
transistors.

The block sweeps, the model's filter and the transistor filter all run
on the cells that signoff hands over ($SIGNOFF_NETLIST, extracted where
drawn) with the models of the same corner ($SIGNOFF_HEADER). Both THD
runs take the body of the thd bench unchanged, so they differ only in
the filter between the driver and the SAR load.
"""

import argparse
import re
import resource
from pathlib import Path

import numpy as np

from measure import MeasureError, print_figure, read_wrdata, run, run_ngspice
from measure.margin import classify, read_cells, vector
from measure.sampled import take_samples, thd_db
from model import fit

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
MODULES = ("gm_fit", "follower_fit", "vcm_fit", "thermometer")
CELLS = ("gm_in", "gm_cell", "gm_damp")

# per-side input at the end of the deviation sweep (0.4 V differential)
SIDE_SWING = 0.2
DEVIATION_INPUT = 0.4

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
PARAMETERS = re.compile(r"^\s*(\.param|\.csparam)\s+(.*\S)\s*$",
                        re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\S+)")
CODE = re.compile(r"^code = (-?\d+(?:\.\d*)?)\s*$", re.MULTILINE)
PICK = re.compile(r"^pick_f3db = (\S+)\s*$", re.MULTILINE)


# ---------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------

def input_devices(cells, cell):
    """Input PMOS devices of one transconductor by side, 'p' and 'n'."""
    if cell not in cells:
        raise MeasureError(f"{cell}: not in the netlist")
    devices = cells[cell]
    found = classify("transconductor", devices)
    levels = {}
    for device, role in found:
        if role == "attenuator":
            levels[device.other_end("avdd")] = device.gate
    sides = {"p": [], "n": []}
    for device, role in found:
        if role == "input":
            side = "p" if levels[device.gate] == "inp" else "n"
            sides[side].append(device)
    for side, members in sides.items():
        if not members:
            raise MeasureError(f"{cell}: no input device on side {side}")
        if len({device.gate for device in members}) != 1:
            raise MeasureError(f"{cell}: input devices of side {side} "
                               "have different gates")
    return sides


def sweep_control(devices):
    """Control block of the block sweeps, one wrdata file per analysis."""
    # Extraction may exchange drain and source, so the gate drive is
    # read from the gate net against avdd, not from the device.
    probes = []
    for cell in CELLS:
        for side in "pn":
            members = devices[cell][side]
            probes.append(f"v(x{cell}.{members[0].gate})")
            for device in members:
                probes.append(vector(f"x{cell}", device.name, device.model,
                                     "id"))

    outputs = " ".join(f"i(v{cell}_op) i(v{cell}_on)" for cell in CELLS)
    inputs = " ".join(f"i(v{cell}_ip)" for cell in CELLS)
    lines = [
        ".control",
        "set wr_singlescale",
        "save all " + " ".join(probe for probe in probes
                               if probe.startswith("@")),
        "",
        "* transfer, outputs held at vcm",
        "dc Vin -0.5 0.5 5m",
        f"wrdata model_transfer.txt {outputs} v(xbuf.fp) v(xbuf.fn) "
        "v(inp) v(inn) v(vcm) v(avdd) " + " ".join(probes),
        "",
        "* output conductance, zero input",
        "dc Vod -0.6 0.6 10m",
        f"wrdata model_output.txt {outputs}",
        "",
        "* follower output resistance",
        "dc Iload -2u 2u 0.5u",
        "wrdata model_load.txt v(xbuf.fp) v(outp)",
        "",
        "* transconductance and input admittance",
        "ac dec 20 10k 10meg",
        f"wrdata model_ac_in.txt {outputs} {inputs} i(vbuf_ip)",
        "",
        "* output admittance",
        "alter @vin[acmag] = 0",
        "alter @vod[acmag] = 1",
        "ac dec 20 10k 10meg",
        f"wrdata model_ac_out.txt {outputs}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def deck_body(path, fixture, values=None):
    """Lines of a deck after its title, fixture and values swapped in.

    Relative includes are made absolute against benches/, since the deck
    runs in its own folder, chain.spice becomes the named fixture, and
    every name in values must be a .param or .csparam of the deck.
    """
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()[1:]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") \
            from None
    pending = dict(values or {})
    body = []
    swapped = False
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        match = INCLUDE.match(line)
        if match:
            name = match.group(1)
            if name == "chain.spice":
                name = fixture
                swapped = True
            target = Path(name)
            if not target.is_absolute():
                target = BENCHES / target
            line = f".include {target}"
        match = PARAMETERS.match(line)
        if match:
            pairs = [(key, f"{pending.pop(key):.12g}" if key in pending
                      else value)
                     for key, value in ASSIGNMENT.findall(match.group(2))]
            line = match.group(1) + " " + " ".join(f"{key}={value}"
                                                   for key, value in pairs)
        body.append(line)
    if not swapped:
        raise MeasureError(f"{path} does not include chain.spice, so the "
                           "fixture cannot take its place")
    if pending:
        raise MeasureError(f"{path}: no parameter "
                           f"{', '.join(sorted(pending))} to set")
    return body


def thd_body(fixture):
    """The thd bench after its title, with the named chain fixture."""
    return deck_body(BENCHES / "thd.sp", fixture)


def thd_deck(title, header, netlist, fixture, cards=(), osdi=()):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    if osdi:
        lines += [".control"] + [f"pre_osdi {path}" for path in osdi] \
                 + [".endc"]
    lines += list(cards)
    lines += thd_body(fixture)
    lines += [".control", 'echo "pick_f3db = $&code_f3db"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------
# simulation
# ---------------------------------------------------------------------

def simulate(folder, deck_name, text):
    """Run ngspice on a deck in folder; (log text, CPU seconds)."""
    deck = folder / deck_name
    deck.write_text(text, encoding="utf-8")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = run_ngspice(deck)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime
                                                 - before.ru_stime)
    return output, cpu


def read_pick(output, deck):
    """(code, cut-off in Hz) that the trim search of a THD deck picked."""
    codes = CODE.findall(output)
    picks = PICK.findall(output)
    if len(codes) != 1 or len(picks) != 1:
        raise MeasureError(f"{deck}: the trim search printed {len(codes)} "
                           f"codes and {len(picks)} cut-offs, not one each")
    try:
        code, cutoff = float(codes[0]), float(picks[0])
    except ValueError:
        raise MeasureError(f"{deck}: cut-off '{picks[0]}' is not a number") \
            from None
    if code not in range(8) or not cutoff > 0:
        raise MeasureError(f"{deck}: trim search ended at code {code:g}, "
                           f"cut-off {cutoff:g} Hz")
    return int(code), cutoff


def held_thd(path, start, period, count, tone):
    record = read_wrdata(path)
    samples = take_samples(record.scale, record.column(0), start, period,
                           count)
    return thd_db(samples, period, tone)


# ---------------------------------------------------------------------
# fit
# ---------------------------------------------------------------------

def columns(record, count, path):
    if record.count != count:
        raise MeasureError(f"{path}: {record.count} value columns where "
                           f"{count} were written")
    return record.values


def fit_blocks(folder, devices):
    """Model parameters and printed figures from the sweep records."""
    transfer_path = folder / "model_transfer.txt"
    probe_count = sum(1 + len(devices[cell][side])
                      for cell in CELLS for side in "pn")
    transfer = read_wrdata(transfer_path)
    values = columns(transfer, 2 * len(CELLS) + 6 + probe_count,
                     transfer_path)
    vin = transfer.scale
    zero = int(np.argmin(np.abs(vin)))
    if abs(vin[zero]) > 1e-9:
        raise MeasureError(f"{transfer_path}: no point at zero input")

    output = read_wrdata(folder / "model_output.txt")
    output_values = columns(output, 2 * len(CELLS),
                            folder / "model_output.txt")
    load = read_wrdata(folder / "model_load.txt")
    load_values = columns(load, 2, folder / "model_load.txt")
    ac_in = read_wrdata(folder / "model_ac_in.txt")
    ac_in_values = columns(ac_in, 2 * (3 * len(CELLS) + 1),
                           folder / "model_ac_in.txt")
    ac_out = read_wrdata(folder / "model_ac_out.txt")
    ac_out_values = columns(ac_out, 4 * len(CELLS),
                            folder / "model_ac_out.txt")

    def complex_at(table, index):
        return table[:, 2 * index] + 1j * table[:, 2 * index + 1]

    follower_base = 2 * len(CELLS)
    vcm = values[zero, follower_base + 4]
    avdd = values[zero, follower_base + 5]
    figures = {"vcm_v": vcm}
    cards = {}

    probe = follower_base + 6
    for number, cell in enumerate(CELLS):
        current = values[:, 2 * number] - values[:, 2 * number + 1]
        gm, c3, c5 = fit.odd_polynomial(vin, current)

        # alpha-power exponent of the input device, side p, at the
        # gate levels the sweep gives it
        side_vsg = values[:, follower_base + 5] - values[:, probe]
        count = len(devices[cell]["p"])
        side_current = np.abs(values[:, probe + 1:probe + 1 + count]).sum(1)
        probe += 2 + count + len(devices[cell]["n"])
        order = np.argsort(side_vsg)
        n, vt = fit.alpha_power(side_vsg[order], side_current[order])
        attenuation = -fit.slope(vin / 2, side_vsg)
        overdrive = side_vsg[zero] - vt
        if overdrive <= 0:
            raise MeasureError(f"{cell}: fitted threshold {vt:.3f} V lies "
                               f"above the gate drive {side_vsg[zero]:.3f} V")
        x = attenuation * SIDE_SWING / overdrive

        # outputs and inputs
        # each side sees half of vod, so the cubic of one side is four
        # times that of the differential fit
        go, c3_out, _ = fit.odd_polynomial(
            output.scale, output_values[:, 2 * number + 1]
            - output_values[:, 2 * number])
        go3 = 4 * go * c3_out
        freq = ac_in.scale
        gm_ac = complex_at(ac_in_values, 2 * number) \
            - complex_at(ac_in_values, 2 * number + 1)
        fpole = fit.single_pole(freq, gm_ac)
        band = (freq >= 50e3) & (freq <= 2e6)
        y_in = -complex_at(ac_in_values, 2 * len(CELLS) + number) / 0.5
        cin = fit.capacitance(freq[band], y_in[band])
        y_out = -(complex_at(ac_out_values, 2 * number)
                  - complex_at(ac_out_values, 2 * number + 1))
        cout = fit.capacitance(ac_out.scale[band], y_out[band])

        figures.update({
            f"{cell}_n": n,
            f"{cell}_vov_v": overdrive,
            f"{cell}_attenuation": attenuation,
            f"{cell}_dev_law_pct": 100 * fit.law_deviation(n, x),
            f"{cell}_gm_us": gm * 1e6,
            f"{cell}_c3": c3,
            f"{cell}_c5": c5,
            f"{cell}_dev_fit_pct":
                100 * fit.polynomial_deviation(c3, c5, DEVIATION_INPUT),
            f"{cell}_go_us": go * 1e6,
            f"{cell}_go3_us": go3 * 1e6,
            f"{cell}_pole_mhz": fpole / 1e6,
            f"{cell}_cout_ff": cout * 1e15,
            f"{cell}_cin_ff": cin * 1e15,
        })
        cards[cell] = (f".model {cell}_model gm_fit gm={gm:.6e} c3={c3:.6e} "
                       f"c5={c5:.6e} fpole={fpole:.6e} go={go:.6e} go3={go3:.6e} "
                       f"cout={cout:.6e} cin={cin:.6e}")

    # follower, each side about vcm
    series = []
    for column, level in ((follower_base, follower_base + 2),
                          (follower_base + 1, follower_base + 3)):
        u = values[:, level] - values[:, follower_base + 4]
        order = np.argsort(u)
        out = values[:, column] - values[:, follower_base + 4]
        series.append(fit.power_series(u[order], out[order], 3))
    a0, a1, a2, a3 = np.mean(series, axis=0)
    rout = fit.slope(load.scale, load_values[:, 0])
    if rout <= 0:
        raise MeasureError(f"follower output resistance {rout:g} Ohm is not "
                           "positive")
    y_buf = -complex_at(ac_in_values, 3 * len(CELLS)) / 0.5
    cin_buf = fit.capacitance(ac_in.scale[band], y_buf[band])
    figures.update({
        "follower_a0_v": a0,
        "follower_a1": a1,
        "follower_a2": a2,
        "follower_a3": a3,
        "follower_rout_kohm": rout / 1e3,
        "follower_cin_ff": cin_buf * 1e15,
        "avdd_v": avdd,
    })
    cards["follower"] = (f".model follower_model follower_fit a0={a0:.6e} "
                         f"a1={a1:.6e} a2={a2:.6e} a3={a3:.6e} "
                         f"rout={rout:.6e} cin={cin_buf:.6e}")
    cards["vcm"] = f".model vcm_model vcm_fit level={vcm:.6e}"
    return figures, [cards[key] for key in (*CELLS, "follower", "vcm")]


def compiled(folder):
    """Paths of the compiled modules; fails on one not built."""
    paths = [Path(folder).resolve() / f"{module}.osdi" for module in MODULES]
    for path in paths:
        if not path.is_file():
            raise MeasureError(f"{path}: not built (make model)")
    return paths


def fit_model(header, netlist, folder):
    """Block sweeps at one corner and the fit: (figures, .model cards)."""
    for path in (netlist, header):
        if not Path(path).is_file():
            raise MeasureError(f"{path}: no such file")
    cells = read_cells(Path(netlist).read_text(encoding="utf-8",
                                               errors="replace"))
    devices = {cell: input_devices(cells, cell) for cell in CELLS}
    sweeps = "\n".join([
        "* model_sweeps: block sweeps for the fit",
        f".include {header}",
        f".include {netlist}",
        f".include {BENCHES / 'model_sweeps.sp'}",
        "",
    ]) + sweep_control(devices)
    simulate(Path(folder), "model_sweeps.sp", sweeps)
    return fit_blocks(Path(folder), devices)


# ---------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.bench",
        description="Fit the behavioural model from block sweeps at one "
                    "corner, run its filter and the transistor filter "
                    "through the thd bench, and print the fitted figures "
                    "and the THD error.")
    parser.add_argument("--netlist", required=True,
                        help="cells to simulate ($SIGNOFF_NETLIST)")
    parser.add_argument("--header", required=True,
                        help="models and corner ($SIGNOFF_HEADER)")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--osdi", required=True,
                        help="folder of the compiled modules")
    parser.add_argument("--start", type=float, required=True,
                        help="first sample instant of the THD record, s")
    parser.add_argument("--period", type=float, required=True,
                        help="sample period, s")
    parser.add_argument("--count", type=int, required=True,
                        help="number of samples")
    parser.add_argument("--tone", type=float, required=True,
                        help="fundamental frequency, Hz")
    args = parser.parse_args(argv)

    netlist = Path(args.netlist).resolve()
    header = Path(args.header).resolve()
    folder = Path(args.dir)
    osdi = compiled(args.osdi)
    figures, cards = fit_model(header, netlist, folder)

    # behavioural filter, then the transistors
    timing = (args.start, args.period, args.count, args.tone)
    model_deck = thd_deck("model_thd: behavioural filter, thd bench body",
                          header, netlist, "model_chain.spice", cards, osdi)
    record = folder / "thd.txt"
    record.unlink(missing_ok=True)
    output, model_cpu = simulate(folder, "model_thd.sp", model_deck)
    model_code, model_cut = read_pick(output, "model_thd.sp")
    (folder / "model_thd_record.txt").unlink(missing_ok=True)
    record.rename(folder / "model_thd_record.txt")
    thd_model = held_thd(folder / "model_thd_record.txt", *timing)

    record.unlink(missing_ok=True)
    chain_deck = thd_deck("transistor_thd: thd bench", header, netlist,
                          "chain.spice")
    output, chain_cpu = simulate(folder, "transistor_thd.sp", chain_deck)
    chain_code, chain_cut = read_pick(output, "transistor_thd.sp")
    thd_chain = held_thd(record, *timing)

    figures.update({
        "code_model": model_code,
        "code_transistor": chain_code,
        "f3db_model_khz": model_cut / 1e3,
        "f3db_transistor_khz": chain_cut / 1e3,
        "thd_model_db": thd_model,
        "thd_transistor_db": thd_chain,
        "thd_error_db": fit.error_db(thd_model, thd_chain),
        "cpu_model_s": model_cpu,
        "cpu_transistor_s": chain_cpu,
    })
    for name, value in figures.items():
        print_figure(name, value)


if __name__ == "__main__":
    raise SystemExit(run(main, "model.bench"))

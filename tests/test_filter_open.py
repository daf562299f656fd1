# ---------------------------------------------------------------------
# test_filter_open.py  testbench top against the product top cell
# ---------------------------------------------------------------------
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# testbench pins that the product top cell joins
JOINED = {"cmo1": "cm1", "cmi1": "cm1", "cmo2": "cm2", "cmi2": "cm2",
          "vddbias": "avdd", "vddref": "avdd"}


def body(path, name):
    """Instance lines of one subcircuit, without comments."""
    lines, inside = [], False
    for line in path.read_text().splitlines():
        text = line.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        words = text.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
            ports = words[2:]
            continue
        if inside and words[0].lower() == ".ends":
            return ports, lines
        if inside:
            lines.append(words)
    raise AssertionError(f"{path.name}: no subcircuit {name}")


def joined(lines):
    return sorted(tuple(JOINED.get(word, word) for word in words)
                  for words in lines)


def test_same_blocks_and_nets():
    _, product = body(ROOT / "cells" / "clarion_biquad.spice",
                      "clarion_biquad")
    _, bench = body(ROOT / "benches" / "filter_open.spice", "filter_open")
    assert joined(bench) == joined(product)


def test_a_changed_net_is_seen(tmp_path):
    # a copy with one wire load moved must not match
    text = (ROOT / "benches" / "filter_open.spice").read_text()
    moved = tmp_path / "filter_open.spice"
    moved.write_text(text.replace("Cwn2n n2n avss 40f", "Cwn2n n2p avss 40f"))
    _, product = body(ROOT / "cells" / "clarion_biquad.spice",
                      "clarion_biquad")
    _, bench = body(moved, "filter_open")
    assert joined(bench) != joined(product)


def test_missing_subcircuit_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(AssertionError):
        body(empty, "filter_open")

# ----------------------------------------------------------------------------
# test_cells.py  Sizes of the hand-written cells on the drawing grid
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from frisk import netlist

CELLS = sorted((Path(__file__).resolve().parent.parent / "cells").glob("*.spice"))
SIZE = re.compile(r"\b(w|l)=([0-9.]+)u\b", re.IGNORECASE)
FINGERS = re.compile(r"\bng=(\d+)\b", re.IGNORECASE)


def off_grid(text):
    """Sizes off the 5 nm grid, and MOS fingers under 0.3 um off the 10 nm grid."""
    found = []
    for card in netlist.cards(text):
        sizes = {key.lower(): float(value) for key, value in SIZE.findall(card)}
        for key, value in sizes.items():
            if round(value * 1000) % 5 or abs(value * 1000 - round(value * 1000)) > 1e-6:
                found.append(f"{card.split()[0]} {key}={value}u")
        fingers = FINGERS.search(card)
        if "_nmos" in card.lower() or "_pmos" in card.lower():
            finger = sizes.get("w", 0) / int(fingers.group(1)) if fingers else sizes.get("w", 0)
            nanometres = finger * 1000
            if finger < 0.3 and (abs(nanometres - round(nanometres)) > 1e-6 or round(nanometres) % 10):
                found.append(f"{card.split()[0]} finger {finger:g}u")
    return found


@pytest.mark.parametrize("path", CELLS, ids=[path.stem for path in CELLS])
def test_every_size_on_the_grid(path):
    assert off_grid(path.read_text()) == []


def test_off_grid_sizes_are_found():
    text = "XC1 a b cap_cmim w=1.769u l=1.77u\nXM1 d g s b sg13_hv_nmos w=0.35u l=0.45u ng=2\n"
    assert off_grid(text) == ["XC1 w=1.769u", "XM1 finger 0.175u"]

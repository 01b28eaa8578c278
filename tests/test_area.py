"""The cap_cmim area of the whole filter, counted from its netlists through the hierarchy.

The integrating capacitors of 36 units per integrator, the OTAs' Miller and common-mode capacitors and any
other MIM of the filter must leave room in 0.55 mm2 for the decoupling of the internal rail that comes
later. The count is of drawn MIM area (w x l x m), the same for the schematic and the drawn resonator.
"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests")]

from risbi import spice, testbench  # noqa: E402
from test_cells import cards  # noqa: E402

AREA_LIMIT_MM2 = 0.55
TOP = "risbi"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def subcircuits(text):
    """Each subcircuit's instances as (name of the cell or model, parameters)."""
    cells, current = {}, None
    for card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = cells.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            current.append((positional[-1].lower(), parameters))
    return cells


def cmim_area_m2(cells, cell):
    """Drawn cap_cmim area of one instance of cell, with everything below it."""
    area = 0.0
    for name, parameters in cells[cell]:
        count = number(parameters.get("m", "1"))
        if name == "cap_cmim":
            area += number(parameters["w"]) * number(parameters["l"]) * count
        elif name in cells:
            area += cmim_area_m2(cells, name) * count
    return area


def filter_text():
    return spice.cells_text(testbench.netlists()) + (ROOT / "spice" / "risbi.spice").read_text()


def test_counter_on_a_made_up_hierarchy():
    text = """.subckt leaf a b
XC1 a b cap_cmim w=10e-6 l=20e-6 m=2
.ends
.subckt top a b
x1 a b leaf m=3
x2 a b leaf
XC9 a b cap_cmim w=5u l=5u m=1
.ends
"""
    assert cmim_area_m2(subcircuits(text), "top") == pytest.approx((4 * 400 + 25) * 1e-12)


def test_filter_cmim_area_within_limit():
    for path in testbench.netlists():
        assert path.exists(), f"{path} is missing: run make netlist first"
    cells = subcircuits(filter_text())
    assert TOP in cells and "resonator" in cells
    area_mm2 = cmim_area_m2(cells, TOP) * 1e6
    print(f"cap_cmim area of the whole filter: {area_mm2:.4f} mm2 (limit {AREA_LIMIT_MM2} mm2)")
    assert area_mm2 > 0.3, "the count found fewer capacitors than the integrators alone hold"
    assert area_mm2 <= AREA_LIMIT_MM2

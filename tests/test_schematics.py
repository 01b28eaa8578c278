import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "cells"))
from make_devices import CELLS, NETLISTS, devices, expected  # noqa: E402


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_matches_device_list(cell):
    path = NETLISTS / f"{cell}.spice"
    assert path.exists(), f"{path} is missing: run make netlist first"
    assert devices(path.read_text()) == expected(cell)


# Synthetic netlist in the shape xschem writes for a top cell with one subcircuit below it
REFERENCE = """** sch_path: /tmp/top.sch
**.subckt top a b vss
*.iopin a
XM1 a g b vss sg13_hv_nmos w=2u l=6.15u ng=1 m=1
XM2 b g a vss sg13_hv_nmos w=2u l=6.15u ng=1 m=1
XR1 a n vss rppd w=1e-6 l=40e-6 m=1 b=0
x1 a b vss sub
**.ends

.subckt sub p q vss
XM9 p q vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
.end
"""

# Same circuit with the lines, the parameters and a continuation in another order
SHUFFLED = """** sch_path: /tmp/top.sch
**.subckt top a b vss
x1 a b vss sub
XR1 a n vss rppd l=40e-6
+ b=0 m=1 w=1e-6
XM2 b g a vss sg13_hv_nmos ng=1 m=1 w=2u l=6.15u
XM1 a g b vss sg13_hv_nmos m=1 l=6.15u w=2u ng=1
**.ends

.subckt sub p q vss
XM9 p q vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
.end
"""


def test_listing_keeps_the_top_cell_only():
    assert devices(REFERENCE) == [
        "XM1 sg13_hv_nmos (a g b vss) l=6.15u m=1 ng=1 w=2u",
        "XM2 sg13_hv_nmos (b g a vss) l=6.15u m=1 ng=1 w=2u",
        "XR1 rppd (a n vss) b=0 l=40e-6 m=1 w=1e-6",
        "x1 sub (a b vss)",
    ]


def test_order_of_lines_and_parameters_is_ignored():
    assert devices(SHUFFLED) == devices(REFERENCE)


# The swap makes XM1 read like XM2, so a check that lost the pin positions would miss it
@pytest.mark.parametrize("change", [("XM1 a g b vss", "XM1 b g a vss"), ("XM1 a g b vss sg13_hv_nmos w=2u", "XM1 a g b vss sg13_hv_nmos w=2.2u")],
                         ids=["swapped_pin", "changed_size"])
@pytest.mark.parametrize("changed_side", ["netlist", "listing"])
def test_changed_device_is_noticed(change, changed_side):
    changed = REFERENCE.replace(*change)
    assert changed != REFERENCE
    netlist, listing = (changed, REFERENCE) if changed_side == "netlist" else (REFERENCE, changed)
    found, wanted = devices(netlist), devices(listing)
    assert found != wanted
    assert [line.split()[0] for line in set(found) - set(wanted)] == ["XM1"]
    assert [line.split()[0] for line in set(wanted) - set(found)] == ["XM1"]

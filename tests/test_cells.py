import re
from pathlib import Path

import pytest

from risbi.spice import value
from risbi.testbench import CELLS, ROOT

NETLISTS = ROOT / "build" / "netlist"

# Valid range of the hv MOS model, in metres (header of sg13g2_moshv_parm.lib)
L_MIN = {"sg13_hv_nmos": 0.45e-6, "sg13_hv_pmos": 0.40e-6}
L_MAX = 10e-6
W_MIN = 0.3e-6
W_MAX = 10e-6
SLACK = 1e-12

def cards(text):
    """Netlist lines with their continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    return joined


def out_of_range(text):
    """Each hv MOS instance outside the model's range, as (instance, reason)."""
    found = []
    for card in cards(text):
        words = card.split()
        models = [word.lower() for word in words if "=" not in word and word.lower() in L_MIN]
        if not words[0].lower().startswith("x") or not models:
            continue
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        length = value(parameters["l"])
        fingers = value(parameters.get("ng", "1"))
        width = value(parameters["w"]) / fingers
        if not L_MIN[models[0]] - SLACK <= length <= L_MAX + SLACK:
            found.append((words[0], f"L = {length * 1e6:.3g} um"))
        if not W_MIN - SLACK <= width <= W_MAX + SLACK:
            found.append((words[0], f"W per finger = {width * 1e6:.3g} um"))
    return found


@pytest.mark.parametrize("cell", CELLS)
def test_devices_in_model_range(cell):
    path = NETLISTS / f"{cell}.spice"
    assert path.exists(), f"{path} is missing: run make netlist first"
    text = path.read_text()
    assert "sg13_hv_" in text, f"{path} holds no hv MOS device"
    assert out_of_range(text) == []


def test_checker_finds_devices_out_of_range(tmp_path):
    path = tmp_path / "synthetic.spice"
    path.write_text("\n".join([
        "** synthetic cell",
        ".subckt synthetic a b vss vdd",
        "XM1 a b vss vss sg13_hv_nmos w=1u l=10u ng=1 m=1",
        "XM2 a b vdd vdd sg13_hv_pmos w=20u l=0.4u ng=2 m=1",
        "XM3 a b vss vss sg13_hv_nmos w=1u l=15.6u ng=1 m=1",
        "XM4 a b vdd vdd sg13_hv_pmos w=18u",
        "+ l=2u ng=1 m=1",
        "XM5 a b vss vss sg13_hv_nmos w=0.5u l=0.4u ng=1 m=1",
        "XM6 a b vss vss sg13_hv_nmos w=0.9u l=1u ng=4 m=1",
        ".ends",
    ]) + "\n")
    assert out_of_range(path.read_text()) == [
        ("XM3", "L = 15.6 um"),
        ("XM4", "W per finger = 18 um"),
        ("XM5", "L = 0.4 um"),
        ("XM6", "W per finger = 0.225 um"),
    ]

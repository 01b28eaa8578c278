#!/usr/bin/env python3
"""Noise bench: code search, then output noise from 95 to 105 kHz by .noise, an estimate."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from risbi import measure, spice, testbench  # noqa: E402
from risbi.testbench import figure  # noqa: E402

BAND_HZ = testbench.NOISE_BAND_HZ

# Shares of the noise summary: every rppd's total, the channel thermal noise (idid) of every MOS
# resistor device, and every OTA device's total. ngspice names some flicker terms twice, so the rppd's
# thermal and flicker parts can't be told apart, but flicker is negligible at 100 kHz.
GROUPS = {
    "rppd": re.compile(r"^onoise_n\.xdut\..*\.nr1$"),
    "mrc_thermal": re.compile(r"^onoise_n\.xdut\.(xres\d\.x[34]|xrin|xrd1|xr21|xr12|xr32|xr23|xrd3)\.xm\d[a-d]?"
                              r"\.nsg13_hv_nmos_idid$"),
    "ota": re.compile(r"^onoise_n\.xdut\.xres\d\.x[12]\.xm\d+\.nsg13_hv_[np]mos$"),
}


# The drawn resonator is one flat subcircuit, so its devices are told apart by their gates there: MOS on vc1
# or vc2 belong to its MOS resistors, those on rst or rstb are the reset switches, and the rest its OTAs.
FLAT_DEVICE = re.compile(r"^onoise_n\.xdut\.xres\d\.(x\d+)\.nsg13_hv_[np]mos(_idid)?$")


def flat_resonator_groups(text):
    """Group of each MOS of a flat resonator subcircuit; empty for the hierarchical schematic."""
    groups = {}
    inside = False
    for line in text.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1:2] == ["resonator"]
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and len(words) > 5 and words[5].startswith("sg13_hv_"):
            gate = words[2]
            if gate in ("vc1", "vc2"):
                groups[words[0]] = "mrc_thermal"
            elif gate not in ("rst", "rstb"):
                groups[words[0]] = "ota"
    return groups


def netlist_text():
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "".join(path.read_text() for path in testbench.netlists())


def in_group(vector, name, flat):
    if GROUPS[name].match(vector):
        return True
    device = FLAT_DEVICE.match(vector)
    if not device or flat.get(device[1]) != name:
        return False
    return (device[2] is not None) == (name == "mrc_thermal")


def group_noise(density, name, flat):
    members = [vector for vector in density.names() if in_group(vector.lower(), name, flat)]
    if not members:
        raise RuntimeError(f"the noise summary has no {name} device, so the bench can't show its noise")
    power = sum(np.abs(density[vector].real) ** 2 for vector in members)
    return measure.integrate_noise(density.scale.real, np.sqrt(power), *BAND_HZ), len(members)


def main():
    folder = testbench.run_folder("noise")
    chosen = testbench.search(folder)

    # The summary point gives every device's share.
    density = testbench.noise_run(chosen.code, folder)
    total = measure.integrate_noise(density.scale.real, density["onoise_spectrum"].real, *BAND_HZ)
    parts = {}
    flat = flat_resonator_groups(netlist_text())
    for name in GROUPS:
        parts[name], count = group_noise(density, name, flat)
        if parts[name] <= 0:
            raise RuntimeError(f"the {count} {name} devices make no noise in .noise, so the total can't be trusted")

    # Print only once every share is known, so that a failed bench leaves no figure behind.
    figure("code", chosen.code)
    figure("vn_uvrms", total * 1e6)
    for name, part in parts.items():
        figure(f"{name}_uvrms", part * 1e6)
    figure("idd_op_ua", chosen.idd_a * 1e6)
    figure("retried_runs", spice.retried_count())


if __name__ == "__main__":
    main()

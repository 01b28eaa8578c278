#!/usr/bin/env python3
"""Stress bench: every MOS of the whole filter against the kit's 3.3 V rating, with en low and high."""

import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from risbi import raw, spice, stress, testbench  # noqa: E402
from risbi.testbench import figure  # noqa: E402

RATING_V = 3.3
CODES = (0, 63)
OFF_S = 300e-6
ON_S = 200e-6
ENABLE_S = 1e-6


def states(code):
    """Deck lines for power-down and for the settled, enabled filter at one code."""
    # Power-down keeps en low past the end of the record. Nodes that only leakage holds settle slowly, so
    # the record is long and has no shunt, which would pull them.
    # The step limit is given, since the default that a late tstart sets (0.1 us) stopped at fast on the en
    # edge with "timestep too small".
    yield "off", [*testbench.harness(code, enable_at=2 * OFF_S), f".tran 1u {OFF_S:g} {OFF_S - 5e-6:g} 1u"]
    yield "on", [*testbench.harness(code, enable_at=ENABLE_S, tone=True), testbench.SHUNT,
                 f".tran 0.5u {ON_S:g} {ON_S - 5e-6:g} 0.5u"]


def final_voltages(path):
    record = raw.read(path, "transient")
    return {name.lower(): float(record[name][-1].real) for name in record.names() if name.lower() != "time"}


def main():
    folder = testbench.run_folder("stress")
    worst = {"off": {}, "on": {}}
    count = None

    for code in CODES:
        for state, body in states(code):
            name = f"{state}_{code:02d}"
            text = testbench.deck(f"RISBI stress, en {state}, code {code}", [*body, ".save all"])
            log, path = spice.run(text, folder, name)
            testbench.check_operating_point(log, f"the {state} run at code {code}")
            devices = stress.flatten(stress.logical_lines(folder / f"{name}.sp"))
            if not devices:
                raise RuntimeError("the flattened deck holds no MOS, so nothing was checked")
            if count is not None and len(devices) != count:
                raise RuntimeError(f"{len(devices)} MOS at code {code} against {count} before")
            count = len(devices)

            # a device counts once for each state, at its worse code
            for each in stress.stresses(devices, final_voltages(path)):
                kept = worst[state].get(each.device.name)
                if kept is None or each.worst > kept[1].worst:
                    worst[state][each.device.name] = (code, each)

    with open(folder / "stress.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["state", "code", "device", "model", "vgs_v", "vgd_v", "vds_v"])
        for state in worst:
            for code, each in sorted(worst[state].values(), key=lambda pair: -pair[1].worst):
                if each.worst > RATING_V:
                    writer.writerow([state, code, each.device.name, each.device.model,
                                     f"{each.vgs:.4f}", f"{each.vgd:.4f}", f"{each.vds:.4f}"])

    figure("mos_count", count)
    for state in worst:
        listed = stress.over([each for _, each in worst[state].values()], RATING_V)
        figure(f"{state}_over_count", len(listed))
        figure(f"{state}_worst_v", max(each.worst for _, each in worst[state].values()))
    figure("retried_runs", spice.retried_count())
    print(f"devices over {RATING_V} V, with their code and largest voltage, in {folder / 'stress.csv'}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Stress bench: every MOS of the whole filter against the kit's 3.3 V rating, over standby, both en edges
and the settled filter."""

import csv
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from risbi import raw, spice, stress, testbench  # noqa: E402
from risbi.testbench import figure  # noqa: E402

CODES = (0, 63)

# en rises at ENABLE_S and falls at DISABLE_S, each over the harness's edge, and the tone starts with en
ENABLE_S = 10e-6
SETTLED_S = 50e-6
DISABLE_S = 120e-6
STOP_S = 150e-6
STEP_S = 0.5e-6

# The enable edge runs until the filter is out of reset and biased, the disable edge to the end of the record
WINDOWS = dict(zip(stress.STATES, [(0.0, ENABLE_S), (ENABLE_S, SETTLED_S), (SETTLED_S, DISABLE_S),
                                   (DISABLE_S, STOP_S)]))


def harness(code):
    """The testbench harness with en pulsed high from ENABLE_S to DISABLE_S and the tone from ENABLE_S."""
    edge = testbench.EDGE_S
    pulse = (f"ven ens 0 pwl(0 0 {ENABLE_S:g} 0 {ENABLE_S + edge:g} {{pin_v}} {DISABLE_S:g} {{pin_v}} "
             f"{DISABLE_S + edge:g} 0)")
    result = []
    for line in testbench.harness(code, enable_at=ENABLE_S, tone=True):
        if line.startswith("ven "):
            line = pulse
        elif line.startswith(("vinp ", "vinn ")):
            line = line.replace(f" {testbench.TONE_HZ:g})", f" {testbench.TONE_HZ:g} {ENABLE_S:g})")
        result.append(line)
    if result.count(pulse) != 1 or sum(line.endswith(f" {ENABLE_S:g})") for line in result) != 2:
        raise RuntimeError("the harness's en and tone sources are not where they were")
    return result


def main():
    folder = testbench.run_folder("stress")
    worst = {}
    count = None

    for code in CODES:
        body = harness(code)
        title = f"RISBI stress over standby, enable and disable, code {code}"
        # Standby starts from Newton's power-down state. At typical Newton found none with no shunt or with
        # 1 Pohm, so the run carries the 1 Tohm shunt of the other whole-filter runs, and nodes that only leakage
        # holds take their level from it. The run keeps Sparse 1.3: with KLU it stopped 52 ns into the en edge
        # at typical (doc/failures.rst).
        analysis = [testbench.SHUNT, f".tran {STEP_S:g} {STOP_S:g} 0 {STEP_S:g}"]
        devices = stress.flatten(stress.text_lines(testbench.deck(title, [*body, *analysis]), folder))
        if not devices:
            raise RuntimeError("the deck holds no MOS, so nothing was checked")
        if count is not None and len(devices) != count:
            raise RuntimeError(f"{len(devices)} MOS at code {code} against {count} before")
        count = len(devices)

        # every node that a device touches, and nothing else
        saved = [f"v({node})" for node in stress.nodes(devices)]
        saves = [".save " + " ".join(saved[index:index + 10]) for index in range(0, len(saved), 10)]
        text = testbench.deck(title, [*body, *saves, *analysis])

        # A stop here is a fault of the circuit or the deck, so no retry moves the time grid.
        log, path = spice.run(text, folder, f"stress_{code:02d}", retry=False)
        testbench.check_operating_point(log, f"the standby state at code {code}")
        record = raw.read(path, "transient")
        values = {each.lower(): record[each].real for each in record.names()}
        time = record.scale.real
        check_reset(time, values, code)

        for state, (start, stop) in WINDOWS.items():
            for peak in stress.peaks(devices, time, values, start, stop):
                key = (state, peak.kind, peak.device.name)
                if key not in worst or abs(peak.volts) > abs(worst[key][1].volts):
                    worst[key] = (code, peak)

    listed = sorted((key for key, (_, peak) in worst.items() if stress.exceeds(peak.volts)),
                    key=lambda key: (stress.STATES.index(key[0]), -abs(worst[key][1].volts), key[2], key[1]))
    with open(folder / "stress.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["state", "kind", "device", "model", "code", "time_us", "volts"])
        for key in listed:
            code, peak = worst[key]
            writer.writerow([*key[:2], peak.device.name, peak.device.model, code, f"{peak.time * 1e6:.3f}",
                             f"{peak.volts:.4f}"])

    figure("mos_count", count)
    for group, states in stress.GROUPS.items():
        devices = {key[2] for key in listed if key[0] in states}
        figure(f"{group}_over_count", len(devices))
        figure(f"{group}_worst_v", max(abs(peak.volts) for (state, _, _), (_, peak) in worst.items()
                                       if state in states))
    for state in stress.STATES:
        figure(f"{stress.figure_name(state)}_over_count", len({key[2] for key in listed if key[0] == state}))
    for kind in stress.KINDS:
        figure(f"{stress.figure_name(kind)}_over_count", len({key[2] for key in listed if key[1] == kind}))
    figure("ngspice_cpu_s", sum(resource.getrusage(resource.RUSAGE_CHILDREN)[:2]))
    figure("retried_runs", spice.retried_count())

    print(f"\n{'devices over':<14}" + "".join(f"{kind:>14}" for kind in stress.KINDS))
    for state in stress.STATES:
        print(f"{state:<14}" + "".join(f"{sum(1 for key in listed if key[:2] == (state, kind)):>14}"
                                       for kind in stress.KINDS))
    print(f"devices over {stress.RATING_V} V, each with its state, kind, code and largest voltage, in "
          f"{folder / 'stress.csv'}")


def check_reset(time, values, code):
    """The filter must leave reset within the enable edge, or the settled window is no settled state."""
    rstb, supply = values["v(xdut.rstb)"], values["v(vdd)"]
    high = np.flatnonzero(rstb > supply / 2)
    released = time[high[0]] if high.size else np.inf
    if not ENABLE_S < released < SETTLED_S:
        raise RuntimeError(f"rstb rose at {released * 1e6:.1f} us at code {code}, outside the enable edge's "
                           f"{ENABLE_S * 1e6:g} to {SETTLED_S * 1e6:g} us")


if __name__ == "__main__":
    main()

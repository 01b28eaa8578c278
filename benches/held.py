#!/usr/bin/env python3
"""Held bench: trim at 27 C whatever the corner's temperature, then the same code at 0 and 70 C."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from risbi import spice, testbench  # noqa: E402
from risbi.testbench import figure  # noqa: E402

TRIM_C = 27.0
HELD_C = (0.0, 70.0)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle-each", action="store_true",
                        help="settle the filter again at 0 and 70 C rather than start from the 27 C state")
    options = parser.parse_args(arguments)
    folder = testbench.run_folder("held")
    given = os.environ.get("SIGNOFF_HEADER")

    testbench.at_temperature(TRIM_C, folder, given)
    chosen = testbench.search(folder)
    f0_hz = {TRIM_C: chosen.shape.f0_hz}

    # Newton at 0 and 70 C starts from the state settled at 27 C. At typical a settling run at each temperature
    # gave the same f0 to 1e-7 and doubled the bench's time.
    for celsius in HELD_C:
        place = folder / f"at_{celsius:g}c"
        testbench.at_temperature(celsius, place, given)
        if not options.settle_each:
            testbench.reuse_settled(folder, place)
        f0_hz[celsius] = testbench.ac_response(chosen.code, place).shape.f0_hz

    figure("code", chosen.code)
    for celsius, value in sorted(f0_hz.items()):
        figure(f"f0_{celsius:g}_khz", value / 1e3)
    figure("f0_least_khz", min(f0_hz.values()) / 1e3)
    figure("f0_largest_khz", max(f0_hz.values()) / 1e3)
    figure("retried_runs", spice.retried_count())


if __name__ == "__main__":
    main()

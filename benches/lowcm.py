#!/usr/bin/env python3
"""Low common-mode bench: trim with the input at vcm - 50 mV through 1 kohm, then the same code from a stiff source."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from risbi import spice, testbench  # noqa: E402
from risbi.testbench import figure  # noqa: E402


def main():
    folder = testbench.run_folder("lowcm")

    testbench.drive(testbench.LOW_CM_OFFSET_V, testbench.SOURCE_OHM)
    responses = {code: testbench.ac_response(code, folder) for code in (0, 63)}
    chosen = testbench.search(folder, responses=responses)

    # The stiff source starts Newton from the same settled state, in a folder of its own.
    stiff = folder / "stiff"
    testbench.reuse_settled(folder, stiff)
    testbench.drive(testbench.LOW_CM_OFFSET_V, testbench.STIFF_OHM)
    direct = testbench.ac_response(chosen.code, stiff)

    figure("code", chosen.code)
    figure("f0_khz", chosen.shape.f0_hz / 1e3)
    figure("bw_khz", chosen.shape.bw_hz / 1e3)
    figure("gain_db", chosen.shape.gain_db)
    figure("stiff_f0_khz", direct.shape.f0_hz / 1e3)
    figure("stiff_gain_db", direct.shape.gain_db)
    figure("vcm_v", chosen.vcm_v)
    figure("retried_runs", spice.retried_count())


if __name__ == "__main__":
    main()

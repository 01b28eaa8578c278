#!/usr/bin/env python3
"""Trim bench: the code that lands f0 nearest 100 kHz, and f0 at both ends and the middle of the code range."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from risbi import spice, testbench  # noqa: E402
from risbi.testbench import figure  # noqa: E402


def main():
    folder = testbench.run_folder("trim")

    # f0 rises with the code; from these three the search finds the best code in two or three more AC runs.
    responses = {code: testbench.ac_response(code, folder) for code in (0, 31, 63)}
    chosen = testbench.search(folder, responses=responses)

    figure("code", chosen.code)
    figure("f0_khz", chosen.shape.f0_hz / 1e3)
    figure("bw_khz", chosen.shape.bw_hz / 1e3)
    figure("gain_db", chosen.shape.gain_db)
    figure("peak_gain_db", chosen.shape.peak_gain_db)
    figure("f0_bottom_khz", responses[0].shape.f0_hz / 1e3)
    figure("f0_top_khz", responses[63].shape.f0_hz / 1e3)
    figure("f0_mid_khz", responses[31].shape.f0_hz / 1e3)
    figure("vc1_top_v", responses[63].vc1_v)
    figure("vc2_v", chosen.vc2_v)
    figure("vcm_v", chosen.vcm_v)
    figure("idd_op_ua", chosen.idd_a * 1e6)
    figure("retried_runs", spice.retried_count())


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Trim bench: AC response over all 64 tune codes, and the code that lands f0 nearest 100 kHz."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from risbi import measure, testbench  # noqa: E402
from risbi.testbench import figure  # noqa: E402


def main():
    folder = testbench.run_folder("trim")
    responses = {code: testbench.ac_response(code, folder) for code in range(64)}
    best = measure.best_code({code: response.shape.f0_hz for code, response in responses.items()})
    chosen = responses[best]

    figure("code", best)
    figure("f0_khz", chosen.shape.f0_hz / 1e3)
    figure("bw_khz", chosen.shape.bw_hz / 1e3)
    figure("gain_db", chosen.shape.gain_db)
    figure("peak_gain_db", chosen.shape.peak_gain_db)
    figure("f0_bottom_khz", responses[0].shape.f0_hz / 1e3)
    figure("f0_top_khz", responses[63].shape.f0_hz / 1e3)
    figure("vc1_top_v", responses[63].vc1_v)
    figure("vc2_v", chosen.vc2_v)
    figure("vcm_v", chosen.vcm_v)
    figure("idd_op_ua", chosen.idd_a * 1e6)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Phase bench: the output phase at 100 kHz at 30 and 300 mVpp, at the trimmed code."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from risbi import measure, model, spice, testbench  # noqa: E402
from risbi.testbench import figure  # noqa: E402

SMALL_VPP = 0.03
LARGE_VPP = 0.3

# At typical, 45 periods to settle and 5 to measure keep both phases and their change within 0.02 deg of a run
# of 60 and 10, at 30% less CPU. With 35 and 5 the change was 0.12 deg off.
SETTLE_PERIODS = 45
WINDOW_PERIODS = 5

# Time points at most 50 ns apart. Gear's frequency error moves both phases alike, by -0.57 deg at 50 ns
# against 25 ns at typical, and the change from 30 to 300 mVpp by 0.007, 0.005 and 0.006 deg at typical, slow
# and fast, in 40% of the time (runs at commit f88be87 with this step, against its CI run at 25 ns). At 100 ns
# the change was 0.09 and 0.12 deg off at typical and slow.
STEP_S = 50e-9


def main():
    folder = testbench.run_folder("phase")
    chosen = testbench.search(folder)
    tones = model.transistor_tones(folder, chosen.code, (SMALL_VPP, LARGE_VPP), SETTLE_PERIODS, WINDOW_PERIODS,
                                   processes=2, step_s=STEP_S)
    small, large = tones[SMALL_VPP].phase_deg, tones[LARGE_VPP].phase_deg

    figure("code", chosen.code)
    figure("phase_30_deg", small)
    figure("phase_300_deg", large)
    figure("change_deg", measure.wrap_deg(large - small))
    figure("retried_runs", spice.retried_count())


if __name__ == "__main__":
    main()

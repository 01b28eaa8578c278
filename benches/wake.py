#!/usr/bin/env python3
"""Wake bench: code search, then the whole filter from enable with the tone already on."""

import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from risbi import measure, raw, spice, testbench  # noqa: E402
from risbi.testbench import TONE_HZ, TONE_STEP_S, TONE_VPP, figure  # noqa: E402

ENABLE_S = 20e-6

# Time points at most 25 ns apart, the tone runs' step. Gear's damping lowers the tone gain as the step grows.
# At commit 8dd806d, 25 ns gave +1.0057 dB at slow (bench lowtone) and -0.9717 dB at fast (bench wake), where
# 100 ns had given +0.9916 and -0.9900 dB (CI run of 251982f, same circuit), and 12.5 ns gave -0.9715 dB at
# fast, 0.0002 dB from 25 ns.
STEP_S = TONE_STEP_S
WINDOW_PERIODS = 10

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "risbi.limits.toml"


def record_s():
    """Enable to the end of the record.

    The settled window starts at the loosest wake-up limit (600 us), so every wake-up within the limits is
    measured and a later one stops the bench. The envelope is flat to 0.01% from about 500 us at typical. On
    the 25 ns grid a whole wake run took about 10 min at each corner with seven runs side by side.
    """
    with open(LIMITS, "rb") as file:
        rows = tomllib.load(file).get("spec", [])
    limit_us = max(row["max"] for row in rows if row.get("figure") == "wake.wake_us")
    return limit_us * 1e-6 + WINDOW_PERIODS / TONE_HZ


def main(name="wake"):
    folder = testbench.run_folder(name)

    chosen = testbench.search(folder)
    stop = ENABLE_S + record_s()

    # Sparse 1.3, not KLU: KLU stopped on a 100 ns grid where pdctl's Schmitt trigger regenerates to release
    # rstb, in one mismatch sample, and Sparse runs that deck through.
    text = testbench.deck(f"RISBI wake-up at code {chosen.code}", [
        *testbench.harness(chosen.code, enable_at=ENABLE_S, tone=True),
        ".save v(outp) v(outn) v(en) v(xdut.rstb) i(vsup)",
        testbench.SHUNT,
        f".tran {STEP_S:g} {stop:g} 0 {STEP_S:g}",
    ])
    log, path = spice.run(text, folder, "wake", minutes=40)
    testbench.check_operating_point(log, "the start of the transient")
    record = raw.read(path, "transient")
    time = record.scale.real
    output = (record["v(outp)"] - record["v(outn)"]).real

    # settled window: the last whole periods of the record
    window_start = stop - WINDOW_PERIODS / TONE_HZ
    settled = measure.tone(time, output, TONE_HZ, window_start, stop)
    wake = measure.settling_time(time, output, TONE_HZ, ENABLE_S)
    thd = measure.thd_dbc(time, output, TONE_HZ, window_start, stop)
    idd = measure.average(time, -record["i(vsup)"].real, window_start, stop)

    figure("code", chosen.code)
    figure("wake_us", wake * 1e6)
    figure("tone_gain_db", measure.gain_db(settled.amplitude, TONE_VPP / 2))
    figure("thd_dbc", thd)
    figure("idd_ua", idd * 1e6)
    figure("retried_runs", spice.retried_count())
    print(f"{spice.corner().name}, code {chosen.code}: f0 {chosen.shape.f0_hz / 1e3:.2f} kHz, "
          f"bandwidth {chosen.shape.bw_hz / 1e3:.2f} kHz, peak gain {chosen.shape.peak_gain_db:.2f} dB, "
          f"wake-up {wake * 1e6:.0f} us, THD {thd:.1f} dBc; {testbench.resonator_netlist()}", flush=True)


if __name__ == "__main__":
    main()

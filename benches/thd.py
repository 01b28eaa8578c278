#!/usr/bin/env python3
"""THD bench: the model's THD and phase against amplitude and frequency, checked against two transistor tones."""

import csv
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from risbi import measure, model, spice, testbench  # noqa: E402
from risbi.testbench import figure  # noqa: E402

LIMIT_DBC = -46.0
LEVELS_VPP = (0.03, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.85, 1.0, 1.2, 1.4, 1.7, 2.0, 2.4, 2.8, 3.4, 4.0)
COMPRESSION_DB = 1.0
CHECK_VPP = (0.03, 0.3, 1.0)
SWEEP_VPP = 0.3
SWEEP_HZ = np.arange(90e3, 110.1e3, 2e3)
BISECTIONS = 4


def amplitude_sweep(folder, osdi, fit, code):
    """Tones from 30 mVpp to 4 Vpp, then bisections on a log scale for the level at the THD limit and for the
    level where the gain has fallen by 1 dB. Either is None where the sweep does not reach it."""
    results = [model.model_tone(folder, osdi, fit, code, level) for level in LEVELS_VPP]
    small_gain = results[0].gain_db

    def crossing(value, limit):
        above = next((index for index, result in enumerate(results) if value(result) > limit), None)
        if above is None:
            return None
        if above == 0:
            raise RuntimeError(f"the model is past the limit already at {LEVELS_VPP[0] * 1e3:g} mVpp")
        low, high = results[above - 1], results[above]
        for _ in range(BISECTIONS):
            middle = model.model_tone(folder, osdi, fit, code, math.sqrt(low.vin_vpp * high.vin_vpp))
            results.append(middle)
            low, high = (middle, high) if value(middle) <= limit else (low, middle)

        # the figure is close to linear in the level's logarithm over so short a step
        share = (limit - value(low)) / (value(high) - value(low))
        level = math.exp(math.log(low.vin_vpp) + share * (math.log(high.vin_vpp) - math.log(low.vin_vpp)))
        return level, low.gain_db + share * (high.gain_db - low.gain_db)

    distortion = crossing(lambda result: result.thd_dbc, LIMIT_DBC)
    compression = crossing(lambda result: small_gain - result.gain_db, COMPRESSION_DB)
    if compression is None:
        raise RuntimeError(f"the model's gain falls by less than {COMPRESSION_DB:g} dB up to {LEVELS_VPP[-1] * 1e3:g} mVpp")
    return sorted(results, key=lambda result: result.vin_vpp), distortion, compression


def output_noise(folder, code):
    density = testbench.noise_run(code, folder)
    return measure.integrate_noise(density.scale.real, density["onoise_spectrum"].real, *testbench.NOISE_BAND_HZ)


def write(path, header, rows):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(header)
        writer.writerows(rows)


def main():
    folder = testbench.run_folder("thd")

    fit, osdi = model.fitted(folder)
    _, transistor = model.trimmed_code(folder, osdi, fit)
    code = transistor.code

    sweep, distortion, compression = amplitude_sweep(folder, osdi, fit, code)
    tones = [model.model_tone(folder, osdi, fit, code, SWEEP_VPP, freq) for freq in SWEEP_HZ]
    checks = model.transistor_tones(folder, code, CHECK_VPP)
    modelled = {vpp: next(result for result in sweep if abs(result.vin_vpp - vpp) < 1e-9) for vpp in CHECK_VPP}
    noise = output_noise(folder, code)

    # The top of the dynamic range is the THD limit, or 1 dB of compression where that comes first. The
    # range is the output's rms there over the output noise in the band.
    level, gain_db = min(filter(None, (distortion, compression)))
    signal_rms = level / 2 * 10 ** (gain_db / 20) / math.sqrt(2)
    dynamic_range = 20 * math.log10(signal_rms / noise)
    small, large, overload = CHECK_VPP

    write(folder / "thd.csv", ["vin_mvpp", "thd_dbc", "phase_deg", "source"],
          [[f"{result.vin_vpp * 1e3:.4g}", f"{result.thd_dbc:.2f}", f"{result.phase_deg:.3f}", "model"] for result in sweep]
          + [[f"{vpp * 1e3:.4g}", f"{result.thd_dbc:.2f}", f"{result.phase_deg:.3f}", "extracted"]
             for vpp, result in checks.items()])
    write(folder / "thd_freq.csv", ["f_khz", "thd_dbc"],
          [[f"{result.freq_hz / 1e3:.4g}", f"{result.thd_dbc:.2f}"] for result in tones])

    figure("code", code)
    if distortion is not None:
        figure("vin_46dbc_mvpp", distortion[0] * 1e3)
    figure("vin_1db_mvpp", compression[0] * 1e3)
    figure("vin_top_mvpp", level * 1e3)
    figure("worst_thd_sweep_dbc", max(result.thd_dbc for result in sweep))
    figure("noise_uvrms", noise * 1e6)
    figure("dynamic_range_db", dynamic_range)
    figure("phase_change_deg", modelled[large].phase_deg - modelled[small].phase_deg)
    figure("transistor_phase_change_deg", checks[large].phase_deg - checks[small].phase_deg)
    for name, vpp in (("small", small), ("", large), ("overload", overload)):
        label = f"_{name}" if name else ""
        figure(f"model{label}_thd_dbc", modelled[vpp].thd_dbc)
        figure(f"transistor{label}_thd_dbc", checks[vpp].thd_dbc)
        figure(f"model{label}_phase_deg", modelled[vpp].phase_deg)
        figure(f"transistor{label}_phase_deg", checks[vpp].phase_deg)
        figure(f"model{label}_gain_db", modelled[vpp].gain_db)
        figure(f"transistor{label}_gain_db", checks[vpp].gain_db)
    figure("worst_thd_band_dbc", max(result.thd_dbc for result in tones))
    figure("retried_runs", spice.retried_count())

if __name__ == "__main__":
    main()

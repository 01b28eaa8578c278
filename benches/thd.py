#!/usr/bin/env python3
"""THD bench: the model's THD and phase against amplitude and frequency, checked against two transistor tones."""

import csv
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from risbi import measure, model, raw, spice, testbench  # noqa: E402
from risbi.testbench import figure  # noqa: E402

LIMIT_DBC = -46.0
LEVELS_VPP = (0.03, 0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0)
CHECK_VPP = (0.03, 0.3)
SWEEP_VPP = 0.3
SWEEP_HZ = np.arange(90e3, 110.1e3, 2e3)
BISECTIONS = 4
NOISE_BAND_HZ = (95e3, 105e3)


def amplitude_sweep(folder, osdi, fit, code):
    """Tones from 30 mVpp up to the first past the limit, then a bisection on a log scale for the crossing."""
    results = []
    for level in LEVELS_VPP:
        results.append(model.model_tone(folder, osdi, fit, code, level))
        if results[-1].thd_dbc > LIMIT_DBC:
            break
    else:
        raise RuntimeError(f"the model stays under {LIMIT_DBC:g} dBc up to {LEVELS_VPP[-1] * 1e3:g} mVpp")
    if len(results) < 2:
        raise RuntimeError(f"the model is past {LIMIT_DBC:g} dBc already at {LEVELS_VPP[0] * 1e3:g} mVpp")

    low, high = results[-2], results[-1]
    for _ in range(BISECTIONS):
        middle = model.model_tone(folder, osdi, fit, code, math.sqrt(low.vin_vpp * high.vin_vpp))
        results.append(middle)
        low, high = (middle, high) if middle.thd_dbc <= LIMIT_DBC else (low, middle)

    # THD in dB is close to linear in the level's logarithm over so short a step
    share = (LIMIT_DBC - low.thd_dbc) / (high.thd_dbc - low.thd_dbc)
    level = math.exp(math.log(low.vin_vpp) + share * (math.log(high.vin_vpp) - math.log(low.vin_vpp)))
    gain_db = low.gain_db + share * (high.gain_db - low.gain_db)
    return sorted(results, key=lambda result: result.vin_vpp), level, gain_db


def transistor_tone(folder, code, level):
    record, stop = testbench.tone_run(code, folder, level, model.SETTLE_PERIODS, model.WINDOW_PERIODS,
                                      f"tone_{level * 1e3:.0f}m")
    return model.tone_figures(record, level, testbench.TONE_HZ, stop)


def output_noise(folder, code):
    text = testbench.deck(f"RISBI output noise at code {code}", [
        *testbench.harness(code, ac=True), *testbench.operating_point(folder, target=code),
        f".noise v(outp,outn) vinp lin 121 {NOISE_BAND_HZ[0] - 1e3:g} {NOISE_BAND_HZ[1] + 1e3:g} 1"])
    log, path = spice.run(text, folder, "noise")
    testbench.check_operating_point(log, "the noise run")
    density = raw.read(path, "noise spectral")
    return measure.integrate_noise(density.scale.real, density["onoise_spectrum"].real, *NOISE_BAND_HZ)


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

    sweep, level, gain_db = amplitude_sweep(folder, osdi, fit, code)
    tones = [model.model_tone(folder, osdi, fit, code, SWEEP_VPP, freq) for freq in SWEEP_HZ]
    checks = {vpp: transistor_tone(folder, code, vpp) for vpp in CHECK_VPP}
    modelled = {vpp: next(result for result in sweep if abs(result.vin_vpp - vpp) < 1e-9) for vpp in CHECK_VPP}
    noise = output_noise(folder, code)

    # dynamic range: the output's rms at the -46 dBc level over the output noise in the band
    signal_rms = level / 2 * 10 ** (gain_db / 20) / math.sqrt(2)
    dynamic_range = 20 * math.log10(signal_rms / noise)
    small, large = CHECK_VPP

    write(folder / "thd.csv", ["vin_mvpp", "thd_dbc", "phase_deg", "source"],
          [[f"{result.vin_vpp * 1e3:.4g}", f"{result.thd_dbc:.2f}", f"{result.phase_deg:.3f}", "model"] for result in sweep]
          + [[f"{vpp * 1e3:.4g}", f"{result.thd_dbc:.2f}", f"{result.phase_deg:.3f}", "extracted"]
             for vpp, result in checks.items()])
    write(folder / "thd_freq.csv", ["f_khz", "thd_dbc"],
          [[f"{result.freq_hz / 1e3:.4g}", f"{result.thd_dbc:.2f}"] for result in tones])

    figure("code", code)
    figure("vin_46dbc_mvpp", level * 1e3)
    figure("noise_uvrms", noise * 1e6)
    figure("dynamic_range_db", dynamic_range)
    figure("phase_change_deg", modelled[large].phase_deg - modelled[small].phase_deg)
    figure("transistor_phase_change_deg", checks[large].phase_deg - checks[small].phase_deg)
    figure("model_thd_dbc", modelled[large].thd_dbc)
    figure("transistor_thd_dbc", checks[large].thd_dbc)
    figure("model_phase_deg", modelled[large].phase_deg)
    figure("transistor_phase_deg", checks[large].phase_deg)
    figure("model_small_phase_deg", modelled[small].phase_deg)
    figure("transistor_small_phase_deg", checks[small].phase_deg)
    figure("worst_thd_band_dbc", max(result.thd_dbc for result in tones))


if __name__ == "__main__":
    main()

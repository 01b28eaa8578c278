#!/usr/bin/env python3
"""Model bench: the Verilog-A model fitted from block runs at this corner, against the transistor filter's AC."""

import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from risbi import model, spice, testbench  # noqa: E402
from risbi.testbench import figure  # noqa: E402

PRINTED = [("vd0", "vd0_v", 1), ("vd_step", "vd_step_mv", 1e3), ("vd_residual_mv", "vd_residual_mv", 1),
           ("vc2_v", "vc2_v", 1), ("vcm_v", "vcm_v", 1), ("r1_g0", "r1_g0_us_per_v", 1e6),
           ("r1_g_residual_pct", "r1_g_residual_pct", 1), ("rz_kit", "rz_kit_ohm", 1), ("rz", "rz_ohm", 1),
           ("c_kit", "c_kit_pf", 1e12), ("c", "c_pf", 1e12), ("c_wiring_ff", "c_wiring_ff", 1), ("cn", "cn_ff", 1e15),
           ("a0_db", "a0_db", 1), ("ota_fp1", "ota_fp1_hz", 1), ("ota_gb_mhz", "ota_gb_mhz", 1),
           ("ota_phase_lead_deg", "ota_lead_deg", 1), ("ota_band_error_deg", "ota_band_error_deg", 1),
           ("ota_rout", "ota_rout_ohm", 1), ("ota_zout_tone_ohm", "ota_zout_tone_ohm", 1),
           ("ota_zout_tone_deg", "ota_zout_tone_deg", 1), ("ota_vlim", "ota_vlim_v", 1), ("ota_sharp", "ota_sharp", 1)]

# from the resonator's bench at mid-code and 27 C, where c is set
RESONATOR = [("resonator_f0_khz", "resonator_f0_khz"), ("resonator_bw_khz", "resonator_bw_khz"),
             ("model_resonator_bw_khz", "model_resonator_bw_khz"), ("resonator_bw_error_pct", "resonator_bw_error_pct")]

F0_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)


def main():
    folder = testbench.run_folder("model")

    fit, osdi = model.fitted(folder)
    model_code, transistor = model.trimmed_code(folder, osdi, fit)
    code = transistor.code
    shape = model.model_response(folder, osdi, fit, code)

    # the model's tuning curve, for the datasheet
    with open(folder / "model_f0_code.csv", "w") as file:
        file.write("code,f0_khz\n")
        for each in F0_CODES:
            file.write(f"{each},{model.model_response(folder, osdi, fit, each).f0_hz / 1e3:.4f}\n")

    figure("f0_error_pct", (shape.f0_hz / transistor.shape.f0_hz - 1) * 100)
    figure("code", code)
    figure("model_code", model_code)
    figure("f0_khz", transistor.shape.f0_hz / 1e3)
    figure("model_f0_khz", shape.f0_hz / 1e3)
    figure("bw_khz", transistor.shape.bw_hz / 1e3)
    figure("model_bw_khz", shape.bw_hz / 1e3)
    figure("gain_db", transistor.shape.gain_db)
    figure("model_gain_db", shape.gain_db)
    figure("vd_v", transistor.vc1_v - transistor.vc2_v)
    figure("model_vd_v", fit.values["vd0"] + code * fit.values["vd_step"])
    for name, printed, scale in PRINTED:
        figure(printed, fit.values[name] * scale)
    nominal = fit.fits[model.TNOM].values
    for name, printed in RESONATOR:
        figure(printed, nominal[name])
    vd = fit.values["vd0"] + code * fit.values["vd_step"]
    for kind in model.MRC_TYPES:
        figure(f"{kind}_cf_ff", (fit.values[f"{kind}_cf0"] + fit.values[f"{kind}_cf1"] * vd) * 1e15)
        figure(f"{kind}_g_tone_pct", fit.values[f"{kind}_g_tone_pct"])
    figure("r5_kcm_per_v", sum(fit.values[f"r5_kcm{order}"] * vd ** order for order in range(3)))
    figure("retried_runs", spice.retried_count())

    # codes 0, 31 and 63 at 0, 27 and 70 C
    points = model.compare(folder, osdi, fit)
    with open(folder / "model_points.csv", "w", newline="") as file:
        writer = csv.DictWriter(file, model.POINT_COLUMNS)
        writer.writeheader()
        for each in points:
            writer.writerow({name: f"{value:.6g}" for name, value in each.items()})
    for each in points:
        where = f"code{each['code']:02d}_{each['temp_c']:g}c"
        for column, _, _ in model.SPANS:
            figure(f"{column}_{where}", each[column])
    for column, span, _ in model.SPANS:
        figure(span, model.worst(points, column))


if __name__ == "__main__":
    main()

"""Datasheet of RISBI: doc/datasheet.rst and its plots, built from the records alone."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, records
from .records import RecordError

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"
LAYOUT_PICTURE = ROOT / "doc" / "resonator_layout.png"

CORNERS = ("tt_3v3_27", "ss_3v0_0", "ff_3v6_70")
CORNER_NAMES = {"tt_3v3_27": "typical", "ss_3v0_0": "slow", "ff_3v6_70": "fast"}
COLOURS = {"tt_3v3_27": "tab:blue", "ss_3v0_0": "tab:green", "ff_3v6_70": "tab:red"}
MARKERS = {0.0: "o", 27.0: "D", 70.0: "s"}

# The stress bench's counts at ff, 3.6 V, 70 C. The builder checks them against the sign-off rows.
STRESS = {"off": 148, "on": 71, "devices": 748}

MADE_BY_RUNS = "make records (from make record-runs)"
MADE_BY_MODEL = "the model records (make thd-sweep)"
MADE_BY_REPORT = "make record-rows REPORT=build/signoff/risbi/report.json"


def required():
    """Every record the datasheet needs, with the command that makes it."""
    needed = {"rows.csv": MADE_BY_REPORT, "f0_code.csv": MADE_BY_RUNS, "wake_tt_3v3_27.csv": MADE_BY_RUNS,
              "noise_tt_3v3_27.csv": MADE_BY_RUNS, "thd_summary.csv": MADE_BY_MODEL}
    for corner in CORNERS:
        needed[f"ac_{corner}.csv"] = MADE_BY_RUNS
        needed[f"thd_{corner}.csv"] = MADE_BY_MODEL
        needed[f"thd_freq_{corner}.csv"] = MADE_BY_MODEL
    return needed


OPTIONAL = ("model_f0_code.csv", "model_fit.csv")


class MissingRecords(RuntimeError):
    pass


def load(folder):
    folder = Path(folder)
    missing = [(name, how) for name, how in required().items() if not (folder / name).exists()]
    if missing:
        lines = "\n".join(f"  {name} ({how})" for name, how in missing)
        raise MissingRecords(f"{len(missing)} records missing in {folder}:\n{lines}")
    found = {name: records.read(folder / name) for name in required()}
    for name in OPTIONAL:
        if (folder / name).exists():
            found[name] = records.read(folder / name)
    return found


# reStructuredText pieces

def heading(text, mark):
    return [text, mark * len(text), ""]


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        for number, cell in enumerate(row):
            text = str(cell).replace("\n", " ") or " "
            lines.append(f"   {'*' if number == 0 else ' '} - {text}")
    return lines + [""]


def figure(path, out, caption):
    relative = os.path.relpath(path, out)
    return [f".. figure:: {relative}", "", f"   {caption}", ""]


def literal(text):
    return f"``{text}``"


def provenance(record):
    """Source and run of a record, as a sentence."""
    runs = record.all("run")
    commits = record.all("run commit")
    if runs:
        made = "; ".join(f"{literal(run)} at commit {commits[index] if index < len(commits) else 'unknown'}"
                         for index, run in enumerate(runs))
        text = f"Source: {record.get('source', 'unknown')}. Run: {made}."
    else:
        text = (f"Source: {record.get('source', 'unknown')}. Made by {literal(record.get('command', 'unknown'))} "
                f"at commit {record.get('commit', 'unknown')}.")
    return text


def pins():
    """The pin table of the README."""
    text = README.read_text()
    section = re.search(r"^## Pins\n(.*?)(?=^## )", text, re.M | re.S)
    if not section:
        raise RecordError(f"{README}: no Pins section")
    rows = [line.strip().strip("|").split("|") for line in section[1].splitlines() if line.startswith("|")]
    rows = [[cell.strip() for cell in row] for row in rows if not set("".join(row)) <= set("-: ")]
    if len(rows) < 2:
        raise RecordError(f"{README}: the Pins section has no table")
    return rows[0], rows[1:]


# Plots

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "savefig.dpi": 110,
                            "figure.figsize": (6.4, 3.4), "lines.linewidth": 1.2})
    return pyplot


def save(pyplot, figure_, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure_.tight_layout()
    figure_.savefig(path, metadata={"Software": None})
    pyplot.close(figure_)
    return path


def plot_response(pyplot, ac, path):
    figure_, (wide, narrow) = pyplot.subplots(1, 2)
    for corner in CORNERS:
        record = ac[corner]
        freq = record.column("frequency_hz") / 1e3
        gain = record.column("gain_db")
        label = CORNER_NAMES[corner]
        wide.semilogx(freq, gain, color=COLOURS[corner], label=label)
        narrow.plot(freq, gain, color=COLOURS[corner], label=label)
    wide.set_ylim(-80, 5)
    wide.set_xlabel("frequency (kHz)")
    wide.set_ylabel("gain (dB)")
    narrow.set_xlim(90, 110)
    narrow.set_ylim(-5, 1)
    narrow.axhline(-1, color="grey", linestyle=":")
    narrow.axhline(1, color="grey", linestyle=":")
    narrow.set_xlabel("frequency (kHz)")
    narrow.legend(loc="lower center")
    return save(pyplot, figure_, path)


def plot_f0_code(pyplot, points, model, path):
    figure_, axes = pyplot.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        for temp in sorted({float(row["temp_c"]) for row in points.where(corner=corner)}):
            rows = [row for row in points.where(corner=corner) if float(row["temp_c"]) == temp]
            codes = [int(row["code"]) for row in rows]
            f0 = [float(row["f0_khz"]) for row in rows]
            axes.plot(codes, f0, MARKERS.get(temp, "^"), color=COLOURS[corner], fillstyle="none",
                      label=f"{CORNER_NAMES[corner]}, {temp:g} C")
            if model is not None:
                curve = [row for row in model.where(corner=corner) if float(row["temp_c"]) == temp]
                curve.sort(key=lambda row: int(row["code"]))
                if curve:
                    axes.plot([int(row["code"]) for row in curve], [float(row["f0_khz"]) for row in curve],
                              color=COLOURS[corner], linestyle="-" if temp == 0 else "--", linewidth=0.8)
    axes.axhspan(98, 102, color="grey", alpha=0.2)
    axes.set_xlabel("tune code")
    axes.set_ylabel("f0 (kHz)")
    axes.set_xlim(-1, 64)
    axes.legend(ncol=2, fontsize=7)
    return save(pyplot, figure_, path)


def plot_wake(pyplot, wake, path, enable_us, release_us):
    figure_, axes = pyplot.subplots()
    time = wake.column("time_us")
    simulated = wake.column("envelope_mv")
    final = float(np.mean(simulated[-20:]))
    axes.plot(time, simulated, color="tab:blue", label="filter, outp - outn")
    axes.plot(time, wake.column("ideal_mv"), color="black", linestyle="--", label="ideal Butterworth bandpass")
    axes.axhspan(0.99 * final, 1.01 * final, color="grey", alpha=0.3, label="1% of the final envelope")
    for at, name in ((enable_us, "en"), (release_us, "rstb")):
        if at is not None:
            axes.axvline(at, color="grey", linestyle=":")
            axes.annotate(name, (at, 0.05 * final), xytext=(3, 0), textcoords="offset points")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("envelope (mV)")
    axes.legend(loc="lower right")
    return save(pyplot, figure_, path)


def plot_thd_amplitude(pyplot, thd, path):
    figure_, (distortion, phase) = pyplot.subplots(1, 2)
    for corner in CORNERS:
        record = thd[corner]
        for source, style in (("model", "-"), ("transistor", "o")):
            rows = sorted(record.where(source=source), key=lambda row: float(row["vin_mvpp"]))
            if not rows:
                continue
            vin = [float(row["vin_mvpp"]) for row in rows]
            label = f"{CORNER_NAMES[corner]}, {source}"
            distortion.plot(vin, [float(row["thd_dbc"]) for row in rows], style, color=COLOURS[corner],
                            fillstyle="none", label=label)
            phase.plot(vin, [float(row["phase_deg"]) for row in rows], style, color=COLOURS[corner],
                       fillstyle="none", label=label)
    distortion.axhline(-46, color="grey", linestyle=":")
    distortion.set_xlabel("input (mVpp differential)")
    distortion.set_ylabel("THD (dBc)")
    phase.set_xlabel("input (mVpp differential)")
    phase.set_ylabel("output phase at 100 kHz (deg)")
    distortion.legend(fontsize=6)
    return save(pyplot, figure_, path)


def plot_thd_frequency(pyplot, thd_freq, path):
    figure_, axes = pyplot.subplots()
    for corner in CORNERS:
        record = thd_freq[corner]
        axes.plot(record.column("f_khz"), record.column("thd_dbc"), color=COLOURS[corner], label=CORNER_NAMES[corner])
    axes.axhline(-46, color="grey", linestyle=":")
    axes.set_xlabel("tone frequency (kHz)")
    axes.set_ylabel("THD (dBc)")
    axes.legend()
    return save(pyplot, figure_, path)


def plot_noise(pyplot, noise, path):
    figure_, axes = pyplot.subplots()
    freq = noise.column("f_khz")
    axes.plot(freq, noise.column("total_nv_rthz"), color="black", label="total")
    names = {"mrc_thermal_nv_rthz": "MOS resistors, channel", "ota_nv_rthz": "OTAs", "rppd_nv_rthz": "rppd"}
    for column, label in names.items():
        if column in noise.columns:
            axes.plot(freq, noise.column(column), label=label)
    axes.axvspan(95, 105, color="grey", alpha=0.15)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_ylim(bottom=0)
    axes.legend()
    return save(pyplot, figure_, path)


# Figures drawn from the records

def response_shape(record):
    freq = record.column("frequency_hz")
    return measure.bandpass(freq, 10 ** (record.column("gain_db") / 20))


def code_of(record):
    match = re.search(r"code (\d+)", record.get("what", ""))
    return int(match[1]) if match else None


def number_in(text, pattern):
    match = re.search(pattern, text or "")
    return float(match[1]) if match else None


def stress_counts(rows):
    """The overstress counts of the sign-off rows, which must be those the statement gives."""
    found = {}
    for state in ("off", "on"):
        values = {float(row["value"]) for row in rows.where(row=f"overstress_{state}") if row["value"]}
        if len(values) > 1:
            raise RecordError(f"{rows.path}: overstress_{state} has more than one value")
        if values and int(values.pop()) != STRESS[state]:
            raise RecordError(f"{rows.path}: overstress_{state} reads another count than the datasheet's "
                              f"{STRESS[state]}; the device rating section must be brought up to date")
        found[state] = STRESS[state]
    return found


def value_text(row):
    value = row["value"]
    if not value:
        return "not run"
    try:
        return f"{float(value):.4g} {row['unit']}".strip()
    except ValueError:
        return value


# The document

DESIGN = (
    "RISBI is a sixth-order Butterworth bandpass filter in MOSFET-C form on IHP SG13G2, centred on 100 kHz "
    "with a 10 kHz bandwidth, for the carrier of a wearable bioimpedance channel. It is the leapfrog simulation "
    "of a doubly terminated third-order Butterworth ladder, built as three coupled resonators of two "
    "integrators each. Every resistor is a cross-coupled four-transistor MOS resistor whose conductance is set "
    "by VC1 - VC2, which a 6-bit DAC sets from the tune code. The bias makes each conductance track 1/Rb, so f0 "
    "holds over temperature once the code has trimmed it. The filter runs from 3.0 to 3.6 V over 0 to 70 C, "
    "wakes from power-down in a few hundred microseconds and draws a few nanoamperes while it is off."
)


def build(folder=records.RECORDS, out=ROOT / "doc"):
    folder, out = Path(folder), Path(out)
    found = load(folder)
    pyplot = _pyplot()
    plots = out / "plots"
    rows = found["rows.csv"]
    ac = {corner: found[f"ac_{corner}.csv"] for corner in CORNERS}
    thd = {corner: found[f"thd_{corner}.csv"] for corner in CORNERS}
    thd_freq = {corner: found[f"thd_freq_{corner}.csv"] for corner in CORNERS}
    wake, noise, points = found["wake_tt_3v3_27.csv"], found["noise_tt_3v3_27.csv"], found["f0_code.csv"]
    model_f0 = found.get("model_f0_code.csv")
    stress = stress_counts(rows)

    text = [*heading("RISBI datasheet", "="), DESIGN, ""]
    text += ["Every figure below is built from the recorded runs by ``make datasheet``, which runs no simulation. "
             "The whole-filter figures simulate the resonator's netlist extracted from its Magic layout "
             "(capacitance only) with the bias, DAC, buffer, control and the MOS resistors between the "
             "resonators as schematics. Typical is tt at 3.3 V and 27 C, slow is ss at 3.0 V and 0 C with the "
             "resistors and capacitors at wcs, and fast is ff at 3.6 V and 70 C with them at bcs.", ""]

    # pins
    header, pin_rows = pins()
    text += heading("Pins", "-") + table(header, pin_rows)

    # performance
    report = rows.get("report", "a sign-off report")
    run = rows.get("run") or f"the sign-off run whose report is {literal(report)}"
    text += heading("Performance", "-")
    text += [f"The table gives every row of the sign-off at every corner where it is run, from {run} "
             f"(recorded at commit {rows.get('commit', 'unknown')}). Stretch rows gate nothing. The source "
             "says whether a row simulates the extracted resonator with the rest as schematic, the schematic "
             "alone (block benches) or the Verilog-A model.", ""]
    perf = [[row["row"], row["corner"], value_text(row), row["limit"], row["status"], row["source"],
             row.get("figure", "").split(".")[0]] for row in rows.rows]
    text += table(["Row", "Corner", "Value", "Limit", "Status", "Source", "Bench"], perf)

    # response
    text += heading("Frequency response", "-")
    shapes = {corner: response_shape(ac[corner]) for corner in CORNERS}
    plot_response(pyplot, ac, plots / "response.png")
    text += ["Each corner is shown at the code that its own trim run chose. The right panel is the passband with "
             "the gain limits at +/-1 dB.", ""]
    text += figure(plots / "response.png", out, "Response of outp - outn at the trimmed code. "
                   + " ".join(provenance(ac[corner]) for corner in CORNERS))
    text += table(["Corner", "Code", "f0 (kHz)", "Bandwidth (kHz)", "Gain at f0 (dB)"],
                  [[CORNER_NAMES[corner], code_of(ac[corner]), f"{shapes[corner].f0_hz / 1e3:.2f}",
                    f"{shapes[corner].bw_hz / 1e3:.3f}", f"{shapes[corner].gain_db:.2f}"] for corner in CORNERS])

    # tuning
    text += heading("Tuning", "-")
    plot_f0_code(pyplot, points, model_f0, plots / "f0_code.png")
    tuning = []
    for corner in CORNERS:
        for temp in sorted({float(row["temp_c"]) for row in points.where(corner=corner)}):
            chosen = {int(row["code"]): float(row["f0_khz"]) for row in points.where(corner=corner)
                      if float(row["temp_c"]) == temp}
            tuning.append([CORNER_NAMES[corner], f"{temp:g}", f"{chosen.get(0, math.nan):.1f}",
                           f"{chosen.get(63, math.nan):.1f}",
                           f"{measure.best_code({code: f0 * 1e3 for code, f0 in chosen.items()})}"])
    model_words = ("The lines are the Verilog-A model at the same corners (solid at 0 C, dashed at 70 C)."
                   if model_f0 is not None else "The model's curve is not recorded yet.")
    text += [f"f0 rises with the code at every corner and temperature. The points are the codes that each trim "
             f"run simulated (0, 31, 63 and those of its search). {model_words} The grey band is 98 to 102 kHz.", ""]
    caption = "f0 against the tune code, transistor points. " + provenance(points)
    if model_f0 is not None:
        caption += " Model: " + provenance(model_f0)
    text += figure(plots / "f0_code.png", out, caption)
    text += table(["Corner", "Temperature (C)", "f0 at code 0 (kHz)", "f0 at code 63 (kHz)", "Nearest code run"],
                  tuning)

    # wake-up
    what = wake.get("what", "")
    enable_us = number_in(what, r"en rises at ([\d.]+) us")
    release_us = number_in(what, r"rstb at ([\d.]+) us")
    wake_us = number_in(what, r"wake-up ([\d.]+) us")
    plot_wake(pyplot, wake, plots / "wake.png", enable_us, release_us)
    text += heading("Wake-up", "-")
    text += [f"The tone (300 mVpp at 100 kHz) is on before en rises at {enable_us:g} us. The bias starts, and "
             f"pdctl releases the resonators' reset (rstb) at {release_us:g} us. The wake-up time runs from en to "
             f"the last time the envelope leaves 1% of its final value, {wake_us:.0f} us at typical.", "",
             "The ideal curve is a sixth-order Butterworth bandpass (third-order lowpass prototype, 100 kHz, "
             "10 kHz) with unity gain at f0, computed with scipy. It starts from rest and is fed the same tone "
             "from the moment rstb crosses half its final level, which is when the filter's integrators are "
             "released. Both envelopes are the tone's amplitude in a one-period window slid along the "
             "record, so the ideal curve rises over the first period too.", ""]
    text += figure(plots / "wake.png", out, "Wake-up envelope at typical against the ideal. " + provenance(wake))

    # linearity
    text += heading("Linearity", "-")
    plot_thd_amplitude(pyplot, thd, plots / "thd_amplitude.png")
    plot_thd_frequency(pyplot, thd_freq, plots / "thd_frequency.png")
    text += ["THD and the phase of the output tone are given against the input amplitude at 100 kHz, from the "
             "model (lines) and from transistor runs (points). The limit is -46 dBc at 300 mVpp.", ""]
    text += figure(plots / "thd_amplitude.png", out, "THD and output phase against input amplitude. "
                   + " ".join(provenance(thd[corner]) for corner in CORNERS))
    text += figure(plots / "thd_frequency.png", out, "THD at 300 mVpp against the tone frequency, model. "
                   + " ".join(provenance(thd_freq[corner]) for corner in CORNERS))
    summary = found["thd_summary.csv"]
    text += table(["Corner", "Input at -46 dBc (mVpp)", "Noise (uVrms)", "Dynamic range (dB)",
                   "Phase change (deg)", "THD, transistors (dBc)", "THD, model (dBc)",
                   "Phase, transistors (deg)", "Phase, model (deg)"],
                  [[CORNER_NAMES.get(row["corner"], row["corner"]), row["vin_46dbc_mvpp"], row["noise_uvrms"],
                    row["dynamic_range_db"], row["phase_change_deg"], row["transistor_thd_dbc"],
                    row["model_thd_dbc"], row["transistor_phase_deg"], row["model_phase_deg"]]
                   for row in summary.rows])
    text += [provenance(summary), ""]
    if "model_fit.csv" in found:
        fit = found["model_fit.csv"]
        text += ["The model's parameters at each corner, fitted from block simulations:", ""]
        text += table(["Corner", "Parameter", "Value", "Unit"],
                      [[CORNER_NAMES.get(row["corner"], row["corner"]), row["parameter"], row["value"], row["unit"]]
                       for row in fit.rows])
        text += [provenance(fit), ""]

    # noise
    plot_noise(pyplot, noise, plots / "noise.png")
    noise_uv = number_in(noise.get("what", ""), r"([\d.]+) uVrms")
    text += heading("Noise", "-")
    text += [f"The output noise density of outp - outn at typical, from .noise, is given with the shares of the "
             f"device groups. Integrated from 95 to 105 kHz (grey) it is {noise_uv:.0f} uVrms, which misses the "
             "150 uVrms stretch row. The MOS resistors' channel noise and the OTAs set it.", ""]
    text += figure(plots / "noise.png", out, "Output noise density at typical. " + provenance(noise))

    # layout and device rating
    text += heading("Layout", "-")
    text += ["The resonator is the one drawn block. It is 639.2 um by 370.4 um and is used three times.", ""]
    text += figure(LAYOUT_PICTURE, out, "The resonator drawn in Magic.")
    text += heading("Device rating", "-")
    text += ["The SG13G2 Process Specification (sections 2.4 and 2.5) rates the hv MOS devices for a VGS of at "
             "most 3.3 V. The supply of RISBI reaches 3.6 V, so the filter does not meet that rating at the top "
             "of its supply range. The stress bench counts the MOS with more than 3.3 V between any two of "
             "gate, source and drain at fast, 3.6 V and 70 C, at codes 0 and 63. "
             f"{stress['off']} of {STRESS['devices']} exceed it with en low and {stress['on']} with en high. "
             "These are the rail-driven logic and the switches and sources that hold nodes at a rail while "
             "off, which see the whole supply by design. Only an internal rail at or below 3.3 V would remove "
             "the overstress. It is an open item, and the stretch rows overstress_off and overstress_on give "
             "the counts at every sign-off run.", ""]

    out.mkdir(parents=True, exist_ok=True)
    path = out / "datasheet.rst"
    path.write_text("\n".join(text).rstrip() + "\n")
    return path


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m risbi.datasheet", description=__doc__)
    parser.add_argument("--records", default=str(records.RECORDS), help="folder of the records (doc/records)")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for datasheet.rst and plots/ (doc)")
    options = parser.parse_args(arguments)
    try:
        path = build(options.records, options.out)
    except (MissingRecords, RecordError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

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
TOP = ROOT / "spice" / "risbi.spice"

CORNERS = ("tt_3v3_27", "ss_3v0_0", "ff_3v6_70")
CORNER_NAMES = {"tt_3v3_27": "typical", "ss_3v0_0": "slow", "ff_3v6_70": "fast"}
COLOURS = {"tt_3v3_27": "tab:blue", "ss_3v0_0": "tab:green", "ff_3v6_70": "tab:red"}
MARKERS = {0.0: "o", 27.0: "D", 70.0: "s"}
LINES = {0.0: "-", 27.0: "-.", 70.0: "--"}

MADE_BY_MODEL = "the model's records, make model and make thd-sweep"
MADE_BY_REPORT = "make record-rows REPORT=build/signoff/risbi/report.json"

# Columns that each record must hold. The model's records come from its own bench in exactly these forms.
FORMATS = {
    "rows.csv": (MADE_BY_REPORT, ["row", "corner", "figure", "value", "unit", "limit", "status", "source"]),
    "f0_code.csv": ("make record-f0", ["corner", "temp_c", "code", "f0_khz"]),
    "wake_tt_3v3_27.csv": ("make record-wake", ["time_us", "envelope_mv", "ideal_mv"]),
    "noise_tt_3v3_27.csv": ("make record-noise", ["f_khz", "total_nv_rthz"]),
    "stress_ff_3v6_70.csv": ("make record-stress", ["state", "cell", "devices_over", "worst_v"]),
    **{f"ac_{corner}.csv": ("make record-response", ["frequency_hz", "gain_db", "phase_deg"]) for corner in CORNERS},
    **{f"thd_{corner}.csv": (MADE_BY_MODEL, ["vin_mvpp", "thd_dbc", "phase_deg", "source"]) for corner in CORNERS},
    **{f"thd_freq_{corner}.csv": (MADE_BY_MODEL, ["f_khz", "thd_dbc"]) for corner in CORNERS},
    "thd_summary.csv": (MADE_BY_MODEL, ["corner", "vin_46dbc_mvpp", "noise_uvrms", "dynamic_range_db",
                                        "phase_change_deg", "transistor_thd_dbc", "model_thd_dbc",
                                        "transistor_phase_deg", "model_phase_deg"]),
    "model_f0_code.csv": (MADE_BY_MODEL, ["corner", "temp_c", "code", "f0_khz"]),
    "model_fit.csv": (MADE_BY_MODEL, ["corner", "parameter", "value", "unit"]),
}


class MissingRecords(RuntimeError):
    pass


def load(folder):
    """Every record, read and held to its columns. A missing one is named with the command that makes it."""
    folder = Path(folder)
    missing = [(name, how) for name, (how, _) in FORMATS.items() if not (folder / name).exists()]
    if missing:
        lines = "\n".join(f"  {folder / name} (made by {how})" for name, how in missing)
        raise MissingRecords(f"{len(missing)} of {len(FORMATS)} records are missing, so no datasheet was "
                             f"written:\n{lines}")
    found = {}
    for name, (_, columns) in FORMATS.items():
        record = records.read(folder / name)
        if lacking := [column for column in columns if column not in record.columns]:
            raise RecordError(f"{record.path}: no column {', '.join(lacking)}; the record has "
                              f"{', '.join(record.columns)}")
        if not record.rows:
            raise RecordError(f"{record.path}: the record has no data")
        found[name] = record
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


def provenance(record, default_source="model"):
    """Source and run of a record, as a sentence. Many runs are given by the first and their commits."""
    source = record.get("source", default_source)
    runs, commits = record.all("run"), record.all("run commit")
    if len(runs) > 3:
        return (f"Source: {source}. Runs: the {len(runs)} in the header of {literal(record.path.name)}, "
                f"the first {literal(runs[0])}, at commit {', '.join(dict.fromkeys(commits)) or 'unknown'}.")
    if runs:
        made = "; ".join(f"{literal(run)} at commit {commits[index] if index < len(commits) else 'unknown'}"
                         for index, run in enumerate(runs))
        return f"Source: {source}. Run: {made}."
    command = record.get("command")
    made = f"made by {literal(command)}" if command else "which names no run"
    return f"Source: {source}. Record {literal(record.path.name)}, {made}."


def number(record, key):
    value = record.get(key)
    try:
        return float(value)
    except (TypeError, ValueError):
        raise RecordError(f"{record.path}: no number in its {key!r} line") from None


# Plots

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "savefig.dpi": 100,
                            "figure.figsize": (8.0, 5.0), "lines.linewidth": 1.2})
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
    figure_, axes = pyplot.subplots()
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
                              color=COLOURS[corner], linestyle=LINES.get(temp, ":"), linewidth=0.8)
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
    for at, name, height in ((enable_us, "en", 0.25), (release_us, "rstb", 0.15)):
        axes.axvline(at, color="grey", linestyle=":")
        axes.annotate(name, (at, height * final), xytext=(3, 0), textcoords="offset points")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("envelope (mV)")
    axes.legend(loc="lower right")
    return save(pyplot, figure_, path)


def plot_thd_amplitude(pyplot, thd, path):
    figure_, (distortion, phase) = pyplot.subplots(1, 2)
    for corner in CORNERS:
        record = thd[corner]
        kinds = {row["source"] for row in record.rows}
        for source in sorted(kinds, key=lambda kind: kind != "model"):
            rows = sorted(record.where(source=source), key=lambda row: float(row["vin_mvpp"]))
            style = "-" if source == "model" else "o"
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
    distortion.legend(fontsize=7)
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

def stress_counts(stress, rows):
    """Devices over the rating with en low and high. Where the sign-off rows hold the counts, they must agree."""
    counts = {}
    for state in ("off", "on"):
        total = [row for row in stress.where(state=state, cell="all")]
        if len(total) != 1:
            raise RecordError(f"{stress.path}: no single 'all' line for en {state}")
        counts[state] = int(total[0]["devices_over"])
        signed = {float(row["value"]) for row in rows.where(row=f"overstress_{state}") if row["value"]}
        if signed and signed != {counts[state]}:
            raise RecordError(f"{rows.path}: overstress_{state} reads {', '.join(f'{value:g}' for value in signed)} "
                              f"and {stress.path.name} {counts[state]}, so the two records come from different circuits")
    return counts


def value_text(row):
    value = row["value"]
    if not value:
        return "not measured"
    try:
        return f"{float(value):.4g} {row['unit']}".strip()
    except ValueError:
        return value


def names_in(cell):
    """Pin names in a cell of the pin table: "vdd, vss" and "code0 to code5"."""
    found = []
    for part in cell.split(","):
        words = part.split()
        span = re.fullmatch(r"([a-z]+)(\d+) to \1(\d+)", part.strip())
        if span:
            found += [f"{span[1]}{index}" for index in range(int(span[2]), int(span[3]) + 1)]
        elif words:
            found.append(words[0])
    return found


def pins():
    """The README's pin table, held to the ports of the top level."""
    text = README.read_text()
    section = re.search(r"^## Pins\n(.*?)(?=^## )", text, re.M | re.S)
    if not section:
        raise RecordError(f"{README}: no Pins section")
    rows = [line.strip().strip("|").split("|") for line in section[1].splitlines() if line.startswith("|")]
    rows = [[cell.strip() for cell in row] for row in rows if not set("".join(row)) <= set("-: ")]
    if len(rows) < 2:
        raise RecordError(f"{README}: the Pins section has no table")
    ports = re.search(r"^\.subckt\s+risbi\s+(.*)$", TOP.read_text(), re.M | re.I)
    listed = sorted(name for row in rows[1:] for name in names_in(row[0]))
    if not ports or listed != sorted(ports[1].lower().split()):
        raise RecordError(f"{README}: the pin table lists {' '.join(listed)}, and {TOP.name} has other ports")
    return rows[0], rows[1:]


# The document

DESIGN = (
    "RISBI is a sixth-order Butterworth bandpass filter in MOSFET-C form on IHP SG13G2, centred on 100 kHz "
    "with a 10 kHz bandwidth. It selects the carrier in the bioimpedance channel of a wearable patch. The "
    "filter is the leapfrog simulation of a doubly terminated third-order Butterworth ladder, built as three "
    "coupled resonators of two integrators each. Every resistor is a cross-coupled four-transistor MOS "
    "resistor whose conductance is set by VC1 - VC2, and a 6-bit DAC sets that voltage from the tune code. "
    "The bias makes each conductance track 1/Rb, so f0 holds over temperature once the code has trimmed it. "
    "RISBI runs from one 3.0 to 3.6 V supply over 0 to 70 C, wakes from power-down in a few hundred "
    "microseconds and draws a few nanoamperes while it is off."
)


def build(folder=records.RECORDS, out=ROOT / "doc"):
    folder, out = Path(folder), Path(out)
    found = load(folder)
    pin_header, pin_rows = pins()
    rows, stress = found["rows.csv"], found["stress_ff_3v6_70.csv"]
    counts = stress_counts(stress, rows)
    ac = {corner: found[f"ac_{corner}.csv"] for corner in CORNERS}
    thd = {corner: found[f"thd_{corner}.csv"] for corner in CORNERS}
    thd_freq = {corner: found[f"thd_freq_{corner}.csv"] for corner in CORNERS}
    wake, noise, points = found["wake_tt_3v3_27.csv"], found["noise_tt_3v3_27.csv"], found["f0_code.csv"]
    model_f0, fit, summary = found["model_f0_code.csv"], found["model_fit.csv"], found["thd_summary.csv"]
    pyplot = _pyplot()
    plots = out / "plots"

    text = [*heading("RISBI datasheet", "="), DESIGN, ""]
    text += ["Everything below is drawn from the recorded runs in doc/records by ``make datasheet``, which runs "
             "no simulation. Each record names the run that made it, and each caption gives the run and whether "
             "its netlist is extracted, schematic or the Verilog-A model. The transistor runs of the whole filter "
             "use the resonator's netlist extracted from its Magic layout (capacitance only), with the bias, DAC, "
             "buffer, control and the MOS resistors between the resonators as schematics. Typical is tt at 3.3 V "
             "and 27 C, slow is ss at 3.0 V and 0 C with the resistors and capacitors at wcs, and fast is ff at "
             "3.6 V and 70 C with them at bcs.", ""]

    # pins
    text += heading("Pins", "-") + table(pin_header, pin_rows)

    # performance
    text += heading("Performance", "-")
    made = provenance(rows, "sign-off")
    text += [f"The table gives every row of the sign-off at every corner, temperature and mismatch sample where it "
             f"ran, from the report {literal(rows.get('report', 'unknown'))} (verdict in the record's header). "
             f"{made} Stretch rows gate nothing, and an open row is on the project's pending list.", ""]
    perf = [[row["row"], row["corner"] or "none", value_text(row), row["limit"], row["status"], row["source"],
             row["figure"]] for row in rows.rows]
    text += table(["Row", "Corner", "Value", "Limit", "Status", "Source", "Figure"], perf)

    # response
    text += heading("Frequency response", "-")
    plot_response(pyplot, ac, plots / "response.png")
    text += ["Each corner is shown at its own temperature and at the code that its own trim run chose. The "
             "right panel is the passband with the gain limits at +/-1 dB.", ""]
    text += figure(plots / "response.png", out, "Response of outp - outn at the trimmed code. "
                   + " ".join(provenance(ac[corner]) for corner in CORNERS))
    text += table(["Corner", "Code", "f0 (kHz)", "Bandwidth (kHz)", "Gain at f0 (dB)"],
                  [[CORNER_NAMES[corner], ac[corner].get("code"), f"{number(ac[corner], 'f0 khz'):.2f}",
                    f"{number(ac[corner], 'bandwidth khz'):.3f}", f"{number(ac[corner], 'gain db'):.2f}"]
                   for corner in CORNERS])

    # tuning
    text += heading("Tuning", "-")
    plot_f0_code(pyplot, points, model_f0, plots / "f0_code.png")
    tuning = []
    for corner in CORNERS:
        for temp in sorted({float(row["temp_c"]) for row in points.where(corner=corner)}):
            run_f0 = {int(row["code"]): float(row["f0_khz"]) for row in points.where(corner=corner)
                      if float(row["temp_c"]) == temp}
            tuning.append([CORNER_NAMES[corner], f"{temp:g}", f"{run_f0.get(0, math.nan):.1f}",
                           f"{run_f0.get(63, math.nan):.1f}",
                           measure.best_code({code: f0 * 1e3 for code, f0 in run_f0.items()})])
    text += ["f0 rises with the code at every corner and temperature. The points are the codes that each trim "
             "run simulated (0, 31, 63 and those of its search), and the lines are the Verilog-A model at the "
             "same corner and temperature. The grey band is 98 to 102 kHz. Because the trim holds f0 only at "
             "the temperature where it is made, the code chosen at one temperature can be read against the "
             "others here.", ""]
    text += figure(plots / "f0_code.png", out, "f0 against the tune code. Transistor points: "
                   + provenance(points) + " Model lines: " + provenance(model_f0))
    text += table(["Corner", "Temperature (C)", "f0 at code 0 (kHz)", "f0 at code 63 (kHz)", "Nearest code run"],
                  tuning)

    # wake-up
    enable_us, release_us, wake_us = (number(wake, key) for key in ("en us", "rstb us", "wake us"))
    plot_wake(pyplot, wake, plots / "wake.png", enable_us, release_us)
    text += heading("Wake-up", "-")
    text += [f"The tone (300 mVpp at 100 kHz) is on before en rises at {enable_us:g} us. The bias starts, and "
             f"pdctl releases the resonators' reset (rstb) at {release_us:g} us. The wake-up time runs from en to "
             f"the last time the envelope leaves 1% of its final value, {wake_us:.0f} us at typical.", "",
             "The ideal curve is a sixth-order Butterworth bandpass (third-order lowpass prototype, 100 kHz, "
             "10 kHz) with unity gain at f0, computed with scipy. It starts from rest and is fed the same tone "
             "from the moment rstb crosses half its final level, which is when the integrators are released. "
             "Both envelopes are the tone's amplitude in a one-period window slid along the record, so the "
             "ideal curve also takes one period to rise.", ""]
    text += figure(plots / "wake.png", out, "Wake-up envelope at typical against the ideal. " + provenance(wake))

    # linearity
    text += heading("Linearity", "-")
    plot_thd_amplitude(pyplot, thd, plots / "thd_amplitude.png")
    plot_thd_frequency(pyplot, thd_freq, plots / "thd_frequency.png")
    text += ["THD and the phase of the output tone are given against the input amplitude at 100 kHz, from the "
             "model (lines) and from transistor runs (points). The limit is -46 dBc at 300 mVpp.", ""]
    text += figure(plots / "thd_amplitude.png", out, "THD and output phase against input amplitude. "
                   + " ".join(provenance(thd[corner]) for corner in CORNERS))
    text += figure(plots / "thd_frequency.png", out, "THD at 300 mVpp against the tone frequency. "
                   + " ".join(provenance(thd_freq[corner]) for corner in CORNERS))
    text += table(["Corner", "Input at -46 dBc (mVpp)", "Noise (uVrms)", "Dynamic range (dB)",
                   "Phase change (deg)", "THD, transistors (dBc)", "THD, model (dBc)",
                   "Phase, transistors (deg)", "Phase, model (deg)"],
                  [[CORNER_NAMES.get(row["corner"], row["corner"]), row["vin_46dbc_mvpp"], row["noise_uvrms"],
                    row["dynamic_range_db"], row["phase_change_deg"], row["transistor_thd_dbc"],
                    row["model_thd_dbc"], row["transistor_phase_deg"], row["model_phase_deg"]]
                   for row in summary.rows])
    text += [provenance(summary), ""]
    text += ["The model's parameters at each corner, fitted from block simulations:", ""]
    text += table(["Corner", "Parameter", "Value", "Unit"],
                  [[CORNER_NAMES.get(row["corner"], row["corner"]), row["parameter"], row["value"], row["unit"]]
                   for row in fit.rows])
    text += [provenance(fit), ""]

    # noise
    plot_noise(pyplot, noise, plots / "noise.png")
    noise_uv = number(noise, "noise uvrms")
    text += heading("Noise", "-")
    text += [f"The output noise density of outp - outn at typical comes from .noise and is shown with the shares "
             f"of the device groups. Integrated from 95 to 105 kHz (grey) it is {noise_uv:.0f} uVrms, against "
             "the stretch row's 150 uVrms. The MOS resistors' channel noise and the OTAs set it.", ""]
    text += figure(plots / "noise.png", out, "Output noise density at typical. " + provenance(noise))

    # layout
    text += heading("Layout", "-")
    text += ["The resonator is the one drawn block, and the filter places it three times. doc/layout.rst gives "
             "its floorplan, and doc/resonator_layout.png is made by ``make picture``.", ""]
    text += figure(LAYOUT_PICTURE, out, "The resonator drawn in Magic (layout/resonator.tcl).")

    # device rating
    total = int(number(stress, "devices"))
    by_cell = {}
    for row in stress.rows:
        if row["cell"] != "all":
            by_cell.setdefault(row["cell"], {"off": 0, "on": 0})[row["state"]] = int(row["devices_over"])
    text += heading("Device rating", "-")
    text += ["The SG13G2 Process Specification (sections 2.4 and 2.5) rates the hv MOS devices for at most "
             "3.3 V between gate and source, and the model file's header gives the same between drain and "
             "source. The supply of RISBI reaches 3.6 V, so the filter does not meet that rating at the top of "
             f"its supply range. The stress bench counts the MOS with more than 3.3 V between any two of gate, "
             f"source and drain at fast, 3.6 V and 70 C, at codes 0 and 63. {counts['off']} of {total} exceed "
             f"it with en low and {counts['on']} with en high and settled. The drawn resonator is counted finger "
             "by finger, as extracted.", "",
             "The devices over the rating are the logic driven from the rails and the switches and sources that "
             "hold nodes at a rail while off, which see the whole supply by design. Only an internal rail at or "
             "below 3.3 V would remove them. The overstress is an open item, and the stretch rows "
             "overstress_off and overstress_on print the counts at every sign-off run. doc/crossings.rst gives "
             "the counts with the pins driven at 3.3 V.", ""]
    text += table(["Cell", "Over 3.3 V, en low", "Over 3.3 V, en high"],
                  [[cell, by_cell[cell]["off"], by_cell[cell]["on"]] for cell in sorted(by_cell)]
                  + [["all", counts["off"], counts["on"]]])
    text += [provenance(stress), ""]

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

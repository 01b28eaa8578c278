"""Recorded runs: small CSV files in doc/records, written from bench run folders, and their reader."""

import argparse
import csv
import datetime
import importlib.util
import io
import json
import math
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, raw, stress

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "doc" / "records"
GENERATED = "by risbi/records.py from the run folder in this header; make it again rather than edit it"
OUTPUTS = ("doc/records", "doc/plots", "doc/datasheet.rst")
CONFIG = ROOT / "signoff" / "risbi.toml"

TONE_HZ = 100e3
TONE_VPP = 0.3
MAX_POINTS = 300

# Benches that simulate the whole filter, and with it the drawn resonator
WHOLE_FILTER = ("trim", "held", "wake", "noise", "standby", "ramp", "stress", "reject", "phase", "vbuf", "lowcm", "lowtone")


class RecordError(ValueError):
    """A record or a run folder can't give what is asked of it."""


# Reading and writing

@dataclass
class Record:
    path: Path
    meta: list
    columns: list
    rows: list = field(repr=False)

    def get(self, key, default=None):
        values = self.all(key)
        return values[0] if values else default

    def all(self, key):
        return [value for name, value in self.meta if name == key]

    def column(self, name, kind=float):
        if name not in self.columns:
            raise RecordError(f"{self.path}: no column {name!r}; it has {', '.join(self.columns)}")
        if kind is str:
            return [row[name] for row in self.rows]
        try:
            return np.array([kind(row[name]) for row in self.rows])
        except ValueError as error:
            raise RecordError(f"{self.path}: column {name!r}: {error}") from None

    def where(self, **match):
        return [row for row in self.rows if all(row.get(key) == str(value) for key, value in match.items())]


def read(path):
    path = Path(path)
    if not path.exists():
        raise RecordError(f"{path}: no such record")
    meta, body = [], []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            key, colon, value = line[1:].partition(":")
            if colon and re.fullmatch(r"[a-z][a-z0-9 ]*", key.strip()):
                meta.append((key.strip(), value.strip()))
            else:
                meta.append(("note", line[1:].strip()))
        elif line.strip():
            body.append(line)
    if not body:
        raise RecordError(f"{path}: the record has no header row")
    table = list(csv.reader(body))
    columns = [name.strip() for name in table[0]]
    rows = []
    for number, values in enumerate(table[1:], start=2):
        if len(values) != len(columns):
            raise RecordError(f"{path}: data line {number} has {len(values)} fields for {len(columns)} columns")
        rows.append(dict(zip(columns, (value.strip() for value in values))))
    return Record(path, meta, columns, rows)


def write(path, meta, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = io.StringIO()
    for key, value in meta:
        text.write(f"# {key}: {value}\n")
    text.write(f"# generated: {GENERATED}\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(columns)
    for row in rows:
        writer.writerow([_cell(value) for value in row])
    path.write_text(text.getvalue())
    return path


def _cell(value):
    if isinstance(value, (float, np.floating)):
        return f"{float(value):.6g}"
    return str(value)


# Provenance

def commit():
    """Short commit of the tree, with +dirty when a tracked file differs from it. The records' own outputs don't count."""
    def git(*arguments):
        return subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True, check=True).stdout

    try:
        head = git("rev-parse", "--short", "HEAD").strip()
        changed = git("status", "--porcelain", "--untracked-files=no", "--", ".", *(f":!{path}" for path in OUTPUTS))
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("+dirty" if changed.strip() else "")


def today():
    return datetime.date.today().isoformat()


def stamp(folder, command, tree=None, status=0):
    """run.txt in an output folder: the command that filled it, the commit it ran on, the date, and the exit
    status where a row was missed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = f"command: {command}\ncommit: {tree or commit()}\ndate: {today()}\n"
    if status:
        text += f"exit: {status} (a row missed)\n"
    (folder / "run.txt").write_text(text)


def run_stamp(folder):
    path = Path(folder) / "run.txt"
    if not path.exists():
        raise RecordError(f"{folder}: no run.txt, so the run's command and commit are unknown; "
                          "make the run with 'python -m risbi.records run FOLDER -- COMMAND'")
    fields = {}
    for line in path.read_text().splitlines():
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    return fields


def shown(path):
    """A path as the records give it: from the project's root, or from the root of the clone that holds it
    (written <clone>/...), never as a folder of this machine."""
    path = Path(path).resolve()
    if path.is_relative_to(ROOT):
        return str(path.relative_to(ROOT))
    for parent in path.parents:
        if (parent / ".git").exists():
            return f"<clone>/{path.relative_to(parent)}"
    return path.name


def run_meta(folder):
    fields = run_stamp(folder)
    return [("run folder", shown(folder)), ("run", fields.get("command", "")),
            ("run commit", fields.get("commit", "")), ("run date", fields.get("date", ""))]


PARASITICS = {"c": "capacitance only", "rc": "resistance and capacitance", "r": "resistance only"}


def netlists(leaf):
    """How each cell of a run was netlisted, from the comment above its subcircuit in the run's cells.spice."""
    path = Path(leaf) / "cells.spice"
    if not path.exists():
        raise RecordError(f"{leaf}: no cells.spice, so the run's netlists are unknown")
    found, before = {}, ""
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            name = words[1].lower()
            comment = before.lstrip("* ").strip()
            found[name] = comment.split(", ", 1)[1] if comment.lower().startswith(name + ", ") else "schematic"
        if line.strip():
            before = line
    if not found:
        raise RecordError(f"{path}: no subcircuit")
    return found


def source_meta(run_):
    """source (extracted when any cell of the run comes from a layout, else schematic) and the netlist of each cell."""
    cells = netlists(run_.folder)
    try:
        configured = tomllib.loads(CONFIG.read_text()).get("cell", [])
    except (OSError, tomllib.TOMLDecodeError):
        configured = []
    parasitics = {entry.get("name"): PARASITICS.get(entry.get("parasitics", ""), "") for entry in configured}
    drawn = [name for name, how in cells.items() if how != "schematic"]
    plain = [name for name, how in cells.items() if how == "schematic"]
    words = [f"{name} {cells[name]}" + (f" ({parasitics[name]})" if parasitics.get(name) else "") for name in drawn]
    if plain:
        words.append(", ".join(plain) + " schematic")
    return [("source", "extracted" if drawn else "schematic"), ("netlist", "; ".join(words))]


def own_meta(arguments):
    words = [shown(word) if Path(str(word)).is_absolute() else str(word) for word in arguments]
    command = "python -m risbi.records " + " ".join(shlex.quote(word) for word in words)
    return [("command", command), ("commit", commit()), ("date", today())]


# Run folders

@dataclass(frozen=True)
class Run:
    out: Path
    folder: Path
    bench: str
    corner: str
    temp_c: float
    figures: dict


LEAF = re.compile(r"(?P<corner>[a-z]{2}(?:_[a-z0-9]+)*?_\d+v\d+_-?\d+)(?:_temp_(?P<temp>-?[\d.]+))?")


def run(out, bench):
    """The one run of a bench under a signoff sim output folder (OUT/spec/BENCH/CORNER...)."""
    out = Path(out)
    base = out / "spec" / bench
    if not base.is_dir():
        raise RecordError(f"{out}: no run of bench {bench} (no {base})")
    leaves = sorted(path for path in base.iterdir() if path.is_dir())
    if len(leaves) != 1:
        names = ", ".join(path.name for path in leaves) or "none"
        raise RecordError(f"{base}: a record takes exactly one run, and it holds {names}")
    leaf = leaves[0]
    name = LEAF.fullmatch(leaf.name)
    if not name:
        raise RecordError(f"{leaf}: the folder's name gives no corner")
    temp = name["temp"] if name["temp"] is not None else name["corner"].rsplit("_", 1)[1]
    return Run(out, leaf, bench, name["corner"], float(temp), figures(leaf / "command.log"))


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def figures(path):
    """The "name = number" lines that a command bench printed, the last of each name."""
    path = Path(path)
    if not path.exists():
        raise RecordError(f"{path}: no bench log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def corner_label(run_):
    return f"{run_.corner} at {run_.temp_c:g} C"


# Decimation

def decimate(count, limit=MAX_POINTS):
    """Indices of at most limit points, evenly spread, with both ends kept."""
    if count <= limit:
        return np.arange(count)
    return np.unique(np.round(np.linspace(0, count - 1, limit)).astype(int))


# AC response and f0 against code

def ac_sweep(path):
    sweep = raw.read(path, "ac")
    freq = sweep.scale.real
    gain = (sweep["v(outp)"] - sweep["v(outn)"]) / (sweep["v(inps)"] - sweep["v(inns)"])
    return freq, gain


def ac_files(folder):
    found = {}
    for path in sorted(Path(folder).glob("ac_*.raw")):
        match = re.fullmatch(r"ac_(\d+)\.raw", path.name)
        if match:
            found[int(match[1])] = path
    return found


def ac_record(out, destination, arguments):
    trim = run(out, "trim")
    if "code" not in trim.figures:
        raise RecordError(f"{trim.folder}: the bench printed no code, so the run did not finish")
    code = int(trim.figures["code"])
    path = trim.folder / f"ac_{code:02d}.raw"
    if not path.exists():
        raise RecordError(f"{trim.folder}: no {path.name} for the chosen code {code}")
    freq, gain = ac_sweep(path)
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    shape = measure.bandpass(freq, gain)
    keep = decimate(freq.size)
    meta = [("what", f"AC response of outp - outn over the input at the trimmed code, {corner_label(trim)}"),
            *source_meta(trim), ("corner", trim.corner), ("temp c", f"{trim.temp_c:g}"), ("code", str(code)),
            ("f0 khz", f"{shape.f0_hz / 1e3:.3f}"), ("bandwidth khz", f"{shape.bw_hz / 1e3:.4f}"),
            ("gain db", f"{shape.gain_db:.4f}"), *run_meta(out), *own_meta(arguments)]
    rows = [(freq[index], magnitude[index], phase[index]) for index in keep]
    return write(destination, meta, ["frequency_hz", "gain_db", "phase_deg"], rows)


def f0_code_record(outs, destination, arguments):
    meta_runs, rows, sources = [], [], []
    for out in outs:
        trim = run(out, "trim")
        sources.append(source_meta(trim))
        files = ac_files(trim.folder)
        if not files:
            raise RecordError(f"{trim.folder}: no ac_NN.raw files")
        chosen = trim.figures.get("code")
        for code, path in files.items():
            shape = measure.bandpass(*ac_sweep(path))
            role = "trimmed" if chosen is not None and code == int(chosen) else ""
            rows.append((trim.corner, f"{trim.temp_c:g}", code, shape.f0_hz / 1e3, role))
        meta_runs += run_meta(out)
    rows.sort(key=lambda row: (row[0], float(row[1]), row[2]))
    if any(source != sources[0] for source in sources):
        raise RecordError("the trim runs were netlisted differently, so one record can't hold them: "
                          + ", ".join(dict(source)["netlist"] for source in sources))
    meta = [("what", "f0 of the whole filter against the tune code, every code that each trim run simulated"),
            *sources[0], *meta_runs, *own_meta(arguments)]
    return write(destination, meta, ["corner", "temp_c", "code", "f0_khz", "role"], rows)


# Wake-up envelope and the ideal one

def envelope(t, v, freq=TONE_HZ, step=2e-6, per_period=100):
    """Amplitude of the tone in a one-period window slid along the record, at the window's centre."""
    grid = np.arange(t[0], t[-1], 1 / (freq * per_period))
    values = np.interp(grid, t, v)
    angle = 2 * np.pi * freq * grid
    kernel = np.ones(per_period) / per_period
    sine = np.convolve(values * np.sin(angle), kernel, "valid")
    cosine = np.convolve(values * np.cos(angle), kernel, "valid")
    amplitude = 2 * np.hypot(sine, cosine)
    centres = grid[:amplitude.size] + (per_period - 1) / (2 * freq * per_period)
    keep = np.arange(0, amplitude.size, max(int(round(step * freq * per_period)), 1))
    return centres[keep], amplitude[keep]


def butterworth_bandpass(f0=TONE_HZ, bandwidth=10e3, order=3):
    """The ideal filter, a Butterworth lowpass prototype of the given order turned into a bandpass, in rad/us."""
    from scipy import signal
    half = bandwidth / 2
    low = math.sqrt(half ** 2 + f0 ** 2) - half
    edges = [2 * math.pi * low * 1e-6, 2 * math.pi * (low + bandwidth) * 1e-6]
    return signal.butter(order, edges, btype="bandpass", analog=True, output="zpk")


def ideal_output(t, release, amplitude=TONE_VPP / 2, freq=TONE_HZ):
    """The ideal filter's output for the tone A sin(2 pi f t), switched on at release, on the grid t."""
    from scipy import signal
    system = signal.ZerosPolesGain(*butterworth_bandpass()).to_ss()
    after = t >= release
    output = np.zeros_like(t)
    if np.count_nonzero(after) < 2:
        return output
    times = t[after]
    source = amplitude * np.sin(2 * np.pi * freq * times)
    _, response, _ = signal.lsim(system, source, (times - release) * 1e6)
    output[after] = response
    return output


def rising_edge(t, v, fraction=0.5):
    """First time v rises through fraction of its final value."""
    level = fraction * float(v[-1])
    above = np.nonzero(v >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise RecordError("the signal never rises through its threshold after the start")
    index = above[0]
    return float(t[index - 1] + (t[index] - t[index - 1]) * (level - v[index - 1]) / (v[index] - v[index - 1]))


def bench_plot(out, bench, plot):
    """The run of a bench, the path of its BENCH.raw and the plot read from it."""
    found = run(out, bench)
    path = found.folder / f"{bench}.raw"
    if not path.exists():
        raise RecordError(f"{found.folder}: no {path.name}")
    return found, path, raw.read(path, plot)


def wake_record(out, destination, arguments):
    wake, path, record = bench_plot(out, "wake", "transient")
    t = record.scale.real
    if "v(xdut.rstb)" not in record:
        raise RecordError(f"{path}: rstb was not saved, so the reset's release is unknown")
    output = (record["v(outp)"] - record["v(outn)"]).real
    enable = rising_edge(t, record["v(en)"].real)
    release = rising_edge(t, record["v(xdut.rstb)"].real)

    grid = np.arange(t[0], t[-1], 1e-8)
    centres, simulated = envelope(t, output)
    _, ideal = envelope(grid, ideal_output(grid, release))
    keep = decimate(centres.size)
    if "wake_us" not in wake.figures or "code" not in wake.figures:
        raise RecordError(f"{wake.folder}: the bench printed no wake_us or code, so the run did not finish")
    meta = [("what", f"wake-up envelope of outp - outn with a 300 mVpp 100 kHz tone at the input, {corner_label(wake)}, "
                     "against the ideal filter's"),
            *source_meta(wake), ("corner", wake.corner), ("temp c", f"{wake.temp_c:g}"),
            ("code", str(int(wake.figures["code"]))), ("en us", f"{enable * 1e6:.2f}"),
            ("rstb us", f"{release * 1e6:.2f}"), ("wake us", f"{wake.figures['wake_us']:.1f}"),
            ("ideal", "sixth-order Butterworth bandpass (third-order lowpass prototype) at 100 kHz and 10 kHz with "
                      "unity gain at f0, at rest until rstb crosses half its final level and fed the same tone from then"),
            ("envelope", "tone amplitude in a one-period window slid in 2 us steps, placed at the window's centre"),
            *run_meta(out), *own_meta(arguments)]
    rows = [(centres[index] * 1e6, simulated[index] * 1e3, ideal[index] * 1e3) for index in keep]
    return write(destination, meta, ["time_us", "envelope_mv", "ideal_mv"], rows)


# Output noise

def _noise_bench():
    spec = importlib.util.spec_from_file_location("risbi_noise_bench", ROOT / "benches" / "noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def noise_record(out, destination, arguments):
    noise, _, density = bench_plot(out, "noise", "noise spectral")
    freq = density.scale.real
    total = np.abs(density["onoise_spectrum"].real)

    # shares by device group, as the bench sums them
    bench = _noise_bench()
    cells = noise.folder / "cells.spice"
    flat = bench.flat_resonator_groups(cells.read_text()) if cells.exists() else {}
    shares = {}
    for name in bench.GROUPS:
        members = [vector for vector in density.names() if bench.in_group(vector.lower(), name, flat)]
        shares[name] = np.sqrt(sum(np.abs(density[vector].real) ** 2 for vector in members)) if members else None
    named = [name for name, value in shares.items() if value is not None]

    if "vn_uvrms" not in noise.figures or "code" not in noise.figures:
        raise RecordError(f"{noise.folder}: the bench printed no vn_uvrms or code, so the run did not finish")
    meta = [("what", f"output noise density of outp - outn, {corner_label(noise)}, total and the bench's device groups"),
            *source_meta(noise), ("corner", noise.corner), ("temp c", f"{noise.temp_c:g}"),
            ("code", str(int(noise.figures["code"]))), ("noise uvrms", f"{noise.figures['vn_uvrms']:.1f}"),
            ("band khz", "95 to 105"), *run_meta(out), *own_meta(arguments)]
    keep = decimate(freq.size)
    rows = [(freq[index] / 1e3, total[index] * 1e9, *(shares[name][index] * 1e9 for name in named)) for index in keep]
    columns = ["f_khz", "total_nv_rthz", *(f"{name}_nv_rthz" for name in named)]
    return write(destination, meta, columns, rows)


# Device stress

def top_instances(path=ROOT / "spice" / "risbi.spice"):
    """Cell of each instance of the top level, by instance name."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0][0].lower() == "x":
            cell = [word for word in words[1:] if "=" not in word]
            if cell:
                found[words[0].lower()] = cell[-1].lower()
    return found


def cell_of(device, instances):
    for part in device.lower().split("."):
        if part in instances:
            return instances[part]
    return "top"


def stress_record(out, destination, arguments):
    run_ = run(out, "stress")
    path = run_.folder / "stress.csv"
    needed = ["mos_count", *(f"{group}_{what}" for group in stress.GROUPS for what in ("over_count", "worst_v")),
              *(f"{stress.figure_name(state)}_over_count" for state in stress.STATES),
              *(f"{stress.figure_name(kind)}_over_count" for kind in stress.KINDS)]
    if not path.exists() or any(name not in run_.figures for name in needed):
        raise RecordError(f"{run_.folder}: no stress.csv or no counts in the log, so the run did not finish")

    # largest voltage of each listed device in each state and kind
    instances = top_instances()
    listed = {}
    with open(path, newline="") as file:
        for line in csv.DictReader(file):
            if line["state"] not in stress.STATES or line["kind"] not in stress.KINDS:
                raise RecordError(f"{path}: unknown state {line['state']!r} or kind {line['kind']!r}")
            key = (line["state"], line["kind"], line["device"])
            listed[key] = max(listed.get(key, 0.0), abs(float(line["volts"])))

    def tally(match):
        devices = {}
        for (state, kind, device), volts in listed.items():
            if match(state, kind, device):
                devices[device] = max(devices.get(device, 0.0), volts)
        return len(devices), max(devices.values(), default=0.0)

    checks = [(f"{group}_over_count", lambda state, kind, device, states=states: state in states)
              for group, states in stress.GROUPS.items()]
    checks += [(f"{stress.figure_name(state)}_over_count", lambda each, kind, device, state=state: each == state)
               for state in stress.STATES]
    checks += [(f"{stress.figure_name(kind)}_over_count", lambda state, each, device, kind=kind: each == kind)
               for kind in stress.KINDS]
    for name, match in checks:
        if tally(match)[0] != int(run_.figures[name]):
            raise RecordError(f"{path}: {tally(match)[0]} devices listed for {name}, and the log counts "
                              f"{int(run_.figures[name])}")

    rows = [(group, "all", "all", int(run_.figures[f"{group}_over_count"]), run_.figures[f"{group}_worst_v"])
            for group in stress.GROUPS]
    cells = sorted({cell_of(device, instances) for _, _, device in listed})
    for group, states in stress.GROUPS.items():
        for cell in cells:
            count, worst = tally(lambda state, kind, device: state in states and cell_of(device, instances) == cell)
            if count:
                rows.append((group, "all", cell, count, worst))
    for state in stress.STATES:
        for kind in ("all", *stress.KINDS):
            count, worst = tally(lambda each, which, device: each == state and kind in ("all", which))
            if count:
                rows.append((state, kind, "all", count, worst))

    meta = [("what", f"MOS with more than the kit's 3.3 V between any two of gate, source and drain, or between "
                     f"gate and bulk while off, {corner_label(run_)}, codes 0 and 63, by cell with en low (off: "
                     "standby and the disable edge) and high (on: the enable edge and the settled filter), and by "
                     "state and kind"),
            *source_meta(run_), ("corner", run_.corner), ("temp c", f"{run_.temp_c:g}"),
            ("rating v", f"{stress.RATING_V:g}"), ("off below vgs v", f"{stress.OFF_VGS_V:g}"),
            ("devices", str(int(run_.figures["mos_count"]))), *run_meta(out), *own_meta(arguments)]
    return write(destination, meta, ["state", "kind", "cell", "devices_over", "worst_v"], rows)


# Sign-off rows

def spec_rows(config=CONFIG):
    """The [[spec]] rows of a sign-off configuration and of the files that it includes, in signoff's order."""
    def load(path):
        data = tomllib.loads(Path(path).read_text())
        includes = data.get("include", [])
        found = []
        for include in [includes] if isinstance(includes, str) else includes:
            found += load(ROOT / include)
        return found + list(data.get("spec", []))

    return load(config)


def row_source(figure):
    bench = figure.split(".", 1)[0]
    if bench == "model":
        return "model"
    return "extracted" if bench in WHOLE_FILTER else "schematic"


def limit_text(row):
    parts = [f"at {word} {row[key]:g}" for word, key in (("least", "min"), ("most", "max")) if row.get(key) is not None]
    text = ", ".join(parts) or "none"
    if row.get("statistic"):
        text += f", {row['statistic']} of {row.get('samples')} samples"
    return text


def within(row, value):
    return ((row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"]))


def report_values(report_path):
    """(row, where, value) of every run of a sign-off, from spec/values.csv beside its report.json."""
    path = Path(report_path).parent / "spec" / "values.csv"
    if not path.exists():
        raise RecordError(f"{path}: no values.csv beside the report, so only the worst of each row is known")
    with open(path, newline="") as file:
        return [(line["row"], line["where"], float(line["value"])) for line in csv.DictReader(file)]


def command_benches(config=CONFIG):
    """The benches of the sign-off configuration that are Python commands, which print retried_runs."""
    data = tomllib.loads(Path(config).read_text())
    return {bench["name"] for bench in data.get("bench", []) if "command" in bench}


def retried_runs(report_path, figure, where, commands):
    """retried_runs of the bench run behind one value of a row, blank for a plain deck, which has no retry."""
    bench = figure.split(".", 1)[0]
    if bench not in commands:
        return ""
    place, _, statistic = where.partition(", ")
    leaf = place.replace(" sample ", "_sample_").replace(" temp=", "_temp_").replace(" ", "_")
    base = Path(report_path).parent / "spec" / bench

    # a statistic over samples ("..., 3sigma of 10 samples") adds up the runs of its samples
    logs = sorted(base.glob(f"{leaf}_sample_*/command.log")) if statistic else [base / leaf / "command.log"]
    if not logs:
        raise RecordError(f"{base}: no sample runs for {where!r}")
    total = 0
    for log in logs:
        found = figures(log)
        if "retried_runs" not in found:
            raise RecordError(f"{log}: the bench printed no retried_runs")
        total += int(found["retried_runs"])
    return total


def report_rows(report, values, rows, retried=None):
    """(row, corner, figure, value, unit, limit, status, source, retried runs) for every value of every row, and a
    line for a row without one. retried gives the retried_runs of a value's bench run."""
    retried = retried or (lambda figure, where: "")
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict):
        raise RecordError("the report holds no spec check, so it is not the report of a whole sign-off run")
    items = {item["name"]: item for item in spec.get("items", [])}
    found = []
    for row in rows:
        name, figure = row["name"], row.get("figure", "")
        flags = [word for word, holds in (("stretch", row.get("stretch")), ("open", "pending" in items.get(name, {})))
                 if holds]
        suffix = f" ({', '.join(flags)})" if flags else ""
        mine = [(where, value) for each, where, value in values if each == name]
        for where, value in mine:
            word = "met" if within(row, value) else "missed"
            found.append((name, where, figure, value, row.get("unit", ""), limit_text(row), word + suffix,
                          row_source(figure), retried(figure, where)))
        if not mine:
            found.append((name, "", figure, "", row.get("unit", ""), limit_text(row), "not measured" + suffix,
                          row_source(figure), ""))
    return found


def checkout_meta(report_path):
    """The commit of the checkout that a report was made in, such as a clean clone of CI."""
    result = subprocess.run(["git", "-C", str(Path(report_path).resolve().parent), "log", "-1", "--format=%h"],
                            capture_output=True, text=True)
    return [("report commit", result.stdout.strip())] if result.returncode == 0 and result.stdout.strip() else []


def rows_record(report_path, destination, arguments):
    report_path = Path(report_path)
    if not report_path.exists():
        raise RecordError(f"{report_path}: no report; give the report.json of a signoff run")
    report = json.loads(report_path.read_text())
    stamp_ = report_path.parent / "run.txt"
    meta = [("what", f"every row of the sign-off of {report.get('name', 'unknown')} at every corner and sample "
                     f"where it ran, verdict {report.get('verdict', 'unknown')}"),
            ("source", "per row: extracted (whole-filter benches), schematic (block benches) or model"),
            ("report", shown(report_path)), ("verdict", str(report.get("verdict", "unknown"))), ("signoff version", str(report.get("version", "unknown"))),
            *(run_meta(report_path.parent) if stamp_.exists() else []), *checkout_meta(report_path),
            *own_meta(arguments)]
    commands = command_benches()
    meta.insert(2, ("retried runs", "per value: the runs of its bench that stopped on their time step and passed on "
                                    "70% of it, blank for a plain deck"))
    return write(destination, meta, ["row", "corner", "figure", "value", "unit", "limit", "status", "source",
                                      "retried_runs"],
                 report_rows(report, report_values(report_path), spec_rows(),
                             lambda figure, where: retried_runs(report_path, figure, where, commands)))


# The model's runs: make model-records after make thd-sweep

def _csv(path):
    path = Path(path)
    if not path.exists():
        raise RecordError(f"{path}: missing; the bench did not finish")
    with open(path, newline="") as file:
        return list(csv.DictReader(file))


def _finished(run_, names):
    missing = [name for name in names if name not in run_.figures]
    if missing:
        raise RecordError(f"{run_.folder}: the bench printed no {', '.join(missing)}, so the run did not finish")


def model_records(outs, destination, arguments):
    """model_fit.csv, model_f0_code.csv and model_points.csv in the destination folder, from model bench runs at
    several corners."""
    from .model import POINT_COLUMNS, SPANS
    fit_rows, f0_rows, point_rows, meta_runs = [], [], [], []
    for out in outs:
        bench = run(out, "model")
        _finished(bench, ("f0_error_pct", "code", *(span for _, span, _ in SPANS)))
        fit = json.loads((bench.folder / "fit.json").read_text())
        for name, value in fit["values"].items():
            fit_rows.append((bench.corner, name, value, fit["units"].get(name, "")))
        for row in _csv(bench.folder / "model_f0_code.csv"):
            f0_rows.append((bench.corner, f"{bench.temp_c:g}", int(row["code"]), float(row["f0_khz"])))
        for row in _csv(bench.folder / "model_points.csv"):
            point_rows.append((bench.corner, *(row[name] for name in POINT_COLUMNS)))
        meta_runs += run_meta(out)
    source = [("source", "model"), ("netlist", "the Verilog-A model model/risbi.va, its parameters fitted from block "
                                               "runs at the same corner")]
    destination = Path(destination)
    write(destination / "model_fit.csv", [("what", "the model's parameters at each corner, as the model bench fitted them"),
                                          *source, *meta_runs, *own_meta(arguments)],
          ["corner", "parameter", "value", "unit"], fit_rows)
    compared = [("source", "model against the transistor filter (extracted resonator), each at the point's "
                           "temperature and the corner's process and supply"),
                ("netlist", "the Verilog-A model model/risbi.va, its parameters fitted from block runs at the corner's "
                            "process and supply and at 0, 27 and 70 C")]
    write(destination / "model_points.csv", [("what", "f0, -3 dB bandwidth and gain at f0 of the model and the transistor "
                                                      "filter at codes 0, 31 and 63 and at 0, 27 and 70 C"),
                                             *compared, *meta_runs, *own_meta(arguments)],
          ["corner", *POINT_COLUMNS], point_rows)
    return write(destination / "model_f0_code.csv", [("what", "f0 of the model against the tune code"), *source,
                                                     *meta_runs, *own_meta(arguments)],
                 ["corner", "temp_c", "code", "f0_khz"], f0_rows)


THD_FIGURES = ("code", "vin_1db_mvpp", "vin_top_mvpp", "noise_uvrms", "dynamic_range_db", "phase_change_deg",
               "transistor_phase_change_deg", "transistor_thd_dbc", "model_thd_dbc", "transistor_phase_deg",
               "model_phase_deg")


def thd_records(outs, destination, arguments):
    """thd_CORNER.csv and thd_freq_CORNER.csv of each THD bench run, and thd_summary.csv over them all."""
    destination = Path(destination)
    summary, meta_runs = [], []
    for out in outs:
        bench = run(out, "thd")
        _finished(bench, THD_FIGURES)
        figures_ = bench.figures
        meta = [("source", "model, with the transistor filter's tones (extracted resonator) marked extracted"),
                ("corner", bench.corner), ("temp c", f"{bench.temp_c:g}"), ("code", str(int(figures_["code"]))),
                *run_meta(out), *own_meta(arguments)]
        rows = _csv(bench.folder / "thd.csv")
        write(destination / f"thd_{bench.corner}.csv",
              [("what", f"THD and output phase at 100 kHz against the input, {corner_label(bench)}"), *meta],
              ["vin_mvpp", "thd_dbc", "phase_deg", "source"],
              [(row["vin_mvpp"], row["thd_dbc"], row["phase_deg"], row["source"]) for row in rows])
        rows = _csv(bench.folder / "thd_freq.csv")
        write(destination / f"thd_freq_{bench.corner}.csv",
              [("what", f"THD of the model at 300 mVpp against the tone frequency, {corner_label(bench)}"), *meta],
              ["f_khz", "thd_dbc"], [(row["f_khz"], row["thd_dbc"]) for row in rows])
        reached = figures_.get("vin_46dbc_mvpp")
        summary.append((bench.corner, "not reached" if reached is None else f"{reached:.0f}",
                        f"{figures_['vin_1db_mvpp']:.0f}", f"{figures_['noise_uvrms']:.1f}",
                        f"{figures_['dynamic_range_db']:.1f}", f"{figures_['phase_change_deg']:.2f}",
                        f"{figures_['transistor_phase_change_deg']:.2f}", f"{figures_['transistor_thd_dbc']:.1f}",
                        f"{figures_['model_thd_dbc']:.1f}", f"{figures_['transistor_phase_deg']:.2f}",
                        f"{figures_['model_phase_deg']:.2f}"))
        meta_runs += run_meta(out)
    return write(destination / "thd_summary.csv",
                 [("what", "input at -46 dBc and at 1 dB compression on the model, the dynamic range from the lower "
                           "of the two over the output noise from 95 to 105 kHz (transistor .noise at the corner), "
                           "and THD and phase at 300 mVpp from the model and the transistor filter"),
                  ("source", "model, with the transistor filter (extracted resonator) for the noise and the "
                             "transistor columns"), *meta_runs, *own_meta(arguments)],
                 ["corner", "vin_46dbc_mvpp", "vin_1db_mvpp", "noise_uvrms", "dynamic_range_db", "phase_change_deg",
                  "transistor_phase_change_deg", "transistor_thd_dbc", "model_thd_dbc", "transistor_phase_deg",
                  "model_phase_deg"], summary)


# Command line

def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    parser = argparse.ArgumentParser(prog="python -m risbi.records", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="what", required=True)

    runner = commands.add_parser("run", help="run a command that fills a folder, then stamp the folder")
    runner.add_argument("folder")
    runner.add_argument("command", nargs=argparse.REMAINDER)

    for name in ("ac", "wake", "noise", "stress"):
        each = commands.add_parser(name, help=f"{name} record from one bench output folder")
        each.add_argument("out")
        each.add_argument("--to", required=True)
    f0 = commands.add_parser("f0", help="f0 against code from several trim output folders")
    f0.add_argument("outs", nargs="+")
    f0.add_argument("--to", required=True)
    for name in ("model", "thd"):
        each = commands.add_parser(name, help=f"the {name} records from {name} bench output folders")
        each.add_argument("outs", nargs="+")
        each.add_argument("--to", required=True, help="folder of the records")
    rows = commands.add_parser("rows", help="every spec row of a signoff report.json")
    rows.add_argument("report")
    rows.add_argument("--to", required=True)

    options = parser.parse_args(arguments)
    try:
        if options.what == "run":
            command = options.command[1:] if options.command[:1] == ["--"] else options.command
            if not command:
                parser.error("run needs a command after the folder")
            # The commit is taken before the run, since the tree may change while it goes on.
            tree = commit()
            status = subprocess.call(command, cwd=ROOT)
            # signoff sim exits 1 when a row is missed, and a missed row is still a figure to record. A bench
            # that printed nothing leaves the record's maker without its figures, which it refuses.
            finished = (Path(options.folder) / "spec" / "values.csv").exists()
            if status == 0 or (status == 1 and finished):
                stamp(options.folder, " ".join(shlex.quote(word) for word in command), tree, status)
                return 0
            return status
        makers = {"ac": (ac_record, "out"), "wake": (wake_record, "out"), "noise": (noise_record, "out"),
                  "stress": (stress_record, "out"), "model": (model_records, "outs"), "thd": (thd_records, "outs"),
                  "f0": (f0_code_record, "outs"), "rows": (rows_record, "report")}
        maker, source = makers[options.what]
        path = maker(getattr(options, source), options.to, arguments)
    except (RecordError, raw.RawError, ValueError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

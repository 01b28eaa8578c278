"""ngspice runs for the command benches, inside the sign-off tool or by hand."""

import os
import re
import signal
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"

_ERROR = re.compile(r"^\s*(Error\b|ERROR\b|error:)|(?i:timestep too small)")


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float


def corner():
    """The corner that the sign-off tool runs, or the typical one outside it."""
    return Corner(os.environ.get("SIGNOFF_CORNER", "tt_3v3_27"),
                  float(os.environ.get("SIGNOFF_VDD", 3.3)),
                  float(os.environ.get("SIGNOFF_TEMP", 27)))


def _under_signoff():
    return bool(os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"))


def _kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's models can't be found")
    return Path(root, KIT, "libs.tech", "ngspice")


def header(netlists=()):
    """Model, temperature and cell lines for a deck.

    Under the sign-off tool these are its header and netlist, and netlists is ignored. By hand they are the
    kit's typical corner at 27 C and 3.3 V, and the given netlists (build/netlist/NAME.spice or plain SPICE).
    """
    if _under_signoff():
        return "".join(f'.include "{os.path.abspath(os.environ[key])}"\n' for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))

    models = _kit_folder() / "models"
    lines = [f".lib {models}/cornerMOShv.lib mos_tt",
             f".lib {models}/cornerRES.lib res_typ",
             f".lib {models}/cornerCAP.lib cap_typ"]
    options = _project_options()
    if options:
        lines.append(f".option {options}")
    typical = corner()
    lines += [f".temp {typical.temp:g}", f".param vdd={typical.vdd:g}"]
    text = "\n".join(lines) + "\n"
    return text + cells_text(netlists)


def _project_options():
    """The [spice] options of the project's sign-off configuration, so that a run by hand matches one under the tool."""
    path = ROOT / "signoff" / "risbi.toml"
    if not path.exists():
        return ""
    with open(path, "rb") as file:
        return str(tomllib.load(file).get("spice", {}).get("options", ""))


def cells_text(netlists):
    """The netlists' subcircuits, each once.

    xschem comments out the top .subckt and .ends lines of the cell that it netlists, and ends the file with
    .end. We restore the former and drop the latter, so the text is inlined here instead of included.
    """
    chunks, seen = [], set()
    for path in map(Path, netlists):
        if not path.exists():
            raise FileNotFoundError(f"no netlist {path}; run make netlist first")
        kept, skipping = [f"* cells from {path.resolve()}"], False
        for line in path.read_text().splitlines():
            line = re.sub(r"^\*\*(\.subckt|\.ends)\b", r"\1", line, flags=re.IGNORECASE)
            words = line.split()
            first = words[0].lower() if words else ""
            if first == ".end":
                continue
            if first == ".subckt" and len(words) > 1:
                name = words[1].lower()
                skipping = name in seen
                seen.add(name)
            if not skipping:
                kept.append(line)
            if first == ".ends":
                skipping = False
        chunks.append("\n".join(kept) + "\n")
    return "".join(chunks)


def _environment(folder):
    environment = dict(os.environ, PDK=KIT, OPENBLAS_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" in os.environ and Path(os.environ["SPICE_USERINIT_DIR"], ".spiceinit").exists():
        # The tool's own start-up file loads the kit's OSDI models and its settings. ngspice reads a .spiceinit
        # in the working folder instead of that one, so we must not leave the kit's copy there.
        local = folder / ".spiceinit"
        if local.exists() and local.read_text() == _spiceinit():
            local.unlink()
        return environment

    (folder / ".spiceinit").write_text(_spiceinit())
    return environment


def _spiceinit():
    text = (_kit_folder() / ".spiceinit").read_text()
    return text + "\nset num_threads=1\n"


# A transient that stops with "timestep too small" is run once more with 70% of its largest step, on the same
# tolerances and method, and the deck and log of that second run are kept. Every such run is listed in
# RETRIED, and each command bench prints how many there were, so that a figure from a finer grid shows. No
# other failure is repeated: a stop is a circuit or deck fault, and other tolerances would move the figures.
SHORTER_STEP = "shorter step"
RETRIED = []
_STEP_FAILURE = re.compile(r"(?i)timestep too small|transient op failed")
_TRAN = re.compile(r"(?im)^(\.tran\s+)(\S+)\s+(\S+)(.*)$")


class StepFailure(RuntimeError):
    """ngspice gave up on its time step or on the operating point."""


def run(deck_text, folder, name, minutes=20, retry=True):
    """Run ngspice -b on the deck in folder and return (log text, raw file path).

    Raises RuntimeError on a non-zero exit, a line starting with Error or error:, a "timestep too small", a timeout
    or a missing raw file. A transient that stops on its time step is repeated once on a finer grid unless retry
    is false, and the run is added to RETRIED. ngspice writes every analysis of the deck into the raw file, so
    read its last plot or pick one by name. Keep run and analysis commands out of .control, since ngspice then
    simulates everything twice.
    """
    text = deck_text if deck_text.endswith("\n") else deck_text + "\n"
    try:
        return _run_once(text, folder, name, minutes)
    except StepFailure:
        if not retry or not _TRAN.search(text):
            raise
    result = _run_once(_with_shorter_step(text), folder, name, minutes)
    RETRIED.append(str(Path(folder, name)))
    return result


def retried_count():
    """How many runs of this process needed the finer time grid."""
    return len(RETRIED)


def _with_shorter_step(deck_text, share=0.7):
    """The deck with its .tran's largest step at share of what it was (of its print step where it gives none)."""
    def shorter(match):
        head, step, stop, rest = match.groups()
        words = rest.split()
        numbers = [word for word in words if word.lower() != "uic"]
        largest = numbers[1] if len(numbers) > 1 else step
        start = numbers[0] if numbers else "0"
        uic = " uic" if any(word.lower() == "uic" for word in words) else ""
        return f"{head}{step} {stop} {start} {value(largest) * share:.6g}{uic}"
    text = deck_text if deck_text.endswith("\n") else deck_text + "\n"
    return _TRAN.sub(shorter, text)


_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


def value(text):
    """A SPICE number with its scale suffix (1e-07, 100n, 0.1u, 2.4meg)."""
    match = _NUMBER.match(text)
    if not match:
        raise ValueError(f"cannot read {text!r} as a number")
    number, suffix = match.groups()
    return float(number) * _SCALE.get((suffix or "").lower(), 1.0)


def _run_once(deck_text, folder, name, minutes):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    raw = folder / f"{name}.raw"
    deck.write_text(deck_text)
    raw.unlink(missing_ok=True)
    environment = _environment(folder)

    process = subprocess.Popen(["ngspice", "-b", deck.name, "-r", raw.name], cwd=folder, env=environment,
                               stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True, errors="replace", start_new_session=True)
    try:
        out, err = process.communicate(timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise RuntimeError(f"ngspice ran {name}.sp for more than {minutes:g} minutes and was stopped") from None
    log = out + err
    (folder / f"{name}.log").write_text(log)

    problem = _first_error(log)
    if problem:
        kind = StepFailure if _STEP_FAILURE.search(problem) else RuntimeError
        raise kind(f"ngspice failed on {name}.sp: {problem} (log in {folder / name}.log)")
    if process.returncode != 0:
        raise RuntimeError(f"ngspice exited with {process.returncode} on {name}.sp (log in {folder / name}.log)")
    if not raw.exists():
        raise RuntimeError(f"ngspice left no {raw.name}: the deck ran no analysis (log in {folder / name}.log)")
    return log, raw


def _first_error(log):
    lines = log.splitlines()
    for number, line in enumerate(lines):
        if not _ERROR.search(line):
            continue
        text = line.strip()

        # ngspice gives the offending line and the reason on the two lines after this one
        if text.lower().startswith("error on line"):
            text = ": ".join([text.rstrip(":"), *(more.strip() for more in lines[number + 1:number + 3] if more.strip())])
        return text[:300]
    return ""

"""Testbench around the whole filter, shared by the command benches."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "risbi.spice"

TONE_HZ = 100e3
TONE_VPP = 0.3
SOURCE_OHM = 1e3
CODE_OHM = 10e3
PIN_F = 1e-12
LOAD_F = 1e-12
CM_OFFSET_V = 0.05
# the other end of the input's range: common mode at vcm - 50 mV, and a source stiff against the input cell
LOW_CM_OFFSET_V = -0.05
STIFF_OHM = 1.0
EDGE_S = 100e-9


@dataclass(frozen=True)
class Source:
    """The differential input's common mode against the vcm pin and its resistance per side."""
    cm_offset_v: float = CM_OFFSET_V
    ohm: float = SOURCE_OHM


SOURCE = Source()


def drive(cm_offset_v=CM_OFFSET_V, ohm=SOURCE_OHM):
    """Drive the input of every deck written from now on from this source."""
    global SOURCE
    SOURCE = Source(cm_offset_v, ohm)


def code_bits(code):
    if not 0 <= code <= 63:
        raise ValueError(f"tune code {code} is outside 0 to 63")
    return [(code >> bit) & 1 for bit in range(6)]


def harness(code, enable_at=None, tone=False, ac=False, tone_vpp=TONE_VPP, tone_hz=TONE_HZ, supply_ac=False,
            top=TOP):
    """Supply, pins and loads around xdut. en is high from the start unless enable_at is given."""
    supply = " ac 1" if supply_ac else ""
    lines = [f".include \"{top}\"", f"vsup vdd 0 dc {{vdd}}{supply}", f".param pin_v={pin_level()}"]

    # Tune code, static, through the pin's source resistance onto its pad and ESD capacitance. Without the
    # capacitance a code pin fed through 10 kohm stopped runs at the en edge with "timestep too small".
    for bit, level in enumerate(code_bits(code)):
        lines.append(f".param code{bit}={level}")
        lines.append(f"vcode{bit} code{bit}s 0 {{code{bit}*pin_v}}")
        lines.append(f"rcode{bit} code{bit}s code{bit} {CODE_OHM:g}")
        lines.append(f"ccode{bit} code{bit} 0 {PIN_F:g}")

    # enable with a real edge
    if enable_at is None:
        lines.append("ven ens 0 {pin_v}")
    else:
        lines.append(f"ven ens 0 pwl(0 0 {enable_at:g} 0 {enable_at + EDGE_S:g} {{pin_v}})")
    lines.append("ren ens en 1k")
    lines.append(f"cen en 0 {PIN_F:g}")

    # input at vcm + 50 mV unless a bench drives it otherwise, taken from the vcm pin, through the source
    # resistance
    lines.append(f"ecm incm 0 vcm 0 1")
    lines.append(f"voff incmo incm {SOURCE.cm_offset_v:g}")
    amplitude = tone_vpp / 4
    sine = f" sin(0 {amplitude:g} {tone_hz:g})" if tone else ""
    sine_n = f" sin(0 {-amplitude:g} {tone_hz:g})" if tone else ""
    ac_p = " ac 0.5" if ac else ""
    ac_n = " ac 0.5 180" if ac else ""
    lines.append(f"vinp inps incmo dc 0{ac_p}{sine}")
    lines.append(f"vinn inns incmo dc 0{ac_n}{sine_n}")
    lines.append(f"rsp inps inp {SOURCE.ohm:g}")
    lines.append(f"rsn inns inn {SOURCE.ohm:g}")

    # next stage's load
    lines.append(f"clp outp 0 {LOAD_F:g}")
    lines.append(f"cln outn 0 {LOAD_F:g}")
    lines.append("xdut vdd 0 en code0 code1 code2 code3 code4 code5 inp inn outp outn vcm risbi")
    return lines


def pin_level():
    """High level of the en and code pins: vdd, or the sign-off tool's pin_v where a run sets it."""
    level = os.environ.get("SIGNOFF_PIN_V")
    return f"{float(level):g}" if level else "{vdd}"


def code_params(code):
    return " ".join(f"code{bit}={level}" for bit, level in enumerate(code_bits(code)))


def run_folder(name):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# Runs of the whole filter

CELLS = ["ota", "mrc_r1", "mrc_r5", "mrc_r10", "mrc_r20", "resonator", "bias", "dac_mux", "dac_nor", "dac_unit", "dac",
         "vbuf", "pdctl"]
SAVED = "v(vdd) v(outp) v(outn) v(inps) v(inns) v(vcm) v(xdut.vc1) v(xdut.vc2) v(xdut.rstb) i(vsup)"
DEAD_BIAS_A = 50e-6

# Newton from scratch often fails on the whole filter: the bias, pdctl's hysteresis and six common-mode loops
# give it several solutions to wander between, and nodes that only leakage holds (the DAC tree's off
# branches, everything with en low) leave the matrix ill-conditioned. So every AC and noise run starts Newton
# from the state that a short transient from enable settles to, and a 1 Tohm shunt at every node, far below
# any conductance that matters here, keeps the matrix regular. ngspice's own fallback, a 10 us transient,
# stops before pdctl releases the reset, so a run that needed it is refused.
SHUNT = ".options rshunt=1e12"

# The whole filter's settling, AC, tone and rejection runs solve with ngspice's KLU in place of Sparse
# 1.3, at the same tolerances. Run alone, it took an AC run (slow, code 47) in 55% of the time, a settling run
# (typical) in 77% and a wake-up run (typical) in 83%, with the AC response equal to 5e-6, the settled nodes to
# 4 uV, the tone phases (typical) to 4e-5 deg and the wake-up to 1 ns (runs in doc/failures.rst, "CI over its
# 20 minutes"). ngspice has no .noise with KLU, so the noise run keeps Sparse. So do the stress bench's
# operating points, since KLU once reported nodes that only leakage holds in power-down as singular
# (doc/failures.rst, "Power-down operating point at slow transistors with bcs passives"), and the wake-up run,
# since KLU stopped where pdctl's Schmitt trigger regenerates (doc/failures.rst, "KLU stops where pdctl
# releases the reset").
KLU = ".options klu"

# The settling run is at one code. The nodes that follow the code are moved to each run's own code by the
# DAC's structure. A code line takes the level of a line whose bit had the same value, a tree node and vtap
# take the tap that the code selects, and vc1 keeps its offset from vtap. With them Newton needs about 30
# iterations for an AC run at typical, and without them it took about 1000 with dynamic gmin stepping. Left at
# the settling code's levels, the gate lines held Newton away from the operating point at slow, so a node that
# no rule covers is left to Newton.
CODE_DEPENDENT = ("v(xdut.xdac.", "v(code", "v(xdut.vtap)", "v(xdut.vc1)")
STRING_NODE = re.compile(r"v\(xdut\.xdac\.(tap\[\d+\]|offset\[\d+\]|m1[ac]|(?:xunit\[\d+\]\.)?xr(?:\[\d+\]|\d)\.dt)\)")
CODE_LINE = re.compile(r"(v\((?:code|xdut\.xdac\.(?:x?selb?|codeb)\[))(\d)((?<=code\d)s?\)|(?<=\[\d)\](?:\.mid)?\))")
TREE_NODE = re.compile(r"v\(xdut\.xdac\.tree(\d)\[(\d+)\]\)")
# The slowed enable's nodes sit at the same level at every code. Left to Newton, they took an AC run's operating
# point at typical from 16 iterations to 55, since the starved stage gives Newton little to pull on.
ENABLE_NODE = re.compile(r"v\(xdut\.xdac\.(ens|enbd|enp|enn)\)")
SETTLE_CODE = 31
# The settled state only starts Newton, so it need not be final. At slow, 80 us gave every figure of the trim
# bench to the printed digits of a 150 us run, in 78% of its settling time.
SETTLE_S = 80e-6
_settled = {}


class NoOperatingPoint(RuntimeError):
    """Newton found no operating point and ngspice fell back to a transient one."""


def check_operating_point(log, what):
    if "transient op" in log.lower():
        raise NoOperatingPoint(f"no operating point by Newton for {what}, only ngspice's transient fallback")


def check_running(point, what):
    """The operating point's supply current, after checking that the bias runs and the reset is released."""
    idd = -float(point["i(vsup)"][0])
    if idd < DEAD_BIAS_A:
        raise RuntimeError(f"supply current {idd * 1e6:.3g} uA at {what}: the bias is dead")
    if float(point["v(xdut.rstb)"][0]) < float(point["v(vdd)"][0]) / 2:
        raise RuntimeError(f"rstb is low at {what}: the operating point holds the filter in reset")
    return idd


def settled_state(folder, code=SETTLE_CODE, target=None):
    """.nodeset lines from the end of a transient from enable, one run for each folder and code.

    A run at a code of its own keeps every node. From the shared run the nodes that follow the code are moved
    to the target code, or left out without one.
    """
    values = _settled_values(folder, code)
    if code != SETTLE_CODE:
        return _nodesets(values)
    kept = {name: value for name, value in values.items() if not name.startswith(CODE_DEPENDENT)}
    if target is not None:
        kept.update(at_code(values, code, target))
    return _nodesets(kept)


def _settled_values(folder, code):
    from . import raw, spice
    key = (Path(folder), code)
    if key not in _settled:
        text = deck(f"RISBI settling from enable at code {code}", [*harness(code, enable_at=1e-6), SHUNT, KLU,
                                                                   f".tran 0.5u {SETTLE_S:g}"])
        log, path = spice.run(text, folder, "settle" if code == SETTLE_CODE else f"settle_{code:02d}")
        check_operating_point(log, "the settling run")
        record = raw.read(path, "transient")
        values = {name.lower(): float(record[name][-1].real) for name in record.names()
                  if name.lower().startswith("v(") and "#" not in name}
        if not values:
            raise RuntimeError("the settling run saved no node voltage")
        _settled[key] = values
    return _settled[key]


def _nodesets(values):
    return [f".nodeset {name}={value:.6g}" for name, value in sorted(values.items())]


def at_code(values, code, target):
    """The code-dependent node voltages of a state settled at code, moved to the target code where a rule gives them."""
    settled_bits, target_bits = code_bits(code), code_bits(target)
    moved = {}
    for name, value in values.items():
        if not name.startswith(CODE_DEPENDENT):
            continue
        if STRING_NODE.fullmatch(name) or ENABLE_NODE.fullmatch(name):
            moved[name] = value
            continue

        line = CODE_LINE.fullmatch(name)
        if line:
            bit = int(line[2])
            donors = [bit] + [other for other in range(6) if other != bit]
            donor = next((other for other in donors if settled_bits[other] == target_bits[bit]), None)
            source = None if donor is None else f"{line[1]}{donor}{line[3]}"
            if source in values:
                moved[name] = values[source]
            continue

        node = TREE_NODE.fullmatch(name)
        if node:
            level, index = int(node[1]), int(node[2])
            tap = f"v(xdut.xdac.tap[{index * 2 ** level + target % 2 ** level}])"
            if tap in values:
                moved[name] = values[tap]

    tap = f"v(xdut.xdac.tap[{target}])"
    if tap in values and "v(xdut.vtap)" in values:
        moved["v(xdut.vtap)"] = values[tap]
        if "v(xdut.vc1)" in values:
            moved["v(xdut.vc1)"] = values[tap] + values["v(xdut.vc1)"] - values["v(xdut.vtap)"]
    return moved


def reuse_settled(source, folder, code=SETTLE_CODE):
    """Start the AC runs in folder from the state that source settled to, with no settling run of its own."""
    _settled[(Path(folder), code)] = _settled_values(source, code)


def operating_point(folder, code=SETTLE_CODE, target=None):
    return [*settled_state(folder, code, target), SHUNT, ".op"]


def netlists():
    return [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in CELLS]


def cell_text():
    """The text of the cell netlists that the runs simulate: the sign-off tool's, or build/netlist's by hand."""
    from . import spice
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        return Path(netlist).read_text()
    return spice.cells_text(netlists())


def resonator_netlist():
    """Which resonator netlist the run simulates, from the cell netlist that it includes."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist and Path(netlist).exists():
        lines = Path(netlist).read_text().splitlines()[:3]
        if any(line.startswith("* resonator, extracted") for line in lines):
            return f"resonator extracted from its layout ({netlist})"
        return f"resonator schematic ({netlist})"
    return f"resonator schematic ({ROOT / 'build' / 'netlist' / 'resonator.spice'})"


def deck(title, body):
    from . import spice
    return "\n".join([f"* {title}", spice.header(netlists()), *body, ".end"])


TEMP_LINE = re.compile(r"(?im)^\.temp\s+\S+[ \t]*$")


def at_temperature(celsius, folder, header=None):
    """Run every deck written from now on at celsius, whatever the corner's own temperature.

    header is the sign-off tool's header as it was given. A copy of it with its .temp line changed is written to
    folder and takes its place. Without one (a run by hand) the temperature goes to spice.header.
    """
    if header is None:
        os.environ["SIGNOFF_TEMP"] = f"{celsius:g}"
        return
    text, count = TEMP_LINE.subn(f".temp {celsius:g}", Path(header).read_text())
    if count != 1:
        raise RuntimeError(f"{header} has {count} .temp lines, where one was expected")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"header_{celsius:g}c.spice"
    copy.write_text(text)
    os.environ["SIGNOFF_HEADER"] = str(copy.resolve())


@dataclass(frozen=True)
class Response:
    code: int
    shape: object
    idd_a: float
    vc1_v: float
    vc2_v: float
    vcm_v: float


def ac_response(code, folder):
    """AC response of the filter at one code, with the operating point that it rests on."""
    from . import measure, raw, spice

    # Newton starts from the shared settling run. Where it still finds no operating point, which happened in a
    # few mismatch samples, the filter is settled once more at this code and Newton starts from there.
    for start in (SETTLE_CODE, code):
        text = deck(f"RISBI AC at code {code}", [*harness(code, ac=True), f".save {SAVED}",
                                                    *operating_point(folder, start, code), KLU,
                                                    ".ac dec 200 35k 260k"])
        try:
            log, path = spice.run(text, folder, f"ac_{code:02d}")
            check_operating_point(log, f"code {code}")
            break
        except (spice.StepFailure, NoOperatingPoint):
            if start == code:
                raise
    point = raw.read(path, "operating")
    idd = check_running(point, f"code {code}")
    sweep = raw.read(path, "ac")
    gain = (sweep["v(outp)"] - sweep["v(outn)"]) / (sweep["v(inps)"] - sweep["v(inns)"])
    shape = measure.bandpass(sweep.scale.real, gain)
    return Response(code, shape, idd, float(point["v(xdut.vc1)"][0]), float(point["v(xdut.vc2)"][0]),
                    float(point["v(vcm)"][0]))


# The DAC makes VC1 - VC2 = I Ru (50 + code), and every MOS resistor's conductance, so f0, goes nearly as
# VC1 - VC2. From one code's f0 that law puts the target within a few codes; the straight line between two
# codes either side of it then lands within one. The search so takes three or four AC runs where a bisection
# took six or seven, and chooses the same code.
DAC_OFFSET_STEPS = 50


def code_for_f0(code, f0_hz, target):
    """The code, as a real number, where f0 reaches the target if f0 goes as 50 + code."""
    return (DAC_OFFSET_STEPS + code) * target / f0_hz - DAC_OFFSET_STEPS


def search(folder, target=TONE_HZ, responses=None):
    """The code nearest the target f0 and that code's response. responses caches runs by code, and the codes
    already in it bound the search from the start."""
    from . import measure
    responses = {} if responses is None else responses

    def f0(code):
        if code not in responses:
            responses[code] = ac_response(code, folder)
        return responses[code].shape.f0_hz

    code, _, _ = measure.search_code(f0, target, predict=code_for_f0, known=sorted(responses))
    return responses[code]


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Gear's frequency error grows with the square of the step, and the phase of so narrow a filter follows f0 at
# about 0.023 deg/Hz. At 100 ns the tone's phase came out 3 deg behind the AC; at 25 ns it is about 0.2 deg.
TONE_STEP_S = 25e-9


def tone_run(code, folder, vin_vpp, settle_periods, window_periods, name, step_s=TONE_STEP_S):
    """The filter from its settled state with a tone at TONE_HZ switched on at zero, for THD and phase, with
    at most step_s between time points."""
    from . import raw, spice
    stop = (settle_periods + window_periods) / TONE_HZ
    text = deck(f"RISBI tone of {vin_vpp * 1e3:g} mVpp at code {code}", [
        *harness(code, tone=True, tone_vpp=vin_vpp), ".save v(outp) v(outn) v(inps) v(inns)",
        *settled_state(folder, target=code), SHUNT, KLU, f".tran {step_s:g} {stop:g} 0 {step_s:g}"])
    log, path = spice.run(text, folder, name, minutes=20)
    check_operating_point(log, f"the tone of {vin_vpp * 1e3:g} mVpp")
    return raw.read(path, "transient"), stop


NOISE_BAND_HZ = (95e3, 105e3)


def noise_run(code, folder):
    """Output noise of outp - outn at a code by .noise, with every device's share. Returns the noise plot.

    The default solver: KLU breaks .noise."""
    from . import raw, spice
    text = deck(f"RISBI output noise at code {code}", [
        *harness(code, ac=True), *operating_point(folder, target=code),
        f".noise v(outp,outn) vinp lin 121 {NOISE_BAND_HZ[0] - 1e3:g} {NOISE_BAND_HZ[1] + 1e3:g} 1"])
    log, path = spice.run(text, folder, "noise")
    check_operating_point(log, "the noise run")
    return raw.read(path, "noise spectral")

"""The Verilog-A model of the filter: its parameters from block simulations at one corner and three
temperatures, and its runs."""

import json
import math
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, raw, spice, testbench

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "risbi.va"
MRC_TYPES = ("r1", "r5", "r10", "r20")
FIT_CODES = (0, 21, 42, 63)

# Every block is fitted at these temperatures, and each parameter is the quadratic through its three values
TEMPERATURES = (0.0, 27.0, 70.0)
TNOM = 27.0

# The OTA is fitted at mid-code, and so is the integrating capacitance, at TNOM only
FIT_CODE = 31
SHUNT = ".options rshunt=1e12"

# The OTA's phase is fitted over the band that the filter's f0 covers from code 0 to 63 at every corner
OTA_BAND_HZ = (60e3, 150e3)

# The MOS resistors' odd terms are fitted over the differential swing that the THD record reaches, about
# 1 V across an input resistor at the -46 dBc level.
MRC_SWING_V = 1.0

# Per-side swing of the OTA output sweep, well past its limit
SWING_SWEEP_V = 2.4

# kit devices of the integrator, as drawn in the resonator cell
RZ_DEVICE = "rppd w=9u l=4u b=0 m=1"
C_DEVICE = "cap_cmim w=30u l=30u m=36"

# The summing node's wiring outside the OTA: the top level's estimate of the coupling wires
SUM_WIRE_F = 50e-15

# the model against the transistor filter
CHECK_CODES = (0, 31, 63)


@dataclass
class Fit:
    """Model parameters at one temperature, each from a block simulation at this corner."""
    temp: float = TNOM
    values: dict = field(default_factory=dict)
    notes: dict = field(default_factory=dict)

    def set(self, name, value, unit=""):
        if not math.isfinite(value):
            raise ValueError(f"the fitted {name} is {value!r} at {self.temp:g} C")
        self.values[name] = float(value)
        self.notes[name] = unit

    def run_name(self, name):
        return f"{name}_{self.temp:g}c"


MODEL_PARAMETERS = ("vd0", "vd_step", "vcm_v", "c", "rz", "cn", "cz", "co", "a0", "ota_fp1", "ota_tz", "ota_tp", "ota_rout",
                    "ota_rdc", "ota_cout", "ota_vlim", "ota_sharp") + tuple(f"{kind}_{term}" for kind in MRC_TYPES for term in (
                        "g0", "g1", "g2", "a30", "a31", "a32", "a50", "a51", "a52", "cf0", "cf1", "gt0", "gt1", "gt2", "ct0", "ct1")) + (
                        "r5_kcm0", "r5_kcm1", "r5_kcm2")


@dataclass
class Model:
    """The fits at every temperature and the model card made from them. values are the fit at the corner's
    own temperature, for the printed figures."""
    fits: dict
    parameters: dict
    temp: float

    @property
    def values(self):
        return self.fits[self.temp].values

    @property
    def notes(self):
        return self.fits[self.temp].notes

    def model_line(self, code):
        words = [f"code={code}", f"tnom={TNOM:g}"] + [f"{name}={value:.9g}" for name, value in self.parameters.items()]
        return ".model risbi_fit risbi " + " ".join(words)


def thermal(fits):
    """Each model parameter as its value at TNOM and the first and second order terms in T - TNOM, the
    quadratic through the fits at the three temperatures."""
    temps = sorted(fits)
    offsets = np.array(temps) - TNOM
    parameters = {}
    for name in MODEL_PARAMETERS:
        values = np.array([fits[temp].values[name] for temp in temps])
        second, first, zeroth = np.polyfit(offsets, values, len(temps) - 1)
        parameters[name] = float(zeroth)
        parameters[f"{name}_t1"] = float(first)
        parameters[f"{name}_t2"] = float(second)
    return parameters


def _deck(title, cells, body, temp=None):
    nets = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in cells]
    # a later .temp takes the place of the header's
    temperature = [] if temp is None else [f".temp {temp:g}"]
    return "\n".join([f"* {title}", spice.header(nets), *temperature, *body, ".end"])


def _supply_and_enable():
    return ["vdd vdd 0 {vdd}", "vens ens 0 {vdd}", "ren ens en 1k", "venbs enbs 0 0", "renb enbs enb 1k"]


# Control voltages against the code: bias, DAC and buffer together

CONTROL_CELLS = ["bias", "dac_mux", "dac_nor", "dac_unit", "dac", "vbuf"]


def _control(code):
    """Bias, DAC and buffer at a code, as at the top level. The DAC loads pbias and vc2, so every block
    bench that needs them takes them from here rather than from the bias cell alone."""
    lines = ["xbias vdd 0 en enb pbias vcm vc2 bias",
             "xdac vdd 0 en enb pbias vc2 code0 code1 code2 code3 code4 code5 vtap dac",
             "xvbuf vdd 0 en enb pbias vtap vc1 vbuf",
             "cvc1 vc1 0 400f", "cvc2 vc2 0 400f", "cvcm vcm 0 300f"]
    for bit, level in enumerate(testbench.code_bits(code)):
        lines.append(f"vcode{bit} code{bit} 0 {{{level}*vdd}}")
    return lines


def control(folder, fit):
    points = []
    for code in FIT_CODES:
        lines = [*_supply_and_enable(), *_control(code), SHUNT, ".op"]
        log, path = spice.run(_deck(f"RISBI model fit: control voltages at code {code}, {fit.temp:g} C", CONTROL_CELLS,
                                    lines, fit.temp), folder, fit.run_name(f"control_{code:02d}"), retry=False)
        testbench.check_operating_point(log, f"the control voltages at code {code}, {fit.temp:g} C")
        point = raw.read(path, "operating")
        points.append((code, float(point["v(vc1)"][0]), float(point["v(vc2)"][0]), float(point["v(vcm)"][0])))

    codes = np.array([p[0] for p in points], dtype=float)
    vd = np.array([p[1] - p[2] for p in points])
    step, offset = np.polyfit(codes, vd, 1)
    residual = float(np.max(np.abs(vd - (offset + step * codes))))
    fit.set("vd0", offset, "V")
    fit.set("vd_step", step, "V")
    fit.set("vd_residual_mv", residual * 1e3, "mV")
    fit.set("vc2_v", float(np.mean([p[2] for p in points])), "V")
    fit.set("vcm_v", float(np.mean([p[3] for p in points])), "V")
    return points


# MOS resistors: per-side current against the differential voltage across them, at a grid of VC1 - VC2

def mrc(folder, fit):
    low = fit.values["vd0"]
    high = low + 63 * fit.values["vd_step"]
    grid = np.linspace(max(low - 0.05, 0.1), high + 0.05, 9)
    step = (grid[1] - grid[0])
    lines = [f"vvc2 vc2 0 {fit.values['vc2_v']:.6g}", f"vvd vc1 vc2 {grid[0]:.6g}", f"vcm vcm 0 {fit.values['vcm_v']:.6g}",
             "vu u 0 0", "eap ap 0 value={v(vcm)+v(u)/2}", "ean an 0 value={v(vcm)-v(u)/2}"]
    for kind in MRC_TYPES:
        lines += [f"vb{kind}p b{kind}p vcm 0", f"vb{kind}n b{kind}n vcm 0",
                  f"x{kind} ap an b{kind}p b{kind}n vc1 vc2 0 mrc_{kind}"]
    points = 101
    lines.append(f".dc vu {-MRC_SWING_V:g} {MRC_SWING_V:g} {2 * MRC_SWING_V / (points - 1):.6g} "
                 f"vvd {grid[0]:.6g} {grid[-1] + step / 2:.6g} {step:.6g}")
    _, path = spice.run(_deck(f"RISBI model fit: MOS resistors at {fit.temp:g} C", [f"mrc_{kind}" for kind in MRC_TYPES], lines,
                              fit.temp), folder, fit.run_name("mrc"), retry=False)
    sweep = raw.read(path, "dc")
    u = sweep["v(u)"].real
    if u.size != points * grid.size:
        raise RuntimeError(f"the MOS resistor sweep has {u.size} points, not {points * grid.size}")

    for kind in MRC_TYPES:
        current = (sweep[f"i(vb{kind}p)"] - sweep[f"i(vb{kind}n)"]).real
        g, a3, a5 = [], [], []
        for index in range(grid.size):
            part = slice(index * points, (index + 1) * points)
            x, y = u[part], current[part]

            # The small-signal conductance is the slope at zero, and the odd terms are fitted over the swing on
            # top of it. A free linear term would take up some of the cubic's share and miss the slope by 1%.
            middle = int(np.argmin(np.abs(x)))
            linear = (y[middle + 1] - y[middle - 1]) / (x[middle + 1] - x[middle - 1])
            basis = np.vstack([x ** 3, x ** 5]).T
            (cubic, fifth), *_ = np.linalg.lstsq(basis, y - linear * x, rcond=None)
            g.append(linear)
            a3.append(cubic / linear)
            a5.append(fifth / linear)

        # G = vd (g0 + g1 vd + g2 vd^2), a3 and a5 quadratics in vd
        g2, g1, g0 = np.polyfit(grid, np.array(g) / grid, 2)
        for name, value in zip(("g0", "g1", "g2"), (g0, g1, g2)):
            fit.set(f"{kind}_{name}", value, "S/V")
        for term, values in (("a3", a3), ("a5", a5)):
            second, first, zeroth = np.polyfit(grid, values, 2)
            for order, value in enumerate((zeroth, first, second)):
                fit.set(f"{kind}_{term}{order}", value, "")
        model = grid * np.polyval([g2, g1, g0], grid)
        fit.set(f"{kind}_g_residual_pct", float(np.max(np.abs(model / np.array(g) - 1)) * 100), "%")

    feed(folder, fit, grid)
    input_common_mode(folder, fit, grid)
    return grid


def input_common_mode(folder, fit, grid):
    """The input resistor's conductance against the common mode of its far side, which the testbench's inputs
    hold 50 mV above vcm. At each VC1 - VC2 two copies see +-5 mV across them while that common mode is swept."""
    lines = [f"vvc2 vc2 0 {fit.values['vc2_v']:.6g}", f"vcm vcm 0 {fit.values['vcm_v']:.6g}",
             "voff off 0 0", "eoff mid vcm off 0 1"]
    for index, vd in enumerate(grid):
        lines.append(f"vvd{index} vc1_{index} vc2 {vd:.6g}")
        for copy, sign in (("a", 1), ("b", -1)):
            name = f"{copy}{index}"
            lines += [f"vp{name} p{name} mid {sign * 5e-3:g}", f"vn{name} n{name} mid {-sign * 5e-3:g}",
                      f"vbp{name} bp{name} vcm 0", f"vbn{name} bn{name} vcm 0",
                      f"x{name} p{name} n{name} bp{name} bn{name} vc1_{index} vc2 0 mrc_r5"]
    lines.append(".dc voff -0.1 0.1 0.01")
    _, path = spice.run(_deck(f"RISBI model fit: the input resistor against its common mode at {fit.temp:g} C", ["mrc_r5"],
                              lines, fit.temp), folder, fit.run_name("mrc_common_mode"), retry=False)
    sweep = raw.read(path, "dc")
    offset = sweep["v(off)"].real
    relative = []
    for index in range(grid.size):
        g = ((sweep[f"i(vbpa{index})"] - sweep[f"i(vbna{index})"])
             - (sweep[f"i(vbpb{index})"] - sweep[f"i(vbnb{index})"])).real / 0.02
        slope, level = np.polyfit(offset, g, 1)
        relative.append(slope / level)
    second, first, zeroth = np.polyfit(grid, relative, 2)
    for order, value in enumerate((zeroth, first, second)):
        fit.set(f"r5_kcm{order}", value, "1/V")


def feed(folder, fit, grid):
    """Each MOS resistor at the tone: one copy of every resistor at each VC1 - VC2, driven differentially on one
    side with the other side held at vcm. The imaginary part of the current that arrives gives the lag cf, and the
    current drawn from the driven side gives what each terminal sees to the common mode beyond G."""
    lines = [f"vvc2 vc2 0 {fit.values['vc2_v']:.6g}", f"vcm vcm 0 {fit.values['vcm_v']:.6g}", "vu u 0 dc 0 ac 1",
             "eap ap vcm u 0 0.5", "ean an vcm u 0 -0.5"]
    for index, vd in enumerate(grid):
        lines.append(f"vvd{index} vc1_{index} vc2 {vd:.6g}")
        for kind in MRC_TYPES:
            name = f"{kind}{index}"
            lines += [f"vap{name} ap ap{name} 0", f"van{name} an an{name} 0",
                      f"vb{kind}p{index} b{kind}p{index} vcm 0", f"vb{kind}n{index} b{kind}n{index} vcm 0",
                      f"x{name} ap{name} an{name} b{kind}p{index} b{kind}n{index} vc1_{index} vc2 0 mrc_{kind}"]
    lines.append(f".ac lin 1 {testbench.TONE_HZ:g} {testbench.TONE_HZ:g}")
    _, path = spice.run(_deck(f"RISBI model fit: MOS resistors at the tone at {fit.temp:g} C",
                              [f"mrc_{kind}" for kind in MRC_TYPES], lines, fit.temp), folder, fit.run_name("mrc_feed"),
                        retry=False)
    sweep = raw.read(path, "ac")
    omega = 2 * math.pi * testbench.TONE_HZ
    for kind in MRC_TYPES:
        admittance = np.array([complex(sweep[f"i(vb{kind}p{index})"][0] - sweep[f"i(vb{kind}n{index})"][0])
                               for index in range(grid.size)])
        cf = -admittance.imag / omega
        first, zeroth = np.polyfit(grid, cf, 1)
        fit.set(f"{kind}_cf0", zeroth, "F")
        fit.set(f"{kind}_cf1", first, "F/V")
        dc = conductance(fit, kind, grid)
        fit.set(f"{kind}_g_tone_pct", float(np.max(np.abs(admittance.real / dc - 1)) * 100), "%")

        # Both devices of a side conduct from the driven terminal, one into each side of the far pair, so the
        # terminal sees their sum while only their difference G arrives. The rest, and the gate and junction
        # capacitance, go to the common mode in half-circuit form.
        terminal = np.array([complex(sweep[f"i(vap{kind}{index})"][0] - sweep[f"i(van{kind}{index})"][0])
                             for index in range(grid.size)])
        second, first, zeroth = np.polyfit(grid, terminal.real - dc, 2)
        for order, value in enumerate((zeroth, first, second)):
            fit.set(f"{kind}_gt{order}", value, "S")
        first, zeroth = np.polyfit(grid, terminal.imag / omega, 1)
        fit.set(f"{kind}_ct0", zeroth, "F")
        fit.set(f"{kind}_ct1", first, "F/V")


def conductance(fit, kind, vd):
    v = fit.values
    return vd * (v[f"{kind}_g0"] + v[f"{kind}_g1"] * vd + v[f"{kind}_g2"] * vd * vd)


# Layout capacitance of the drawn resonator, read from the netlist that the benches simulate. By hand that is the
# schematic, which holds none.

# each integrator: OTA instance, summing, lead and output nets (p side, n side), and which output and lead nets
# are the integrating capacitor's plates
INTEGRATOR_NETS = (("x1", ("sump", "sumn"), ("zxp", "zxn"), ("xp", "xn"), {("xp", "zxn"), ("xn", "zxp")}),
                   ("x2", ("ysump", "ysumn"), ("zyp", "zyn"), ("yp", "yn"), {("yp", "zyn"), ("yn", "zyp")}))
OTA_PINS = ("vdd", "vss", "en", "enb", "pbias", "vcm", "inp", "inn", "outp", "outn")


def _netlist_text():
    path = os.environ.get("SIGNOFF_NETLIST") or ROOT / "build" / "netlist" / "resonator.spice"
    return Path(path).read_text()


def _subckt(text, name):
    """The lines of a subcircuit, its .subckt and .ends lines left out (xschem's commented forms too)."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.lstrip("*").split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1].lower() == name
            continue
        if inside and words and words[0].lower() == ".ends":
            return lines
        if inside:
            lines.append(line)
    return lines


def layout_capacitors(text=None):
    """Every capacitor of the drawn resonator as (net, net, farads). None in a schematic."""
    capacitors = []
    for line in _subckt(_netlist_text() if text is None else text, "resonator"):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC":
            capacitors.append((words[1].lower(), words[2].lower(), spice.value(words[3])))
    return capacitors


def layout_loads(capacitors):
    """Summing node, lead node and output capacitance to the common mode per side, in the half-circuit, averaged
    over both integrators of the resonator. A capacitor to the other side of the same pair counts twice. The
    integrating capacitor's own wiring stays in c, and the OTA's wiring goes into its fit."""
    totals = {"s": [], "z": [], "o": []}
    for instance, *pairs, plates in INTEGRATOR_NETS:
        for kind, pair in zip("szo", pairs):
            for side, net in enumerate(pair):
                other = pair[1 - side]
                total = 0.0
                for a, b, value in capacitors:
                    if net not in (a, b) or a == b:
                        continue
                    far = b if a == net else a
                    if far.startswith(instance + "_") or (net, far) in plates:
                        continue
                    total += 2 * value if far == other else value
                totals[kind].append(total)
    return {kind: float(np.mean(values)) if values else 0.0 for kind, values in totals.items()}


def drawn_ota(capacitors, text=None):
    """The OTA as drawn: its schematic with the wiring capacitance that the extraction gives the first
    integrator's OTA (instance x1 of the resonator), mapped onto its own nets. A net outside the OTA is taken as
    AC ground."""
    instance, summing, _, output, _ = INTEGRATOR_NETS[0]
    pins = dict(zip((*summing, *output), ("inp", "inn", "outp", "outn")))
    pins.update({name: name for name in ("vdd", "vss", "en", "enb", "pbias", "vcm")})

    def local(net):
        if net.startswith(instance + "_"):
            return net[len(instance) + 1:]
        return pins.get(net, "vss")

    lines = [f".subckt ota_drawn {' '.join(OTA_PINS)}", *_subckt(_netlist_text() if text is None else text, "ota")]
    for index, (a, b, value) in enumerate(capacitors):
        if a.startswith(instance + "_") or b.startswith(instance + "_"):
            if local(a) != local(b):
                lines.append(f"cw{index} {local(a)} {local(b)} {value:.6g}")
    return lines + [".ends ota_drawn"]


# OTA in the output integrator of the third resonator, loaded as there

INTEGRATOR = """\
evcm vcmbuf 0 vcm 0 1
vinp sump suma 0
vinn sumn sumb 0
x1 vdd 0 en enb pbias vcm suma sumb oxp oxn ota_drawn
xrzp yp czp 0 {rz}
xcip sumn czp {c}
xrzn yn czn 0 {rz}
xcin sump czn {c}
xr1o yp yn vcmbuf vcmbuf vc1 vc2 0 mrc_r1
xr20o yp yn vcmbuf vcmbuf vc1 vc2 0 mrc_r20
xr10d yp yn sumn sump vc1 vc2 0 mrc_r10
xr1i vcmbuf vcmbuf sumn sump vc1 vc2 0 mrc_r1
xr10i vcmbuf vcmbuf sumn sump vc1 vc2 0 mrc_r10
cpinp yp 0 1p
cpinn yn 0 1p
cwop yp 0 100f
cwon yn 0 100f
cwsp sump 0 50f
cwsn sumn 0 50f"""


def _ota_run(folder, fit, code, name, excitation):
    lines = [*drawn_ota(layout_capacitors()), *_supply_and_enable(), *_control(code),
             INTEGRATOR.format(rz=RZ_DEVICE, c=C_DEVICE), *excitation, SHUNT,
             f".ac dec 50 1 {OTA_BAND_HZ[1]:g}"]
    cells = ["ota", *CONTROL_CELLS] + [f"mrc_{kind}" for kind in MRC_TYPES]
    log, path = spice.run(_deck(f"RISBI model fit: OTA in its integrator at {fit.temp:g} C", cells, lines, fit.temp),
                          folder, fit.run_name(name), retry=False)
    testbench.check_operating_point(log, f"the OTA's integrator at {fit.temp:g} C")
    sweep = raw.read(path, "ac")
    # per side: input and output voltages and the current that the OTA delivers
    vin = (sweep["v(sump)"] - sweep["v(sumn)"]) / 2
    vout = (sweep["v(oxp)"] - sweep["v(oxn)"]) / 2
    iout = (sweep["i(vinjn)"] - sweep["i(vinjp)"]) / 2
    return sweep, vin, vout, iout


def ota(folder, fit, code=FIT_CODE):
    """The OTA in the output integrator of the third resonator, loaded as there. Two AC runs, one with a voltage
    injected at the outputs (the loop open) and one with a current injected there (the loop closed), give its
    gain A and output impedance Z at each frequency from vout = A vin - Z iout."""
    sweep, vin1, vout1, iout1 = _ota_run(folder, fit, code, "ota_ac", [
        "vinjp yp oxp dc 0 ac 0.5", "vinjn yn oxn dc 0 ac 0.5 180"])
    _, vin2, vout2, iout2 = _ota_run(folder, fit, code, "ota_zout", [
        "vinjp yp oxp dc 0", "vinjn yn oxn dc 0", "iinjp 0 yp dc 0 ac 0.5u", "iinjn 0 yn dc 0 ac 0.5u 180"])
    determinant = -vin1 * iout2 + vin2 * iout1
    gain = (-vout1 * iout2 + vout2 * iout1) / determinant
    impedance = (vin1 * vout2 - vin2 * vout1) / determinant

    freq = sweep.scale.real
    a0 = abs(gain[0])
    band = (freq >= OTA_BAND_HZ[0] * 0.999) & (freq <= OTA_BAND_HZ[1] * 1.001)
    if np.count_nonzero(band) < 10:
        raise RuntimeError(f"the OTA sweep has {np.count_nonzero(band)} points in the fitted band")
    fp1, tz, tp, error_deg = _fit_ota_band(freq[band], gain[band], a0)
    tone = int(np.argmin(np.abs(freq - testbench.TONE_HZ)))
    omega = 2 * math.pi * freq[tone]

    rout, rdc, cout = _fit_output(freq[band], impedance[band], abs(impedance[0]))

    fit.set("a0", a0, "")
    fit.set("a0_db", 20 * math.log10(a0), "dB")
    fit.set("ota_fp1", fp1, "Hz")
    fit.set("ota_tz", tz, "s")
    fit.set("ota_tp", tp, "s")
    fit.set("ota_gb_mhz", a0 * fp1 / 1e6, "MHz")
    fit.set("ota_phase_lead_deg", math.degrees(math.atan(freq[tone] / fp1) + float(np.angle(gain[tone]))), "deg")
    fit.set("ota_band_error_deg", error_deg, "deg")
    fit.set("ota_rout", rout, "ohm")
    fit.set("ota_rdc", rdc, "ohm")
    fit.set("ota_cout", cout, "F")
    fit.set("ota_zout_tone_ohm", abs(impedance[tone]), "ohm")
    fit.set("ota_zout_tone_deg", math.degrees(float(np.angle(impedance[tone]))), "deg")

    # summing-node capacitance: the OTA's input, Miller multiplied, the resonator's wiring and the wire to it
    loads = layout_loads(layout_capacitors())
    input_side = sweep["i(vinp)"][tone] / vin1[tone]
    fit.set("cn", float(input_side.imag / omega) + loads["s"] + SUM_WIRE_F, "F")
    fit.set("cz", loads["z"], "F")
    fit.set("co", loads["o"], "F")

    # output limit: the OTA at a gain of -1 with resistors, driven far past its swing
    lines = [*_supply_and_enable(), *_control(code),
             "x1 vdd 0 en enb pbias vcm sump sumn outp outn ota",
             "rinp dp sumn 72.3k", "rinn dn sump 72.3k", "rfbp outp sumn 72.3k", "rfbn outn sump 72.3k",
             "cpinp outp 0 1p", "cpinn outn 0 1p", "vdp dp vcm 0", "edn dn vcm vcm dp 1", SHUNT,
             f".dc vdp 0 {SWING_SWEEP_V:g} 0.02"]
    _, path = spice.run(_deck(f"RISBI model fit: OTA output limit at {fit.temp:g} C", ["ota", *CONTROL_CELLS], lines, fit.temp),
                        folder, fit.run_name("ota_swing"), retry=False)
    sweep = raw.read(path, "dc")
    drive = sweep["v(dp)"].real - sweep["v(vcm)"].real
    side = np.abs((sweep["v(outp)"] - sweep["v(outn)"]).real) / 2
    limit, sharpness = _fit_limit(drive, side)
    fit.set("ota_vlim", limit, "V")
    fit.set("ota_sharp", sharpness, "")


def ota_gain(freq, a0, fp1, tz, tp):
    s = 2j * math.pi * np.asarray(freq)
    return a0 / (1 + s / (2 * math.pi * fp1)) * (1 + s * tz) / (1 + s * tp)


def _fit_ota_band(freq, gain, a0):
    """fp1, tz and tp of the model's OTA that best meet the gain and phase over the band, by least squares on
    the logarithm of the complex gain. The phase that the dominant pole leaves is either a lead, a zero from
    the Miller compensation's resistor closed by a pole a decade above it, or a lag, a second pole. Both are
    fitted, and the better one is taken. Returns fp1, tz, tp and the worst phase error in degrees."""
    from scipy.optimize import least_squares
    omega = 2 * math.pi * float(np.sqrt(freq[0] * freq[-1]))
    start_fp1 = float(np.median(freq / np.sqrt(np.maximum((a0 / np.abs(gain)) ** 2 - 1, 1e-12))))

    def times(shape, scaled):
        tau = scaled / omega
        return (tau, tau / 10) if shape == "lead" else (0.0, tau)

    def residual(x, shape):
        error = np.log(ota_gain(freq, a0, math.exp(x[0]), *times(shape, x[1])) / gain)
        return np.concatenate([error.real, error.imag])

    best = None
    for shape in ("lead", "lag"):
        result = least_squares(residual, [math.log(start_fp1), 0.01], args=(shape,), bounds=([-np.inf, 0], [np.inf, 1]))
        if best is None or result.cost < best[0].cost:
            best = (result, shape)
    result, shape = best
    fp1 = math.exp(result.x[0])
    tz, tp = times(shape, result.x[1])
    phase = np.angle(ota_gain(freq, a0, fp1, tz, tp) / gain)
    return fp1, tz, tp, float(np.degrees(np.max(np.abs(phase))))


def output_impedance(freq, rout, rdc, cout):
    return rout + rdc / (1 + 2j * math.pi * np.asarray(freq) * rdc * cout)


def _fit_output(freq, impedance, dc):
    """rout, rdc and cout of the OTA's output impedance: the band's resistance in series with the rest of the DC
    value, which the Miller capacitor shunts above the dominant pole, by least squares over the band."""
    from scipy.optimize import least_squares
    omega = 2 * math.pi * freq

    def residual(x):
        rout, cout = x[0], math.exp(x[1])
        error = output_impedance(freq, rout, max(dc - rout, 1.0), cout) / impedance - 1
        return np.concatenate([error.real, error.imag])

    start = [float(np.median(impedance.real)), math.log(float(np.median(-1 / (omega * impedance.imag))))]
    result = least_squares(residual, start, bounds=([1.0, -60], [dc - 1.0, 0]))
    rout = float(result.x[0])
    return rout, dc - rout, math.exp(float(result.x[1]))


def _fit_limit(drive, side):
    """vlim and the knee's sharpness n of side = x / (1 + |x/vlim|^n)^(1/n), by a grid search.

    Far past its limit the OTA's input pair leaves its range and the output falls back, which no limiter
    describes, so the fit ends at the largest output."""
    end = int(np.argmax(side)) + 1
    drive, side = drive[:end], side[:end]
    if end < 10:
        raise RuntimeError(f"the OTA's output falls back after {end} points of the swing sweep")
    best = None
    for sharpness in np.arange(2.0, 60.01, 1.0):
        for limit in np.linspace(0.9 * side.max(), 1.3 * side.max(), 81):
            model = drive / (1 + np.abs(drive / limit) ** sharpness) ** (1 / sharpness)
            error = float(np.max(np.abs(model - side)))
            if best is None or error < best[0]:
                best = (error, limit, sharpness)
    return best[1], best[2]


# Kit passives of the integrator

def passives(folder, fit):
    lines = ["vrz z 0 dc 0 ac 1", f"xrz z 0 0 {RZ_DEVICE}", "vc c 0 dc 0 ac 1", f"xc c 0 {C_DEVICE}",
             f".ac lin 1 {testbench.TONE_HZ:g} {testbench.TONE_HZ:g}"]
    _, path = spice.run(_deck(f"RISBI model fit: Rz and C at {fit.temp:g} C", [], lines, fit.temp), folder,
                        fit.run_name("passives"), retry=False)
    sweep = raw.read(path, "ac")
    fit.set("rz_kit", float(-1 / sweep["i(vrz)"][0].real), "ohm")
    fit.set("rz", fit.values["rz_kit"], "ohm")
    fit.set("c_kit", float(-sweep["i(vc)"][0].imag / (2 * math.pi * testbench.TONE_HZ)), "F")


# The drawn resonator, damped by exact resistors, at mid-code and TNOM. Its natural frequency, against the
# model's own resonator damped alike, gives the integrating capacitance with the layout's wiring.

def resonator(folder, fit, code=FIT_CODE):
    vd = fit.values["vd0"] + code * fit.values["vd_step"]
    damping = 10 / conductance(fit, "r1", vd)
    lines = [*_supply_and_enable(), "rrst ens rstb 1k", *_control(code), "evcm vcmbuf 0 vcm 0 1",
             "xres vdd 0 en enb rstb pbias vcm vc1 vc2 sump sumn xp xn resonator",
             "vinp inp vcmbuf dc 0 ac 0.5", "vinn vcmbuf inn dc 0 ac 0.5",
             f"rinp inp sump {damping:.6g}", f"rinn inn sumn {damping:.6g}",
             f"rdp xn sump {damping:.6g}", f"rdn xp sumn {damping:.6g}",
             "cloadp xp 0 200f", "cloadn xn 0 200f", SHUNT, ".ac lin 3001 50k 200k"]
    log, path = spice.run(_deck(f"RISBI model fit: the resonator's natural frequency at {fit.temp:g} C",
                                ["resonator", *CONTROL_CELLS], lines, fit.temp),
                          folder, fit.run_name("resonator"), retry=False)
    testbench.check_operating_point(log, "the resonator")
    sweep = raw.read(path, "ac")
    shape = measure.bandpass(sweep.scale.real, (sweep["v(xp)"] - sweep["v(xn)"]) / (sweep["v(inp)"] - sweep["v(inn)"]))
    fit.set("resonator_code", code, "")
    fit.set("resonator_f0_khz", shape.f0_hz / 1e3, "kHz")
    fit.set("resonator_bw_khz", shape.bw_hz / 1e3, "kHz")
    fit.set("c_first_pf", conductance(fit, "r1", vd) / (2 * math.pi * shape.f0_hz) * 1e12, "pF")


def fit_at(folder, temp):
    """Every block at one temperature: control voltages, MOS resistors, passives and the OTA at mid-code."""
    fit = Fit(temp)
    control(folder, fit)
    mrc(folder, fit)
    passives(folder, fit)
    ota(folder, fit, FIT_CODE)
    return fit


# The resonator bench's f0 holds the OTA's finite gain and the summing node's capacitance, which the model adds
# again, so c is set where the model's own resonator, damped as on that bench, meets its f0. This is the one
# calibration against a drawn block, at one code and TNOM; the MIM's own change with temperature comes from
# the kit (c_kit), and the wiring found here is kept at every temperature. The lead resistance is the kit's
# rppd, and the bandwidth is left to the blocks, so that a change in the OTA shows in the model.

RESONATOR_PARAMETERS = ("c", "rz", "cn", "cz", "co", "a0", "ota_fp1", "ota_tz", "ota_tp", "ota_rout", "ota_rdc", "ota_cout",
                        "ota_vlim", "ota_sharp")


def resonator_response(folder, osdi, fit, c):
    target_hz = fit.values["resonator_f0_khz"] * 1e3
    vd = fit.values["vd0"] + fit.values["resonator_code"] * fit.values["vd_step"]
    g = conductance(fit, "r1", vd)
    cf = fit.values["r1_cf0"] + fit.values["r1_cf1"] * vd
    gt = sum(fit.values[f"r1_gt{order}"] * vd ** order for order in range(3))
    ct = fit.values["r1_ct0"] + fit.values["r1_ct1"] * vd
    values = {**{name: fit.values[name] for name in RESONATOR_PARAMETERS}, "c": c, "g": g, "cf": cf, "gt": gt, "ct": ct,
              "rd": 10 / g}
    text = "\n".join(["* RISBI model resonator, damped as on the resonator's bench", ".control", f"pre_osdi {osdi}", ".endc",
                      f".temp {fit.temp:g}",
                      ".model risbi_res risbi_resonator " + " ".join(f"{name}={value:.9g}" for name, value in values.items()),
                      "nres inp inn outp outn risbi_res", "vinp inp 0 dc 0 ac 0.5", "vinn inn 0 dc 0 ac 0.5 180",
                      f".ac lin 1801 {0.6 * target_hz:.6g} {1.5 * target_hz:.6g}", ".end"])
    _, path = spice.run(text, folder, fit.run_name("model_resonator"), retry=False)
    sweep = raw.read(path, "ac")
    return measure.bandpass(sweep.scale.real, (sweep["v(outp)"] - sweep["v(outn)"]) / (sweep["v(inp)"] - sweep["v(inn)"]))


def calibrate(folder, osdi, fit, tolerance=1e-5, rounds=20):
    """c from the ratio of f0, which goes as 1/c."""
    f0 = fit.values["resonator_f0_khz"] * 1e3
    c = fit.values["c_first_pf"] * 1e-12
    for _ in range(rounds):
        shape = resonator_response(folder, osdi, fit, c)
        error = shape.f0_hz / f0 - 1
        if abs(error) < tolerance:
            break
        c *= 1 + error
    else:
        raise RuntimeError(f"the model's resonator does not meet the bench's f0 of {f0 / 1e3:.4f} kHz in {rounds} rounds")
    fit.set("c", c, "F")
    fit.set("c_wiring_ff", (c - fit.values["c_kit"]) * 1e15, "fF")
    fit.set("model_resonator_bw_khz", shape.bw_hz / 1e3, "kHz")
    fit.set("resonator_bw_error_pct", (shape.bw_hz / (fit.values["resonator_bw_khz"] * 1e3) - 1) * 100, "%")


def fitted(folder, temps=TEMPERATURES):
    """The model at this corner, fitted at each temperature, and the compiled model, with the fits kept in the
    run folder. Two temperatures are fitted at once."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        fits = dict(zip(temps, pool.map(lambda temp: fit_at(folder, temp), temps)))
    osdi = compile_model(folder)

    nominal = fits[TNOM]
    resonator(folder, nominal)
    nominal.set("c", nominal.values["c_first_pf"] * 1e-12, "F")
    calibrate(folder, osdi, nominal)
    wiring = nominal.values["c_wiring_ff"] * 1e-15
    for fit in fits.values():
        fit.set("c", fit.values["c_kit"] + wiring, "F")
        fit.set("c_wiring_ff", wiring * 1e15, "fF")

    corner = spice.corner().temp
    temp = min(fits, key=lambda each: abs(each - corner))
    model = Model(fits, thermal(fits), temp)
    (Path(folder) / "fit.json").write_text(json.dumps({
        "values": model.values, "units": model.notes, "temperature": temp, "parameters": model.parameters,
        "fits": {f"{each:g}": fit.values for each, fit in fits.items()}}, indent=1) + "\n")
    return model, osdi


def trimmed_code(folder, osdi, fit):
    """The model's own trim, then the transistor filter walked from there to its trimmed code, both at the
    corner's temperature. Returns the model's code and the transistor filter's response at its code."""
    model_code, _ = model_search(folder, osdi, fit)
    responses = {}

    def f0(code):
        responses[code] = testbench.ac_response(code, folder)
        return responses[code].shape.f0_hz

    code, _ = measure.walk_code(f0, model_code)
    return model_code, responses[code]


# The transistor filter at another temperature: the corner's process and supply, settled once at mid-code and
# then AC at each code from that state, as the testbench does at the corner's own temperature

def _at_temperature(title, body, temp):
    return testbench.deck(title, [f".temp {temp:g}", *body])


def _settled_at(folder, temp, code=testbench.SETTLE_CODE):
    text = _at_temperature(f"RISBI settling from enable at code {code}, {temp:g} C",
                           [*testbench.harness(code, enable_at=1e-6), testbench.SHUNT, testbench.KLU,
                            f".tran 0.5u {testbench.SETTLE_S:g}"], temp)
    log, path = spice.run(text, folder, f"settle_{code:02d}_{temp:g}c")
    testbench.check_operating_point(log, f"the settling run at {temp:g} C")
    record = raw.read(path, "transient")
    values = {name.lower(): float(record[name][-1].real) for name in record.names()
              if name.lower().startswith("v(") and "#" not in name}
    if not values:
        raise RuntimeError(f"the settling run at {temp:g} C saved no node voltage")
    return values


def _start_at(values, settled_code, code):
    if settled_code != code:
        values = {name: value for name, value in values.items() if not name.startswith(testbench.CODE_DEPENDENT)} | \
            testbench.at_code(values, settled_code, code)
    return [f".nodeset {name}={value:.6g}" for name, value in sorted(values.items())]


def transistor_response(folder, code, temp, settled):
    """AC response of the transistor filter at a code and temperature, Newton starting from the settled
    state. settled maps a code to its settled node voltages, and gets a run of the code's own where the
    shared start finds no operating point."""
    for start in (testbench.SETTLE_CODE, code):
        if start not in settled:
            settled[start] = _settled_at(folder, temp, start)
        text = _at_temperature(f"RISBI AC at code {code}, {temp:g} C", [
            *testbench.harness(code, ac=True), f".save {testbench.SAVED}", *_start_at(settled[start], start, code),
            testbench.SHUNT, ".op", testbench.KLU, ".ac dec 200 35k 260k"], temp)
        try:
            log, path = spice.run(text, folder, f"ac_{code:02d}_{temp:g}c", retry=False)
            testbench.check_operating_point(log, f"code {code} at {temp:g} C")
            break
        except (spice.StepFailure, testbench.NoOperatingPoint):
            if start == code:
                raise
    point = raw.read(path, "operating")
    idd = testbench.check_running(point, f"code {code}, {temp:g} C")
    sweep = raw.read(path, "ac")
    gain = (sweep["v(outp)"] - sweep["v(outn)"]) / (sweep["v(inps)"] - sweep["v(inns)"])
    return testbench.Response(code, measure.bandpass(sweep.scale.real, gain), idd, float(point["v(xdut.vc1)"][0]),
                              float(point["v(xdut.vc2)"][0]), float(point["v(vcm)"][0]))


def transistor_points(folder, codes=CHECK_CODES, temps=TEMPERATURES):
    """The transistor filter at each code and temperature. At the corner's own temperature the runs are the
    testbench's, which share their settling run with the trim walk. Two temperatures run at once."""
    corner = spice.corner().temp

    def at(temp):
        if temp == corner:
            return {code: testbench.ac_response(code, folder) for code in codes}
        settled = {}
        return {code: transistor_response(folder, code, temp, settled) for code in codes}

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(temps, pool.map(at, temps)))
    return {(temp, code): results[temp][code] for temp in temps for code in codes}


# Model runs

def compile_model(folder):
    if not shutil.which("openvaf"):
        raise RuntimeError("openvaf is not on PATH, so the model can't be compiled")
    target = Path(folder).resolve() / "risbi.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise RuntimeError(f"openvaf failed on {SOURCE}: {(result.stdout + result.stderr).strip()[-500:]}")
    return target


def _model_deck(title, osdi, fit, code, lines, temp=None):
    """A model run at temp, or at the corner's temperature."""
    temp = spice.corner().temp if temp is None else temp
    return "\n".join([f"* {title}", ".control", f"pre_osdi {osdi}", ".endc", f".temp {temp:g}", fit.model_line(code),
                      "nmodel inp inn outp outn vcm risbi_fit", *lines, ".end"])


def _harness(tone_vpp=None, freq=testbench.TONE_HZ, ac=False):
    """Inputs 50 mV above vcm, source resistance and load as in the whole filter's testbench."""
    lines = ["ecm incm 0 vcm 0 1", f"voff incmo incm {testbench.CM_OFFSET_V:g}",
             f"rsp inps inp {testbench.SOURCE_OHM:g}", f"rsn inns inn {testbench.SOURCE_OHM:g}",
             f"clp outp 0 {testbench.LOAD_F:g}", f"cln outn 0 {testbench.LOAD_F:g}"]
    if ac:
        lines += ["vinp inps incmo dc 0 ac 0.5", "vinn inns incmo dc 0 ac 0.5 180"]
    else:
        amplitude = tone_vpp / 4
        lines += [f"vinp inps incmo dc 0 sin(0 {amplitude:g} {freq:g})",
                  f"vinn inns incmo dc 0 sin(0 {-amplitude:g} {freq:g})"]
    return lines


def model_response(folder, osdi, fit, code, temp=None):
    text = _model_deck(f"RISBI model AC at code {code}", osdi, fit, code, [*_harness(ac=True), ".ac dec 200 35k 260k"],
                       temp)
    name = f"model_ac_{code:02d}" if temp is None else f"model_ac_{code:02d}_{temp:g}c"
    _, path = spice.run(text, folder, name, retry=False)
    sweep = raw.read(path, "ac")
    gain = (sweep["v(outp)"] - sweep["v(outn)"]) / (sweep["v(inps)"] - sweep["v(inns)"])
    return measure.bandpass(sweep.scale.real, gain)


def model_search(folder, osdi, fit):
    shapes = {}

    def f0(code):
        shapes[code] = model_response(folder, osdi, fit, code)
        return shapes[code].f0_hz

    code, _, _ = measure.search_code(f0)
    return code, shapes[code]


@dataclass(frozen=True)
class ToneResult:
    vin_vpp: float
    freq_hz: float
    thd_dbc: float
    gain_db: float
    phase_deg: float


SETTLE_PERIODS = 60
WINDOW_PERIODS = 10


def model_tone(folder, osdi, fit, code, vin_vpp, freq=testbench.TONE_HZ, name=None):
    """THD, gain and output phase against the input of a tone, from rest, over the last whole periods."""
    stop = (SETTLE_PERIODS + WINDOW_PERIODS) / freq
    step = 1 / (freq * 400)
    text = _model_deck(f"RISBI model tone of {vin_vpp * 1e3:g} mVpp at {freq / 1e3:g} kHz", osdi, fit, code,
                       [*_harness(tone_vpp=vin_vpp, freq=freq), ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
                        f".tran {step:.6g} {stop:.6g} 0 {step:.6g}"])
    _, path = spice.run(text, folder, name or f"model_tone_{vin_vpp * 1e3:.0f}m_{freq / 1e3:.1f}k", retry=False)
    return tone_figures(raw.read(path, "transient"), vin_vpp, freq, stop)


def tone_figures(record, vin_vpp, freq, stop, window_periods=WINDOW_PERIODS):
    time = record.scale.real
    # ngspice may end the record a rounding short of the stop time
    stop = min(stop, float(time[-1]))
    output = (record["v(outp)"] - record["v(outn)"]).real
    source = (record["v(inps)"] - record["v(inns)"]).real
    start = stop - window_periods / freq
    out = measure.tone(time, output, freq, start, stop)
    into = measure.tone(time, source, freq, start, stop)
    phase = measure.wrap_deg(out.phase_deg - into.phase_deg)
    return ToneResult(vin_vpp, freq, measure.thd_dbc(time, output, freq, start, stop),
                      measure.gain_db(out.amplitude, into.amplitude), phase)


def transistor_tones(folder, code, levels, settle_periods=SETTLE_PERIODS, window_periods=WINDOW_PERIODS, processes=1,
                     step_s=testbench.TONE_STEP_S):
    """Tones of the transistor filter at a code from its settled state, one ngspice run for each level and up to
    processes of them at once. Returns a ToneResult for each level."""
    # the shared settling run first, so that the tones don't each start one
    testbench.settled_state(folder, target=code)

    def run(level):
        record, stop = testbench.tone_run(code, folder, level, settle_periods, window_periods, f"tone_{level * 1e3:.0f}m",
                                          step_s)
        return tone_figures(record, level, testbench.TONE_HZ, stop, window_periods)

    with ThreadPoolExecutor(max_workers=max(1, min(processes, len(levels)))) as pool:
        return dict(zip(levels, pool.map(run, levels)))


# The model against the transistor filter at the check points

POINT_COLUMNS = ("temp_c", "code", "f0_khz", "model_f0_khz", "f0_error_pct", "bw_khz", "model_bw_khz", "bw_error_pct",
                 "gain_db", "model_gain_db", "gain_error_db")

# error kind: its column, the span figure that a row reads, and its limit
SPANS = (("f0_error_pct", "f0_span_pct", 1.0), ("bw_error_pct", "bw_span_pct", 2.0), ("gain_error_db", "gain_span_db", 0.2))


def point(temp, code, transistor, modelled):
    return {"temp_c": temp, "code": code, "f0_khz": transistor.f0_hz / 1e3, "model_f0_khz": modelled.f0_hz / 1e3,
            "f0_error_pct": (modelled.f0_hz / transistor.f0_hz - 1) * 100,
            "bw_khz": transistor.bw_hz / 1e3, "model_bw_khz": modelled.bw_hz / 1e3,
            "bw_error_pct": (modelled.bw_hz / transistor.bw_hz - 1) * 100,
            "gain_db": transistor.gain_db, "model_gain_db": modelled.gain_db,
            "gain_error_db": modelled.gain_db - transistor.gain_db}


def worst(points, column):
    """The error of the largest magnitude, with its sign."""
    return max((each[column] for each in points), key=abs)


def compare(folder, osdi, fit, codes=CHECK_CODES, temps=TEMPERATURES):
    transistors = transistor_points(folder, codes, temps)
    return [point(temp, code, transistors[temp, code].shape, model_response(folder, osdi, fit, code, temp))
            for temp in temps for code in codes]


# Comparison of a model bench run, for make model

COMPARED = [("f0 (kHz)", "f0_khz", "model_f0_khz"), ("bandwidth (kHz)", "bw_khz", "model_bw_khz"),
            ("gain at f0 (dB)", "gain_db", "model_gain_db"), ("VC1 - VC2 (V)", "vd_v", "model_vd_v")]


def report(out):
    import csv
    from . import records
    bench = records.run(out, "model")
    figures = bench.figures
    needed = ["f0_error_pct", "code", "model_code"] + [name for _, *pair in COMPARED for name in pair] + \
        [span for _, span, _ in SPANS]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise records.RecordError(f"{bench.folder}: the bench printed no {', '.join(missing)}")
    lines = [f"model against transistors, {bench.corner} at {bench.temp_c:g} C, code {figures['code']:.0f} "
             f"(the model alone trims to {figures['model_code']:.0f})",
             f"{'':18}{'transistors':>14}{'model':>14}"]
    for label, transistor, modelled in COMPARED:
        lines.append(f"{label:18}{figures[transistor]:14.4f}{figures[modelled]:14.4f}")
    lines.append(f"f0 error {figures['f0_error_pct']:+.3f}% (row model_f0: within 1%)")

    lines.append("")
    lines.append(f"{'temp (C)':>9}{'code':>6}{'f0 (kHz)':>10}{'error':>9}{'bw (kHz)':>10}{'error':>9}{'gain (dB)':>11}"
                 f"{'error':>9}")
    with open(bench.folder / "model_points.csv", newline="") as file:
        for row in csv.DictReader(file):
            lines.append(f"{float(row['temp_c']):9g}{int(row['code']):6d}{float(row['f0_khz']):10.3f}"
                         f"{float(row['f0_error_pct']):+8.3f}%{float(row['bw_khz']):10.3f}{float(row['bw_error_pct']):+8.2f}%"
                         f"{float(row['gain_db']):11.3f}{float(row['gain_error_db']):+9.3f}")
    lines.append("worst: " + ", ".join(f"{span} {figures[span]:+.3f} (within {limit:g})" for _, span, limit in SPANS))
    lines.append("fitted: " + ", ".join(f"{name} {figures[name]:.4g}" for name in
                                         ("ota_gb_mhz", "a0_db", "c_pf", "c_wiring_ff", "cn_ff", "rz_ohm", "r1_g0_us_per_v")
                                         if name in figures))
    return "\n".join(lines)


if __name__ == "__main__":
    import sys
    if len(sys.argv) != 2:
        sys.exit("usage: python -m risbi.model OUT (a signoff sim output folder of the model bench)")
    try:
        print(report(sys.argv[1]))
    except (RuntimeError, ValueError) as error:
        sys.exit(f"model: {error}")

"""The Verilog-A model of the filter: its parameters from block simulations at one corner, and its runs."""

import math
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
FIT_CODES = (0, 9, 18, 27, 36, 45, 54, 63)

# The OTA and the resonator are fitted first at mid-code, then again at the code that the model trims to
FIT_CODE = 31
SHUNT = ".options rshunt=1e12"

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


@dataclass
class Fit:
    """Model parameters, each from a block simulation at this corner."""
    values: dict = field(default_factory=dict)
    notes: dict = field(default_factory=dict)

    def set(self, name, value, unit=""):
        if not math.isfinite(value):
            raise ValueError(f"the fitted {name} is {value!r}")
        self.values[name] = float(value)
        self.notes[name] = unit

    def model_line(self, code):
        words = [f"code={code}"] + [f"{name}={value:.9g}" for name, value in self.values.items() if name in MODEL_PARAMETERS]
        return ".model risbi_fit risbi " + " ".join(words)


MODEL_PARAMETERS = {"vd0", "vd_step", "vcm_v", "c", "rz", "cn", "a0", "ota_fp1", "ota_tz", "ota_tp", "ota_vlim", "ota_sharp"} | {
    f"{kind}_{term}" for kind in MRC_TYPES for term in ("g0", "g1", "g2", "a30", "a31", "a32", "a50", "a51", "a52", "cf0", "cf1")} | {"r5_kcm0", "r5_kcm1", "r5_kcm2"}


def _deck(title, cells, body):
    nets = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in cells]
    return "\n".join([f"* {title}", spice.header(nets), *body, ".end"])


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
        log, path = spice.run(_deck(f"RISBI model fit: control voltages at code {code}", CONTROL_CELLS, lines),
                              folder, f"control_{code:02d}", retry=False)
        testbench.check_operating_point(log, f"the control voltages at code {code}")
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
    _, path = spice.run(_deck("RISBI model fit: MOS resistors", [f"mrc_{kind}" for kind in MRC_TYPES], lines),
                        folder, "mrc", retry=False)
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
    _, path = spice.run(_deck("RISBI model fit: the input resistor against its common mode", ["mrc_r5"], lines),
                        folder, "mrc_common_mode", retry=False)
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
    """The lag of each MOS resistor's current at the tone: one copy of every resistor at each VC1 - VC2, driven
    differentially on one side with the other side held at vcm, and the imaginary part of the current that arrives."""
    lines = [f"vvc2 vc2 0 {fit.values['vc2_v']:.6g}", f"vcm vcm 0 {fit.values['vcm_v']:.6g}", "vu u 0 dc 0 ac 1",
             "eap ap vcm u 0 0.5", "ean an vcm u 0 -0.5"]
    for index, vd in enumerate(grid):
        lines.append(f"vvd{index} vc1_{index} vc2 {vd:.6g}")
        for kind in MRC_TYPES:
            lines += [f"vb{kind}p{index} b{kind}p{index} vcm 0", f"vb{kind}n{index} b{kind}n{index} vcm 0",
                      f"x{kind}{index} ap an b{kind}p{index} b{kind}n{index} vc1_{index} vc2 0 mrc_{kind}"]
    lines.append(f".ac lin 1 {testbench.TONE_HZ:g} {testbench.TONE_HZ:g}")
    _, path = spice.run(_deck("RISBI model fit: MOS resistors at the tone", [f"mrc_{kind}" for kind in MRC_TYPES], lines),
                        folder, "mrc_feed", retry=False)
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


def conductance(fit, kind, vd):
    v = fit.values
    return vd * (v[f"{kind}_g0"] + v[f"{kind}_g1"] * vd + v[f"{kind}_g2"] * vd * vd)


# OTA in the output integrator of the third resonator, loaded as there

INTEGRATOR = """\
evcm vcmbuf 0 vcm 0 1
vinp sump suma 0
vinn sumn sumb 0
x1 vdd 0 en enb pbias vcm suma sumb oxp oxn ota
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


def ota(folder, fit, code=FIT_CODE):
    # open loop, broken at the outputs by a voltage injection
    lines = [*_supply_and_enable(), *_control(code), INTEGRATOR.format(rz=RZ_DEVICE, c=C_DEVICE),
             "vinjp yp oxp dc 0 ac 0.5", "vinjn yn oxn dc 0 ac 0.5 180", SHUNT,
             ".ac dec 20 1 100k"]
    log, path = spice.run(_deck("RISBI model fit: OTA gain in its integrator", ["ota", *CONTROL_CELLS] + [f"mrc_{k}" for k in MRC_TYPES], lines),
                          folder, "ota_ac", retry=False)
    testbench.check_operating_point(log, "the OTA's integrator")
    sweep = raw.read(path, "ac")
    freq = sweep.scale.real
    if abs(freq[-1] - testbench.TONE_HZ) > 1:
        raise RuntimeError(f"the OTA sweep ends at {freq[-1]:g} Hz, not at the tone")
    gain = (sweep["v(oxp)"] - sweep["v(oxn)"]) / (sweep["v(sump)"] - sweep["v(sumn)"])
    a0 = abs(gain[0])
    at_tone = gain[-1]
    omega = 2 * math.pi * testbench.TONE_HZ

    # The dominant pole sets |A| at the tone. What the phase there differs from that pole's is a zero (a
    # lead, from the Miller compensation's resistor), closed by a pole a decade above it, or a second pole.
    magnitude = abs(at_tone)
    fp1 = testbench.TONE_HZ / math.sqrt(max((a0 / magnitude) ** 2 - 1, 1e-12))
    residual = math.atan(testbench.TONE_HZ / fp1) + float(np.angle(at_tone))
    if residual > 0:
        tz = _zero_time_constant(residual, omega)
        tp = tz / 10
    else:
        tz, tp = 0.0, math.tan(-residual) / omega
    fit.set("a0", a0, "")
    fit.set("a0_db", 20 * math.log10(a0), "dB")
    fit.set("ota_fp1", fp1, "Hz")
    fit.set("ota_tz", tz, "s")
    fit.set("ota_tp", tp, "s")
    fit.set("ota_gb_mhz", a0 * fp1 / 1e6, "MHz")
    fit.set("ota_phase_lead_deg", math.degrees(residual), "deg")

    # summing-node capacitance: the OTA's input, Miller multiplied, and the wire to it
    input_side = sweep["i(vinp)"][-1] / ((sweep["v(sump)"][-1] - sweep["v(sumn)"][-1]) / 2)
    fit.set("cn", float(input_side.imag / omega) + SUM_WIRE_F, "F")

    # output limit: the OTA at a gain of -1 with resistors, driven far past its swing
    lines = [*_supply_and_enable(), *_control(code),
             "x1 vdd 0 en enb pbias vcm sump sumn outp outn ota",
             "rinp dp sumn 72.3k", "rinn dn sump 72.3k", "rfbp outp sumn 72.3k", "rfbn outn sump 72.3k",
             "cpinp outp 0 1p", "cpinn outn 0 1p", "vdp dp vcm 0", "edn dn vcm vcm dp 1", SHUNT,
             f".dc vdp 0 {SWING_SWEEP_V:g} 0.02"]
    _, path = spice.run(_deck("RISBI model fit: OTA output limit", ["ota", *CONTROL_CELLS], lines), folder, "ota_swing", retry=False)
    sweep = raw.read(path, "dc")
    drive = sweep["v(dp)"].real - sweep["v(vcm)"].real
    side = np.abs((sweep["v(outp)"] - sweep["v(outn)"]).real) / 2
    limit, sharpness = _fit_limit(drive, side)
    fit.set("ota_vlim", limit, "V")
    fit.set("ota_sharp", sharpness, "")


def _zero_time_constant(lead, omega):
    """tz of (1 + s tz)/(1 + s tz/10) whose phase at omega is lead (below its peak of 54.9 deg)."""
    from scipy.optimize import brentq
    if not 0 < lead < math.radians(54):
        raise RuntimeError(f"the OTA's phase lead at the tone, {math.degrees(lead):.3f} deg, is out of the model's range")
    return brentq(lambda tz: math.atan(omega * tz) - math.atan(omega * tz / 10) - lead, 0, 1 / omega)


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
    _, path = spice.run(_deck("RISBI model fit: Rz and C", [], lines), folder, "passives", retry=False)
    sweep = raw.read(path, "ac")
    fit.set("rz_kit", float(-1 / sweep["i(vrz)"][0].real), "ohm")
    fit.set("rz", fit.values["rz_kit"], "ohm")
    fit.set("c_kit", float(-sweep["i(vc)"][0].imag / (2 * math.pi * testbench.TONE_HZ)), "F")


# The drawn resonator, damped by exact resistors: its natural frequency with the MOS resistor's conductance
# gives the integrating capacitance with the wiring

def resonator(folder, fit, code=FIT_CODE):
    vd = fit.values["vd0"] + code * fit.values["vd_step"]
    damping = 10 / conductance(fit, "r1", vd)
    lines = [*_supply_and_enable(), "rrst ens rstb 1k", *_control(code), "evcm vcmbuf 0 vcm 0 1",
             "xres vdd 0 en enb rstb pbias vcm vc1 vc2 sump sumn xp xn resonator",
             "vinp inp vcmbuf dc 0 ac 0.5", "vinn vcmbuf inn dc 0 ac 0.5",
             f"rinp inp sump {damping:.6g}", f"rinn inn sumn {damping:.6g}",
             f"rdp xn sump {damping:.6g}", f"rdn xp sumn {damping:.6g}",
             "cloadp xp 0 200f", "cloadn xn 0 200f", SHUNT, ".ac lin 3001 50k 200k"]
    log, path = spice.run(_deck("RISBI model fit: the resonator's natural frequency", ["resonator", *CONTROL_CELLS], lines),
                          folder, "resonator", retry=False)
    testbench.check_operating_point(log, "the resonator")
    sweep = raw.read(path, "ac")
    shape = measure.bandpass(sweep.scale.real, (sweep["v(xp)"] - sweep["v(xn)"]) / (sweep["v(inp)"] - sweep["v(inn)"]))
    c = conductance(fit, "r1", vd) / (2 * math.pi * shape.f0_hz)
    fit.set("resonator_f0_khz", shape.f0_hz / 1e3, "kHz")
    fit.set("resonator_bw_khz", shape.bw_hz / 1e3, "kHz")
    fit.set("c", c, "F")
    fit.set("c_wiring_ff", (c - fit.values["c_kit"]) * 1e15, "fF")


def fit_all(folder):
    fit = Fit()
    control(folder, fit)
    mrc(folder, fit)
    passives(folder, fit)
    fit_at_code(folder, fit, FIT_CODE)
    return fit


def fit_at_code(folder, fit, code):
    """The parts of the fit that depend on the code: the OTA loaded by the MOS resistors, and the resonator."""
    fit.set("fit_code", code, "")
    ota(folder, fit, code)
    resonator(folder, fit, code)


# The resonator bench's f0 already holds the OTA's finite gain and the summing node's capacitance, which the
# model adds again, and its bandwidth holds every loss and excess phase of the drawn integrators. So c and the
# lead resistance are set where the model's own resonator, damped as on that bench, meets its f0 and bandwidth.

RESONATOR_PARAMETERS = ("c", "rz", "cn", "a0", "ota_fp1", "ota_tz", "ota_tp", "ota_vlim", "ota_sharp")


def resonator_response(folder, osdi, fit, c, rz):
    target_hz = fit.values["resonator_f0_khz"] * 1e3
    vd = fit.values["vd0"] + fit.values["fit_code"] * fit.values["vd_step"]
    g = conductance(fit, "r1", vd)
    cf = fit.values["r1_cf0"] + fit.values["r1_cf1"] * vd
    values = {**{name: fit.values[name] for name in RESONATOR_PARAMETERS}, "c": c, "rz": rz, "g": g, "cf": cf,
              "rd": 10 / g}
    text = "\n".join(["* RISBI model resonator, damped as on the resonator's bench", ".control", f"pre_osdi {osdi}", ".endc",
                      ".model risbi_res risbi_resonator " + " ".join(f"{name}={value:.9g}" for name, value in values.items()),
                      "nres inp inn outp outn risbi_res", "vinp inp 0 dc 0 ac 0.5", "vinn inn 0 dc 0 ac 0.5 180",
                      f".ac lin 1801 {0.6 * target_hz:.6g} {1.5 * target_hz:.6g}", ".end"])
    _, path = spice.run(text, folder, "model_resonator", retry=False)
    sweep = raw.read(path, "ac")
    return measure.bandpass(sweep.scale.real, (sweep["v(outp)"] - sweep["v(outn)"]) / (sweep["v(inp)"] - sweep["v(inn)"]))


def calibrate(folder, osdi, fit, tolerance=1e-5, rounds=20):
    """c from the ratio of f0 (f0 goes as 1/c), and rz by the secant on the bandwidth, in turn."""
    f0 = fit.values["resonator_f0_khz"] * 1e3
    bw = fit.values["resonator_bw_khz"] * 1e3
    c0 = c = fit.values["c"]
    rz = fit.values["rz_kit"]
    previous = None
    for _ in range(rounds):
        shape = resonator_response(folder, osdi, fit, c, rz)
        f0_error, bw_error = shape.f0_hz / f0 - 1, shape.bw_hz / bw - 1
        if abs(f0_error) < tolerance and abs(bw_error) < 10 * tolerance:
            break
        c *= 1 + f0_error
        if previous is None or previous[1] == shape.bw_hz:
            step = RZ_STEP_OHM if bw_error < 0 else -RZ_STEP_OHM
        else:
            step = (bw - shape.bw_hz) * (rz - previous[0]) / (shape.bw_hz - previous[1])
        previous = (rz, shape.bw_hz)
        rz += step
    else:
        raise RuntimeError(f"the model's resonator does not meet the bench's f0 of {f0 / 1e3:.4f} kHz and bandwidth "
                           f"of {bw / 1e3:.4f} kHz in {rounds} rounds")
    fit.set("c_first_pf", c0 * 1e12, "pF")
    fit.set("c", c, "F")
    fit.set("c_wiring_ff", (c - fit.values["c_kit"]) * 1e15, "fF")
    fit.set("rz", rz, "ohm")
    fit.set("rz_extra_ohm", rz - fit.values["rz_kit"], "ohm")


RZ_STEP_OHM = 30.0


def fitted(folder):
    """Every parameter at this corner and the compiled model, with the fit kept in the run folder."""
    import json
    fit = fit_all(folder)
    osdi = compile_model(folder)
    calibrate(folder, osdi, fit)

    # again at the code where the model trims, since the OTA's load and the resonator's f0 follow it
    code, _ = model_search(folder, osdi, fit)
    if code != FIT_CODE:
        fit_at_code(folder, fit, code)
        calibrate(folder, osdi, fit)
    (Path(folder) / "fit.json").write_text(json.dumps({"values": fit.values, "units": fit.notes}, indent=1) + "\n")
    return fit, osdi


def trimmed_code(folder, osdi, fit):
    """The model's own trim, then the transistor filter walked from there to its trimmed code. Returns the
    model's code and the transistor filter's response at its code."""
    model_code, _ = model_search(folder, osdi, fit)
    responses = {}

    def f0(code):
        responses[code] = testbench.ac_response(code, folder)
        return responses[code].shape.f0_hz

    code, _ = measure.walk_code(f0, model_code)
    return model_code, responses[code]


# Model runs

def compile_model(folder):
    if not shutil.which("openvaf"):
        raise RuntimeError("openvaf is not on PATH, so the model can't be compiled")
    target = Path(folder).resolve() / "risbi.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise RuntimeError(f"openvaf failed on {SOURCE}: {(result.stdout + result.stderr).strip()[-500:]}")
    return target


def _model_deck(title, osdi, fit, code, lines):
    return "\n".join([f"* {title}", ".control", f"pre_osdi {osdi}", ".endc", fit.model_line(code),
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


def model_response(folder, osdi, fit, code):
    text = _model_deck(f"RISBI model AC at code {code}", osdi, fit, code, [*_harness(ac=True), ".ac dec 200 35k 260k"])
    _, path = spice.run(text, folder, f"model_ac_{code:02d}", retry=False)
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


# Comparison of a model bench run, for make model

COMPARED = [("f0 (kHz)", "f0_khz", "model_f0_khz"), ("bandwidth (kHz)", "bw_khz", "model_bw_khz"),
            ("gain at f0 (dB)", "gain_db", "model_gain_db"), ("VC1 - VC2 (V)", "vd_v", "model_vd_v")]


def report(out):
    from . import records
    bench = records.run(out, "model")
    figures = bench.figures
    needed = ["f0_error_pct", "code", "model_code"] + [name for _, *pair in COMPARED for name in pair]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise records.RecordError(f"{bench.folder}: the bench printed no {', '.join(missing)}")
    lines = [f"model against transistors, {bench.corner} at {bench.temp_c:g} C, code {figures['code']:.0f} "
             f"(the model alone trims to {figures['model_code']:.0f})",
             f"{'':18}{'transistors':>14}{'model':>14}"]
    for label, transistor, modelled in COMPARED:
        lines.append(f"{label:18}{figures[transistor]:14.4f}{figures[modelled]:14.4f}")
    lines.append(f"f0 error {figures['f0_error_pct']:+.3f}% (row model_f0: within 1%)")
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

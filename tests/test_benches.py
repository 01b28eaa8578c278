import os
import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

import make_cases as known
from risbi import raw, spice, testbench

RUN = spice.run

ROOT = Path(__file__).resolve().parents[1]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE number such as 35k, 2.01e-05 or 1meg."""
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


# Synthetic ngspice

TONE_PHASE_DEG = 3.3
PIN_OHM = 20e3
TONE_GAIN = 0.96


class Simulator:
    """Stands in for spice.run. Each deck gets a synthetic raw file built from what the deck asks for.

    fault spoils the runs whose names start with one of faulty: "dead" (supply current of a dead bias),
    "reset" (rstb held low), "fallback" (ngspice's transient operating point), "missing" (no raw file) or
    "garbled" (a raw file cut in half).
    """

    def __init__(self, fault=None, faulty=("ac_", "settle", "wake", "noise", "tone_"), tone_phase=None):
        self.fault = fault
        self.faulty = faulty
        self.tone_phase = tone_phase or (lambda vpp: TONE_PHASE_DEG)
        self.buffer_rising = True
        self.runs = []

    def __call__(self, deck, folder, name, minutes=20, retry=True):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        self.runs.append((name, deck))
        spoiled = self.fault if name.startswith(self.faulty) else None
        path = folder / f"{name}.raw"

        if name.startswith("settle"):
            plots = self.settle(deck)
        elif re.search(r"^\.ac ", deck, re.M):
            plots = self.ac(deck, spoiled)
        elif re.search(r"^\.noise ", deck, re.M):
            plots = self.noise(deck)
        elif name.startswith("tone_"):
            plots = self.tone(deck)
        else:
            plots = self.wake(deck)
        known.write_raw(path, plots, binary=True)

        if spoiled == "missing":
            path.unlink()
        if spoiled == "garbled":
            data = path.read_bytes()
            path.write_bytes(data[:len(data) // 2])
        log = "Transient op started\n" if spoiled == "fallback" else "Doing analysis\n"
        return log, path

    @staticmethod
    def code(deck):
        levels = dict(re.findall(r"^\.param code(\d)=(\d)$", deck, re.M))
        assert sorted(levels) == [str(bit) for bit in range(6)]
        return sum(int(levels[str(bit)]) << bit for bit in range(6))

    @staticmethod
    def settle(deck):
        stop = number(re.search(r"^\.tran \S+ (\S+)", deck, re.M)[1])
        t = np.linspace(0, stop, 301)
        state = {"v(vdd)": 3.3, "v(outp)": 0.81, "v(outn)": 0.79, "v(xdut.vc1)": 1.52, "v(xdut.rstb)": 3.3,
                 "v(xdut.xbias.xm1#dbody)": 0.4, "v(xdut.xdac.sel[0])": 3.3, "v(code0)": 3.3,
                 "v(xdut.xdac.sel[5])": 0.0, "v(code5)": 0.0, "v(xdut.xdac.tap[40])": 2.27, "v(xdut.xdac.tap[41])": 2.28,
                 "v(xdut.xdac.tree3[5])": 2.25, "v(xdut.xdac.spare)": 1.0, "v(xdut.vtap)": 1.53,
                 "v(xdut.xbias.pbias)": 2.1, "i(vsup)": -0.39e-3}
        variables = [("time", "time")] + [(name, "current" if name.startswith("i(") else "voltage") for name in state]
        return [("Transient Analysis", "real", variables, [t, *(np.full_like(t, value) for value in state.values())])]

    def ac(self, deck, spoiled):
        code = self.code(deck)
        point = known.trim_operating_point(code)
        if spoiled == "dead":
            point["idd"] = 20e-6
        if spoiled == "reset":
            point["rstb"] = 0.2
        operating = {"v(vdd)": point["vdd"], "v(outp)": point["vcm"], "v(outn)": point["vcm"], "v(inps)": point["vcm"] + 0.05,
                     "v(inns)": point["vcm"] + 0.05, "v(vcm)": point["vcm"], "v(xdut.vc1)": point["vc1"],
                     "v(xdut.vc2)": point["vc2"], "v(xdut.rstb)": point["rstb"], "i(vsup)": -point["idd"]}
        kinds = [(name, "current" if name.startswith("i(") else "voltage") for name in operating]

        single = re.search(r"^\.ac lin 1 (\S+) (\S+)$", deck, re.M)
        if single and re.search(r'^\.include ".*risbi_buffer_load\.spice"$', deck, re.M):
            freq = number(single[1])
            current = -2j * math.pi * freq * BUFFER_LOAD_F
            return [("Operating Point", "real", kinds, [np.array([value]) for value in operating.values()]),
                    ("AC Analysis", "complex", [("frequency", "frequency"), ("i(v.xdut.vload)", "current")],
                     [np.array([freq + 0j]), np.array([current])])]
        if single:
            return [("Operating Point", "real", kinds, [np.array([value]) for value in operating.values()]),
                    *self.rejection(deck, number(single[1]))]

        points, low, high = re.search(r"^\.ac dec (\d+) (\S+) (\S+)$", deck, re.M).groups()
        low, high = number(low), number(high)
        freq = np.logspace(math.log10(low), math.log10(high), int(int(points) * math.log10(high / low) + 1e-9) + 1)
        if re.search(r'^\.include ".*risbi_open_buffer\.spice"$', deck, re.M):
            return self.loop(freq, code, operating)
        response = known.trim_response(freq, code) * self.source_scale(deck)
        sweep = {"v(vdd)": np.zeros(freq.size, complex), "v(outp)": response / 2, "v(outn)": -response / 2, "v(inps)": np.full(freq.size, 0.5 + 0j),
                 "v(inns)": np.full(freq.size, -0.5 + 0j), "v(vcm)": np.zeros(freq.size, complex),
                 "v(xdut.vc1)": np.zeros(freq.size, complex), "v(xdut.vc2)": np.zeros(freq.size, complex),
                 "v(xdut.rstb)": np.zeros(freq.size, complex), "i(vsup)": np.zeros(freq.size, complex)}
        return [("Operating Point", "real", kinds, [np.array([value]) for value in operating.values()]),
                ("AC Analysis", "complex", [("frequency", "frequency"), *kinds], [freq + 0j, *sweep.values()])]

    @staticmethod
    def source_scale(deck):
        """The input divider against a 1 kohm source, for an input cell of PIN_OHM per side."""
        ohm = number(re.search(r"^rsp inps inp (\S+)$", deck, re.M)[1])
        return (PIN_OHM + 1e3) / (PIN_OHM + ohm)

    def loop(self, freq, code, operating):
        """vc1 and the feedback gates with 1 V in series between them, around the buffer's synthetic loop gain."""
        loop = buffer_loop(freq, code, self.buffer_rising)
        operating = {**operating, "v(xdut.vtap)": operating["v(xdut.vc1)"] - BUFFER_OFFSET_V}
        kinds = [(name, "current" if name.startswith("i(") else "voltage") for name in operating]
        sweep = {name: np.zeros(freq.size, complex) for name in operating}
        sweep["v(xdut.vc1)"] = -loop / (1 + loop)
        sweep["v(xdut.vc1fb)"] = 1 / (1 + loop)
        variables = [*kinds, ("v(xdut.vc1fb)", "voltage")]
        return [("Operating Point", "real", kinds, [np.array([value]) for value in operating.values()]),
                ("AC Analysis", "complex", [("frequency", "frequency"), *variables], [freq + 0j, *sweep.values()])]

    @staticmethod
    def rejection(deck, freq):
        """One point with the differential output that a 1 V signal on the supply, or on vcm and vc2, leaves."""
        supply = bool(re.search(r"^vsup vdd 0 dc \{vdd\} ac 1$", deck, re.M))
        injected = re.search(r'^\.include "(.*risbi_injected\.spice)"$', deck, re.M)
        assert supply != bool(injected), "a rejection run drives either the supply or the bias lines"
        output = known.REJECTION["supply" if supply else "vcm_vc2"]
        variables = [("frequency", "frequency"), ("v(outp)", "voltage"), ("v(outn)", "voltage"), ("i(vsup)", "current")]
        return [("AC Analysis", "complex", variables, [np.array([freq + 0j]), np.array([output / 2 + 0j]),
                                                        np.array([-output / 2 + 0j]), np.array([0j])])]

    @staticmethod
    def wake(deck):
        stop = number(re.search(r"^\.tran \S+ (\S+)", deck, re.M)[1])
        enable = number(re.search(r"^ven ens 0 pwl\(0 0 (\S+) 0 ", deck, re.M)[1])
        assert re.search(r"^vinp .* sin\(0 0\.075 100000\)$", deck, re.M)
        t = known.time_grid(stop, (enable, enable + testbench.EDGE_S))
        output = known.wake_output(t, enable)
        supply = np.where(t < enable + testbench.EDGE_S, -known.WAKE["off"], -known.WAKE["idd"])
        vcm = 0.8
        variables = [("time", "time"), ("v(outp)", "voltage"), ("v(outn)", "voltage"), ("v(en)", "voltage"),
                     ("i(vsup)", "current")]
        return [("Transient Analysis", "real", variables,
                 [t, vcm + output / 2, vcm - output / 2, np.where(t > enable, 3.3, 0.0), supply])]

    def tone(self, deck):
        """The output as a sine of the input with a phase that follows the input level."""
        step, stop = (number(word) for word in re.search(r"^\.tran (\S+) (\S+) 0 \S+$", deck, re.M).groups())
        amplitude = number(re.search(r"^vinp inps incmo dc 0 sin\(0 (\S+) 100000\)$", deck, re.M)[1])
        t = np.linspace(0, stop, round(stop / step) + 1)
        angle = 2 * np.pi * 100e3 * t
        source = 2 * amplitude * np.sin(angle)
        output = TONE_GAIN * source.max() * np.sin(angle + np.radians(self.tone_phase(4 * amplitude)))
        vcm = 0.8
        variables = [("time", "time"), ("v(outp)", "voltage"), ("v(outn)", "voltage"), ("v(inps)", "voltage"),
                     ("v(inns)", "voltage")]
        return [("Transient Analysis", "real", variables,
                 [t, vcm + output / 2, vcm - output / 2, vcm + 0.05 + source / 2, vcm + 0.05 - source / 2])]

    @staticmethod
    def noise(deck):
        count, low, high = re.search(r"^\.noise v\(outp,outn\) vinp lin (\d+) (\S+) (\S+)", deck, re.M).groups()
        freq = np.linspace(number(low), number(high), int(count))
        densities = known.noise_densities(freq)
        total = np.sqrt(sum(density ** 2 for density in densities.values()))

        # ngspice names some flicker terms twice, and the bench must read past them
        twice = "onoise_n.xdut.xres1.xrz1.nr1_1overf"
        variables = [("frequency", "frequency"), ("onoise_spectrum", "voltage-density"),
                     ("inoise_spectrum", "voltage-density"), *((name, "voltage-density") for name in densities),
                     (twice, "voltage-density"), (twice, "voltage-density")]
        columns = [freq, total, total / 0.9, *densities.values(), freq * 0, freq * 0]
        band = np.array([known.NOISE_BENCH["total"] * 1.1])
        return [("Noise Spectral Density Curves", "real", variables, columns),
                ("Integrated Noise", "real", [("v(onoise_total)", "voltage"), ("v(inoise_total)", "voltage")],
                 [band, band / 0.9])]


# The buffer's loop: three poles at 1 MHz, so |T| = 1 at x = sqrt(gain^(2/3) - 1) and the phase margin is
# 180 - 3 atan x. The gain rises with the code or falls with it, so the worst is at either end.
BUFFER_OFFSET_V = 12e-6
BUFFER_LOAD_F = 6.2e-12


def buffer_gain(code, rising=True):
    return 4.0 + 2.0 * (code if rising else 63 - code) / 63


def buffer_loop(freq, code, rising=True):
    return buffer_gain(code, rising) / (1 + 1j * freq / 1e6) ** 3


def buffer_pm(code, rising=True):
    return 180 - 3 * math.degrees(math.atan(math.sqrt(buffer_gain(code, rising) ** (2 / 3) - 1)))


@pytest.fixture
def simulated(monkeypatch, tmp_path):
    """The sign-off tool's environment around a bench, with ngspice replaced. Returns a function that sets the fault."""
    tool = tmp_path / "tool"
    tool.mkdir()
    for name in ("header.spice", "cells.spice"):
        (tool / name).write_text("* stand-in\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tool / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tool / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(testbench, "_settled", {})
    monkeypatch.setattr(testbench, "SOURCE", testbench.Source())
    monkeypatch.setattr(spice, "RETRIED", [])

    def install(fault=None, faulty=("ac_", "settle", "wake", "noise", "tone_"), tone_phase=None):
        simulator = Simulator(fault, faulty, tone_phase)
        monkeypatch.setattr(spice, "run", simulator)
        return simulator

    return install


def bench(name):
    specification = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            assert name not in found, f"{name} printed twice"
            found[name] = float(value)
    return found


def best_code():
    return min(range(64), key=lambda code: (abs(known.trim_f0(code) - 100e3), code))


def check(found, expected):
    assert set(found) == set(expected)
    for name, (value, tolerance) in expected.items():
        assert found[name] == pytest.approx(value, abs=tolerance), name


# The whole-filter testbench

def test_code_bits():
    assert testbench.code_bits(0) == [0] * 6
    assert testbench.code_bits(63) == [1] * 6
    assert testbench.code_bits(1) == [1, 0, 0, 0, 0, 0]
    assert testbench.code_bits(32) == [0, 0, 0, 0, 0, 1]
    assert testbench.code_bits(38) == [0, 1, 1, 0, 0, 1]
    for bad in (-1, 64):
        with pytest.raises(ValueError):
            testbench.code_bits(bad)


def test_harness(monkeypatch):
    monkeypatch.delenv("SIGNOFF_PIN_V", raising=False)
    lines = testbench.harness(38, enable_at=20e-6, tone=True)
    assert [line for line in lines if line.startswith(".param code")] == [
        ".param code0=0", ".param code1=1", ".param code2=1", ".param code3=0", ".param code4=0", ".param code5=1"]
    assert ".param pin_v={vdd}" in lines
    assert "vcode1 code1s 0 {code1*pin_v}" in lines
    assert "ven ens 0 pwl(0 0 2e-05 0 2.01e-05 {pin_v})" in lines
    assert "vinp inps incmo dc 0 sin(0 0.075 100000)" in lines
    assert "vinn inns incmo dc 0 sin(0 -0.075 100000)" in lines
    assert "voff incmo incm 0.05" in lines
    assert "clp outp 0 1e-12" in lines and "cln outn 0 1e-12" in lines

    lines = testbench.harness(5, ac=True)
    assert "ven ens 0 {pin_v}" in lines

    # pins from 3.3 V logic while vdd is higher
    monkeypatch.setenv("SIGNOFF_PIN_V", "3.3")
    assert ".param pin_v=3.3" in testbench.harness(5, ac=True)
    assert "vinp inps incmo dc 0 ac 0.5" in lines
    assert "vinn inns incmo dc 0 ac 0.5 180" in lines
    assert testbench.code_params(5) == "code0=1 code1=0 code2=1 code3=0 code4=0 code5=0"


def test_figure(capsys):
    testbench.figure("f0_khz", 100.523456789)
    testbench.figure("idd_ua", 3.2e-3)
    assert capsys.readouterr().out == "f0_khz = 100.523\nidd_ua = 0.0032\n"


def test_run_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "tool"))
    assert testbench.run_folder("trim") == tmp_path / "tool"
    monkeypatch.delenv("SIGNOFF_DIR")
    monkeypatch.setattr(testbench, "ROOT", tmp_path)
    assert testbench.run_folder("trim") == tmp_path / "build" / "trim"
    assert (tmp_path / "build" / "trim").is_dir()


def test_check_operating_point():
    testbench.check_operating_point("Doing analysis at TEMP = 27\n", "code 3")
    with pytest.raises(RuntimeError, match="code 3"):
        testbench.check_operating_point("Warning: singular matrix\nTransient op started\n", "code 3")


def test_ac_response(simulated, tmp_path):
    simulator = simulated()
    response = testbench.ac_response(40, tmp_path / "run")
    expected = known.trim_shape(40)
    point = known.trim_operating_point(40)
    assert response.code == 40
    assert response.shape.f0_hz == pytest.approx(expected.f0, abs=2)
    assert response.shape.bw_hz == pytest.approx(expected.bw, rel=0.005)
    assert response.shape.gain_db == pytest.approx(expected.gain_db, abs=0.001)
    assert response.idd_a == pytest.approx(point["idd"], rel=1e-12)
    assert (response.vc1_v, response.vc2_v, response.vcm_v) == pytest.approx((point["vc1"], point["vc2"], point["vcm"]), rel=1e-12)

    # One settling run, whose node voltages start Newton in every AC run of that folder. The code-dependent
    # nodes are moved to each run's code, and a DAC node that no rule covers is left to Newton.
    testbench.ac_response(41, tmp_path / "run")
    assert [name for name, _ in simulator.runs] == ["settle", "ac_40", "ac_41"]
    common = [".nodeset v(outn)=0.79", ".nodeset v(outp)=0.81", ".nodeset v(vdd)=3.3", ".nodeset v(xdut.rstb)=3.3"]
    moved = {
        40: [".nodeset v(code0)=0", ".nodeset v(code5)=3.3", ".nodeset v(xdut.vc1)=2.26", ".nodeset v(xdut.vtap)=2.27",
             ".nodeset v(xdut.xbias.pbias)=2.1", ".nodeset v(xdut.xdac.sel[0])=0", ".nodeset v(xdut.xdac.sel[5])=3.3",
             ".nodeset v(xdut.xdac.tree3[5])=2.27"],
        41: [".nodeset v(code0)=3.3", ".nodeset v(code5)=3.3", ".nodeset v(xdut.vc1)=2.27", ".nodeset v(xdut.vtap)=2.28",
             ".nodeset v(xdut.xbias.pbias)=2.1", ".nodeset v(xdut.xdac.sel[0])=3.3", ".nodeset v(xdut.xdac.sel[5])=3.3",
             ".nodeset v(xdut.xdac.tree3[5])=2.28"],
    }
    string = [".nodeset v(xdut.xdac.tap[40])=2.27", ".nodeset v(xdut.xdac.tap[41])=2.28"]
    for code, (_, deck) in zip((40, 41), simulator.runs[1:]):
        assert re.findall(r"^\.nodeset .*$", deck, re.M) == sorted(common + moved[code] + string)
        assert testbench.SHUNT in deck and ".ac dec 200 35k 260k" in deck


def dac_state(code, pin_v=3.3):
    """Node voltages of a DAC settled at code: taps, string, tree, code lines, vtap and vc1."""
    state = {f"v(xdut.xdac.tap[{tap}])": 2.0 + 0.004 * tap for tap in range(64)}
    state.update({f"v(xdut.xdac.offset[{unit}])": 1.9 + 0.002 * unit for unit in range(1, 50)})
    state.update({"v(xdut.xdac.m1a)": 3.1, "v(xdut.xdac.xr[7].dt)": 1e-3, "v(xdut.xdac.xunit[3].xr2.dt)": 2e-3})
    for level in range(1, 6):
        for index in range(64 >> level):
            state[f"v(xdut.xdac.tree{level}[{index}])"] = state[f"v(xdut.xdac.tap[{index * 2 ** level + code % 2 ** level}])"]
    for bit, level in enumerate(testbench.code_bits(code)):
        state.update({f"v(code{bit}s)": level * pin_v, f"v(code{bit})": level * pin_v,
                      f"v(xdut.xdac.sel[{bit}])": level * pin_v, f"v(xdut.xdac.selb[{bit}])": (1 - level) * pin_v,
                      f"v(xdut.xdac.xsel[{bit}].mid)": 0.7 + 2 * level, f"v(xdut.xdac.xselb[{bit}].mid)": -0.3 + 3 * level})
    state["v(xdut.vtap)"] = state[f"v(xdut.xdac.tap[{code}])"]
    state["v(xdut.vc1)"] = state["v(xdut.vtap)"] - 1e-5
    return state


@pytest.mark.parametrize("target", [0, 1, 31, 32, 40, 63])
def test_dac_state_moved_to_code(target):
    settled = {**dac_state(testbench.SETTLE_CODE), "v(xdut.xdac.spare)": 1.0, "v(vdd)": 3.3}
    moved = testbench.at_code(settled, testbench.SETTLE_CODE, target)
    expected = dac_state(target)
    assert set(moved) == set(expected)
    assert moved == pytest.approx(expected, abs=1e-12)


def test_dac_state_without_a_donor():
    # code 63 has no bit at zero, so the lines of a bit that is low at the target stay with Newton
    moved = testbench.at_code(dac_state(63), 63, 62)
    assert "v(xdut.xdac.sel[0])" not in moved and "v(code0)" not in moved
    assert moved["v(xdut.xdac.sel[1])"] == 3.3 and moved["v(xdut.vtap)"] == dac_state(62)["v(xdut.vtap)"]


def test_search_caches_runs(simulated, tmp_path):
    simulator = simulated()
    chosen = testbench.search(tmp_path / "run")
    assert chosen.code == best_code()
    codes = [Simulator.code(deck) for name, deck in simulator.runs if name.startswith("ac_")]
    assert len(codes) == len(set(codes)) <= 8


# Command benches, run whole on the synthetic simulator

def test_trim(simulated, capsys):
    simulated()
    bench("trim").main()
    code = best_code()
    shape = known.trim_shape(code)
    point = known.trim_operating_point(code)

    # The peak is the largest sample of 200 a decade, up to 0.04 dB under the true one on this sloping top, and
    # the edges follow it, so the bandwidth reads up to 0.4% wide.
    check(figures(capsys.readouterr().out), {
        "code": (code, 0),
        "f0_khz": (shape.f0 / 1e3, 0.002),
        "bw_khz": (shape.bw / 1e3, 0.004 * shape.bw / 1e3),
        "gain_db": (shape.gain_db, 0.001),
        "peak_gain_db": (shape.peak_db, 0.04),
        "f0_bottom_khz": (known.trim_f0(0) / 1e3, 0.002),
        "f0_top_khz": (known.trim_f0(63) / 1e3, 0.002),
        "f0_mid_khz": (known.trim_f0(31) / 1e3, 0.002),
        "vc1_top_v": (known.trim_operating_point(63)["vc1"], 1e-5),
        "vc2_v": (point["vc2"], 1e-5),
        "vcm_v": (point["vcm"], 1e-5),
        "idd_op_ua": (point["idd"] * 1e6, 1e-3),
        "retried_runs": (0, 0),
    })


def test_a_retried_run_is_reported(simulated, monkeypatch, capsys):
    simulator = simulated()
    monkeypatch.setattr(spice, "run", RUN)
    stopped = []

    def once(text, folder, name, minutes):
        if name == "settle" and not stopped:
            stopped.append(text)
            raise spice.StepFailure("ngspice failed on settle.sp: doAnalyses: TRAN:  Timestep too small")
        return simulator(text, folder, name, minutes)

    monkeypatch.setattr(spice, "_run_once", once)
    bench("trim").main()
    assert figures(capsys.readouterr().out)["retried_runs"] == 1

    # the second settling run is on 70% of the first one's largest step
    first = re.search(r"^\.tran .*$", stopped[0], re.M)[0].split()
    second = re.search(r"^\.tran .*$", dict(simulator.runs)["settle"], re.M)[0].split()
    assert spice.value(second[4]) == pytest.approx(0.7 * spice.value(first[4] if len(first) > 4 else first[1]))


def deck_temperature(deck):
    """The .temp of the header copy that a deck includes."""
    header = re.search(r'^\.include "(.*header_[^"]*\.spice)"$', deck, re.M)[1]
    return float(re.search(r"^\.temp (\S+)$", Path(header).read_text(), re.M)[1])


@pytest.mark.parametrize("settle_each", [False, True])
def test_held(simulated, capsys, settle_each):
    simulator = simulated()
    header = Path(os.environ["SIGNOFF_HEADER"])
    header.write_text("* stand-in\n.temp 0\n.param vdd=3\n")
    bench("held").main(["--settle-each"] if settle_each else [])
    code = best_code()
    f0 = known.trim_f0(code) / 1e3
    check(figures(capsys.readouterr().out), {
        "code": (code, 0),
        "f0_0_khz": (f0, 0.002),
        "f0_27_khz": (f0, 0.002),
        "f0_70_khz": (f0, 0.002),
        "f0_least_khz": (f0, 0.002),
        "f0_largest_khz": (f0, 0.002),
        "retried_runs": (0, 0),
    })

    # The search runs at 27 C although the corner is at 0 C, and the same code is then run at 0 and 70 C,
    # from the 27 C settling run unless each temperature is settled again.
    runs = [(name, deck_temperature(deck)) for name, deck in simulator.runs]
    settles = [run for run in runs if run[0] == "settle"]
    assert settles == [("settle", 27.0)] + ([("settle", 0.0), ("settle", 70.0)] if settle_each else [])
    searched = [run for run in runs if run[0].startswith("ac_")]
    assert {temperature for _, temperature in searched[:-2]} == {27.0}
    assert searched[-2:] == [(f"ac_{code:02d}", 0.0), (f"ac_{code:02d}", 70.0)]
    assert header.read_text() == "* stand-in\n.temp 0\n.param vdd=3\n"


def test_header_needs_one_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no temperature\n")
    with pytest.raises(RuntimeError, match="0 .temp lines"):
        testbench.at_temperature(27, tmp_path / "run", header)


def test_wake(simulated, capsys):
    simulator = simulated()
    bench("wake").main()
    code = best_code()
    assert known.wake_time() - known.first_entry(known.WAKE) > 100e-6
    check(figures(capsys.readouterr().out), {
        "code": (code, 0),
        "wake_us": (known.wake_time() * 1e6, 1.0),
        "tone_gain_db": (known.WAKE["gain_db"], 0.002),
        "thd_dbc": (known.wake_thd_db(), 0.05),
        "idd_ua": (known.WAKE["idd"] * 1e6, 1e-3),
        "retried_runs": (0, 0),
    })
    deck = dict(simulator.runs)["wake"]
    assert f"{code:d}" in deck.splitlines()[0]
    assert Simulator.code(deck) == code

    # the settled window starts at the 600 us limit after enable
    enable = number(re.search(r"^ven ens 0 pwl\(0 0 (\S+) 0 ", deck, re.M)[1])
    stop = number(re.search(r"^\.tran \S+ (\S+)", deck, re.M)[1])
    assert stop - 10 / 100e3 - enable == pytest.approx(600e-6)


def test_lowtone(simulated, capsys):
    simulator = simulated()
    bench("lowtone").main()
    code = best_code()
    found = figures(capsys.readouterr().out)
    assert found["code"] == code
    assert found["tone_gain_db"] == pytest.approx(known.WAKE["gain_db"], abs=0.002)

    # the search and the transient from enable all drive the input from vcm - 50 mV through 1 ohm
    sources = [(re.search(r"^voff incmo incm (\S+)$", deck, re.M)[1], re.search(r"^rsp inps inp (\S+)$", deck, re.M)[1])
               for _, deck in simulator.runs]
    assert sources and set(sources) == {("-0.05", "1")}
    deck = dict(simulator.runs)["wake"]
    assert Simulator.code(deck) == code
    assert re.search(r"^vinp inps incmo dc 0 sin\(0 0\.075 100000\)$", deck, re.M)


def test_wake_record_follows_the_limits(tmp_path, monkeypatch):
    wake = bench("wake")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "a"\nfigure = "wake.wake_us"\nmax = 500.0\n\n'
                      '[[spec]]\nname = "b"\nfigure = "wake.wake_us"\nmax = 300.0\nstretch = true\n\n'
                      '[[spec]]\nname = "c"\nfigure = "wake.thd_dbc"\nmax = -46.0\n')
    monkeypatch.setattr(wake, "LIMITS", limits)
    assert wake.record_s() == pytest.approx(600e-6)


def test_wake_report(simulated, capsys):
    simulated()
    bench("wake").main()
    shape = known.trim_shape(best_code())
    report = [line for line in capsys.readouterr().out.splitlines() if " = " not in line]
    assert len(report) == 1
    found = re.search(r"^tt_3v3_27, code (\d+): f0 (\S+) kHz, bandwidth (\S+) kHz, peak gain (\S+) dB, wake-up (\S+) us, "
                      r"THD \S+ dBc; resonator schematic \(", report[0])
    assert int(found[1]) == best_code()
    assert float(found[2]) == pytest.approx(shape.f0 / 1e3, abs=0.006)
    assert float(found[3]) == pytest.approx(shape.bw / 1e3, abs=0.04)
    assert float(found[4]) == pytest.approx(shape.peak_db, abs=0.045)
    assert float(found[5]) == pytest.approx(known.wake_time() * 1e6, abs=1.5)


def test_noise(simulated, capsys):
    simulated()
    bench("noise").main()
    code = best_code()
    expected = {"code": (code, 0), "idd_op_ua": (known.trim_operating_point(code)["idd"] * 1e6, 1e-3),
                "vn_uvrms": (known.NOISE_BENCH["total"] * 1e6, 1e-3), "retried_runs": (0, 0)}
    for group in ("rppd", "mrc_thermal", "ota"):
        expected[f"{group}_uvrms"] = (known.NOISE_BENCH[group] * 1e6, 1e-3)
    check(figures(capsys.readouterr().out), expected)


def test_reject(simulated, capsys):
    simulator = simulated()
    bench("reject").main()
    code = best_code()
    expected = {"code": (code, 0), "idd_op_ua": (known.trim_operating_point(code)["idd"] * 1e6, 1e-3),
                "supply_db": (-20 * math.log10(known.REJECTION["supply"]), 1e-3),
                "vcm_vc2_db": (-20 * math.log10(known.REJECTION["vcm_vc2"]), 1e-3), "retried_runs": (0, 0)}
    check(figures(capsys.readouterr().out), expected)

    injected = next(deck for name, deck in simulator.runs if name == "vcm_vc2")
    top = Path(re.search(r'^\.include "(.*risbi_injected\.spice)"$', injected, re.M)[1]).read_text()
    assert re.search(r"^xbias vdd vss en enb pbias vcm_bias vc2_bias bias$", top, re.M)
    assert re.search(r"^vjcm vcm vcm_bias dc 0 ac 1$", top, re.M)
    assert re.search(r"^vjvc2 vc2 vc2_bias dc 0 ac 1$", top, re.M)


def test_lowcm(simulated, capsys):
    simulator = simulated()
    bench("lowcm").main()
    code = best_code()
    shape = known.trim_shape(code)
    stiff = 20 * math.log10((PIN_OHM + 1e3) / (PIN_OHM + 1))
    expected = {"code": (code, 0), "f0_khz": (shape.f0 / 1e3, 0.002), "bw_khz": (shape.bw / 1e3, 0.004 * shape.bw / 1e3),
                "gain_db": (shape.gain_db, 0.001), "stiff_f0_khz": (shape.f0 / 1e3, 0.002),
                "stiff_gain_db": (shape.gain_db + stiff, 0.001), "vcm_v": (known.trim_operating_point(code)["vcm"], 1e-6),
                "retried_runs": (0, 0)}
    check(figures(capsys.readouterr().out), expected)

    # every run drives the input from vcm - 50 mV, through 1 kohm until the stiff source's run at the chosen code
    sources = [(name, re.search(r"^voff incmo incm (\S+)$", deck, re.M)[1], re.search(r"^rsp inps inp (\S+)$", deck, re.M)[1])
               for name, deck in simulator.runs]
    assert all(offset == "-0.05" for _, offset, _ in sources)
    assert [ohm for _, _, ohm in sources] == ["1000"] * (len(sources) - 1) + ["1"]
    assert sources[-1][0] == f"ac_{code:02d}"
    assert testbench.SOURCE == testbench.Source(-0.05, 1.0)


def test_drive_sets_the_source():
    try:
        testbench.drive(-0.05, 1.0)
        lines = testbench.harness(5, ac=True)
        assert "voff incmo incm -0.05" in lines
        assert "rsp inps inp 1" in lines and "rsn inns inn 1" in lines
    finally:
        testbench.drive()
    lines = testbench.harness(5, ac=True)
    assert "voff incmo incm 0.05" in lines and "rsp inps inp 1000" in lines


def buffer_cells():
    """The sign-off tool's cell netlist holding the netlisted buffer, as a run of bench vbuf reads it."""
    cells = Path(os.environ["SIGNOFF_NETLIST"])
    cells.write_text(spice.cells_text([ROOT / "build" / "netlist" / "vbuf.spice"]))
    return cells


@pytest.mark.parametrize("rising", [True, False])
def test_vbuf(simulated, capsys, monkeypatch, rising):
    simulator = simulated()
    simulator.buffer_rising = rising
    buffer_cells()
    bench("vbuf").main()
    code = best_code()
    margins = {point: buffer_pm(point, rising) for point in (0, 63, code)}
    gain = max(buffer_gain(point, rising) for point in margins)
    expected = {"code": (code, 0), "broken_gates": (4, 0), "pm_code0_deg": (margins[0], 0.3),
                "pm_code63_deg": (margins[63], 0.3), "pm_trimmed_deg": (margins[code], 0.3),
                "pm_deg": (min(margins.values()), 0.3), "gm_db": (20 * math.log10(8 / gain), 0.05),
                "unity_mhz": (math.sqrt(gain ** (2 / 3) - 1), 0.01), "offset_mv": (BUFFER_OFFSET_V * 1e3, 1e-6),
                "load_pf": (BUFFER_LOAD_F * 1e12, 1e-6),
                "idd_op_ua": (known.trim_operating_point(code)["idd"] * 1e6, 1e-3), "retried_runs": (0, 0)}
    check(figures(capsys.readouterr().out), expected)
    assert sorted(name for name, _ in simulator.runs if name.startswith("loop_")) == sorted(
        f"loop_{point:02d}" for point in {0, 63, code})

    deck = next(deck for name, deck in simulator.runs if name == "loop_00")
    top = Path(re.search(r'^\.include "(.*risbi_open_buffer\.spice)"$', deck, re.M)[1]).read_text()
    assert re.search(r"^xvbuf vdd vss en enb pbias vtap vc1 vc1fb vbuf_open$", top, re.M)
    assert re.search(r"^vloop vc1fb vc1 dc 0 ac 1$", top, re.M)
    subckt = top[top.index(".subckt vbuf_open"):]
    assert subckt.splitlines()[0] == ".subckt vbuf_open vdd vss en enb pbias vtap vc1 fb"
    gates = [line.split()[0] for line in subckt.splitlines() if line.split()[2:3] == ["fb"]]
    assert gates == ["XM4A", "XM4B", "XM4C", "XM4D"]
    assert not any(line.split()[2:3] == ["vc1"] for line in subckt.splitlines() if "mos" in line)

    # the load run holds vc1 at the trimmed code's operating level and lets the buffer drive a node of its own
    deck = next(deck for name, deck in simulator.runs if name == f"load_{code:02d}")
    top = Path(re.search(r'^\.include "(.*risbi_buffer_load\.spice)"$', deck, re.M)[1]).read_text()
    assert re.search(r"^xvbuf vdd vss en enb pbias vtap vc1x vc1fbx vbuf_open$", top, re.M)
    level = known.trim_operating_point(code)["vc1"]
    assert re.search(rf"^vload vc1 vss dc {level:.6g} ac 1$", top, re.M)


def test_vbuf_needs_a_gate_on_vc1(simulated, capsys, monkeypatch):
    simulated()
    cells = buffer_cells()
    cells.write_text(re.sub(r"^(XM4[A-D] \S+) vc1 ", r"\1 vtap ", cells.read_text(), flags=re.M))
    with pytest.raises(RuntimeError, match="no MOS in the vbuf subcircuit is gated by vc1"):
        bench("vbuf").main()
    assert figures(capsys.readouterr().out) == {}


@pytest.mark.parametrize("name, line, changed, message", [
    ("reject", "pbias vcm vc2 bias", "pbias vcmx vc2 bias", "no single bias instance"),
    ("vbuf", "vtap vc1 vbuf", "vtap vc1x vbuf", "no single vbuf instance"),
])
def test_bench_needs_the_instance_it_opens(simulated, capsys, monkeypatch, tmp_path, name, line, changed, message):
    simulated()
    buffer_cells()
    top = tmp_path / "top.spice"
    top.write_text(testbench.TOP.read_text().replace(line, changed))
    monkeypatch.setattr(testbench, "TOP", top)
    with pytest.raises(RuntimeError, match=message):
        bench(name).main()
    assert figures(capsys.readouterr().out) == {}


@pytest.mark.parametrize("base, step", [(3.3, -4.3), (3.3, 2.5), (178.0, 4.0), (-178.0, -4.0)])
def test_phase(simulated, capsys, base, step):
    # the step goes with the square of the level, as the MOS resistors' odd terms make it
    def phase(vpp):
        value = base + step * (vpp ** 2 - 0.03 ** 2) / (0.3 ** 2 - 0.03 ** 2)
        return (value + 180) % 360 - 180

    simulator = simulated(tone_phase=phase)
    bench("phase").main()
    check(figures(capsys.readouterr().out), {
        "code": (best_code(), 0),
        "phase_30_deg": (phase(0.03), 1e-3),
        "phase_300_deg": (phase(0.3), 1e-3),
        "change_deg": (step, 1e-3),
        "retried_runs": (0, 0),
    })

    # both tones at the trimmed code, from the settled state, at the bench's 50 ns steps
    tones = {name: deck for name, deck in simulator.runs if name.startswith("tone_")}
    assert sorted(tones) == ["tone_300m", "tone_30m"]
    for deck in tones.values():
        assert Simulator.code(deck) == best_code()
        assert re.search(r"^\.tran 5e-08 \S+ 0 5e-08$", deck, re.M)
        assert ".nodeset v(outp)=0.81" in deck


# Failures raise before any figure is printed

BENCHES = {"trim": [], "wake": ["wake"], "noise": ["noise"], "reject": ["supply", "vcm_vc2"],
           "phase": ["tone_30m", "tone_300m"], "vbuf": ["loop_00", "loop_63"], "lowcm": [],
           "lowtone": ["wake"]}


def run_bench(name):
    if name == "vbuf":
        buffer_cells()
    bench(name).main()


@pytest.mark.parametrize("name", list(BENCHES))
@pytest.mark.parametrize("fault, error, message", [
    ("dead", RuntimeError, "bias is dead"),
    ("reset", RuntimeError, "rstb is low"),
    ("fallback", RuntimeError, "transient fallback"),
    ("missing", FileNotFoundError, "ac_"),
    ("garbled", raw.RawError, "ac_"),
])
def test_bad_operating_point(simulated, capsys, name, fault, error, message):
    simulated(fault, faulty=("ac_",))
    with pytest.raises(error, match=message):
        run_bench(name)
    assert figures(capsys.readouterr().out) == {}


@pytest.mark.parametrize("name, run", [("wake", "wake"), ("noise", "noise"), ("reject", "supply"),
                                       ("reject", "vcm_vc2"), ("phase", "tone_30m"), ("phase", "tone_300m"),
                                       ("vbuf", "loop_00"), ("vbuf", "loop_63"), ("vbuf", "load_")])
@pytest.mark.parametrize("fault, error", [("missing", FileNotFoundError), ("garbled", raw.RawError),
                                          ("fallback", RuntimeError)])
def test_bad_last_run(simulated, capsys, name, run, fault, error):
    simulated(fault, faulty=(run,))
    with pytest.raises(error):
        run_bench(name)
    assert figures(capsys.readouterr().out) == {}


@pytest.mark.parametrize("fault, error", [("missing", FileNotFoundError), ("garbled", raw.RawError),
                                          ("fallback", RuntimeError)])
def test_bad_settling_run(simulated, capsys, fault, error):
    simulated(fault, faulty=("settle",))
    with pytest.raises(error):
        run_bench("trim")
    assert figures(capsys.readouterr().out) == {}


def test_noise_group_missing(simulated, capsys, monkeypatch):
    simulated()
    module = bench("noise")
    monkeypatch.setitem(module.GROUPS, "ota", re.compile(r"^onoise_n\.xdut\.nowhere$"))
    with pytest.raises(RuntimeError, match="no ota device"):
        module.main()
    assert figures(capsys.readouterr().out) == {}


def test_ac_settles_again_at_its_own_code(simulated, monkeypatch, tmp_path):
    simulator = simulated()
    spoiled = []

    def first_ac_falls_back(deck, folder, name, minutes=20, retry=True):
        log, path = simulator(deck, folder, name, minutes, retry)
        if name == "ac_40" and not spoiled:
            spoiled.append(name)
            return "Transient op started\n", path
        return log, path

    monkeypatch.setattr(spice, "run", first_ac_falls_back)
    response = testbench.ac_response(40, tmp_path / "run")
    assert response.code == 40
    assert [name for name, _ in simulator.runs] == ["settle", "ac_40", "settle_40", "ac_40"]
    assert spoiled == ["ac_40"]
    # the shared start has the levels of code 40, and the run at code 40 keeps its own
    assert ".nodeset v(xdut.xdac.sel[0])=0\n" in simulator.runs[1][1]
    assert ".nodeset v(xdut.xdac.sel[0])=3.3\n" in simulator.runs[-1][1]
    assert ".nodeset v(xdut.xdac.spare)=1\n" in simulator.runs[-1][1] and "spare" not in simulator.runs[1][1]


FLAT_RESONATOR = """\
.subckt resonator vdd vss en enb rstb pbias vcm vc1 vc2 sump sumn xp xn
X3 x2_t1 ysumn x2_o1n x2_t1 sg13_hv_pmos w=10u l=1u
X13 yn rst ysump vss sg13_hv_nmos w=1u l=0.6u
X15 ysump vc2 xn vss sg13_hv_nmos w=2u l=6.15u
X23 sump zxp vss rppd l=4u w=4u
.ends
.subckt mrc_r5 ap an bp bn vc1 vc2 vss
XM1 ap vc1 bp vss sg13_hv_nmos w=1u l=6u
.ends
"""


def test_noise_groups_of_a_flat_resonator():
    module = bench("noise")
    flat = module.flat_resonator_groups(FLAT_RESONATOR)
    assert flat == {"x3": "ota", "x15": "mrc_thermal"}
    assert module.in_group("onoise_n.xdut.xres2.x15.nsg13_hv_nmos_idid", "mrc_thermal", flat)
    assert not module.in_group("onoise_n.xdut.xres2.x15.nsg13_hv_nmos", "mrc_thermal", flat)
    assert module.in_group("onoise_n.xdut.xres1.x3.nsg13_hv_pmos", "ota", flat)
    assert not module.in_group("onoise_n.xdut.xres1.x3.nsg13_hv_pmos_idid", "ota", flat)
    assert not module.in_group("onoise_n.xdut.xres1.x13.nsg13_hv_nmos", "ota", flat)


def test_noise_groups_of_the_schematic():
    module = bench("noise")
    assert module.in_group("onoise_n.xdut.xr12.xm3c.nsg13_hv_nmos_idid", "mrc_thermal", {})
    assert module.in_group("onoise_n.xdut.xrin.xm1b.nsg13_hv_nmos_idid", "mrc_thermal", {})
    assert not module.in_group("onoise_n.xdut.xr12.xm3c.nsg13_hv_nmos_flicker", "mrc_thermal", {})
    assert module.flat_resonator_groups(".subckt resonator a b\nx1 a b c d e f g h i j ota\n.ends\n") == {}

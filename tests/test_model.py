import math
import re

import numpy as np
import pytest

from risbi import model


def fits_with(values_at):
    fits = {}
    for temp in model.TEMPERATURES:
        fit = model.Fit(temp)
        for name in model.MODEL_PARAMETERS:
            fit.set(name, values_at(name, temp))
        fits[temp] = fit
    return fits


def test_thermal_meets_every_fit():
    fits = fits_with(lambda name, temp: (1 + len(name)) * (1 + 0.002 * temp + 1e-5 * temp ** 2))
    parameters = model.thermal(fits)
    for name in model.MODEL_PARAMETERS:
        for temp, fit in fits.items():
            offset = temp - model.TNOM
            value = parameters[name] + parameters[f"{name}_t1"] * offset + parameters[f"{name}_t2"] * offset ** 2
            assert value == pytest.approx(fit.values[name], rel=1e-9)


def test_model_line_and_source_agree():
    fits = fits_with(lambda name, temp: 1.0)
    line = model.Model(fits, model.thermal(fits), 27.0).model_line(31)
    assert line.startswith(".model risbi_fit risbi code=31 tnom=27 ")
    source = model.SOURCE.read_text()
    module = source[source.index("module risbi("):source.index("endmodule")]
    declared = set(re.findall(r"\b(\w+)\s*=", " ".join(re.findall(r"parameter\s+(?:real|integer)\s+([^;]+);", module))))
    for word in line.split()[3:]:
        assert word.split("=")[0] in declared


def test_worst_keeps_the_sign():
    points = [{"gain_error_db": 0.1}, {"gain_error_db": -0.3}, {"gain_error_db": 0.25}]
    assert model.worst(points, "gain_error_db") == -0.3


def test_ota_band_fit_recovers_a_lead():
    freq = np.geomspace(60e3, 150e3, 30)
    a0, fp1, tz = 2.4e4, 1.1e3, 8e-9
    gain = model.ota_gain(freq, a0, fp1, tz, tz / 10)
    fitted_fp1, fitted_tz, fitted_tp, error = model._fit_ota_band(freq, gain, a0)
    assert fitted_fp1 == pytest.approx(fp1, rel=1e-4)
    assert fitted_tz == pytest.approx(tz, rel=1e-3)
    assert fitted_tp == pytest.approx(tz / 10, rel=1e-3)
    assert error < 1e-3


def test_ota_band_fit_recovers_a_lag():
    freq = np.geomspace(60e3, 150e3, 30)
    gain = model.ota_gain(freq, 2e4, 1.3e3, 0.0, 5e-9)
    _, tz, tp, error = model._fit_ota_band(freq, gain, 2e4)
    assert tz == 0 and tp == pytest.approx(5e-9, rel=1e-3) and error < 1e-3


def test_output_impedance_fit():
    freq = np.geomspace(60e3, 150e3, 30)
    impedance = model.output_impedance(freq, 3.7e3, 1.76e5, 0.83e-9)
    rout, rdc, cout = model._fit_output(freq, impedance, 3.7e3 + 1.76e5)
    assert rout == pytest.approx(3.7e3, rel=1e-3)
    assert rdc == pytest.approx(1.76e5, rel=1e-4)
    assert cout == pytest.approx(0.83e-9, rel=1e-3)


def test_point_errors():
    class Shape:
        def __init__(self, f0, bw, gain):
            self.f0_hz, self.bw_hz, self.gain_db = f0, bw, gain

    row = model.point(0.0, 63, Shape(150e3, 15e3, 0.9), Shape(151.5e3, 14.7e3, 0.7))
    assert row["f0_error_pct"] == pytest.approx(1.0)
    assert row["bw_error_pct"] == pytest.approx(-2.0)
    assert row["gain_error_db"] == pytest.approx(-0.2)
    assert list(row) == list(model.POINT_COLUMNS)
    assert not math.isnan(row["model_f0_khz"])


NETLIST = """\
.subckt ota vdd vss en enb pbias vcm inp inn outp outn
XM1 o1p inp t1 t1 sg13_hv_pmos w=120u l=1u ng=12 m=1
.ends
.subckt resonator vdd vss en enb rstb pbias vcm vc1 vc2 sump sumn xp xn
C0 xp xn 500f
C1 xp vss 400f
C2 xp zxn 360f
C3 x1_o1p sump 6f
C4 x1_o1p net_7 3f
C5 zxp zxn 0.5p
.ends
"""


def test_layout_loads_count_a_pair_twice_and_leave_the_plates_to_c():
    capacitors = model.layout_capacitors(NETLIST)
    assert len(capacitors) == 6
    loads = model.layout_loads(capacitors)
    # x1 carries 2 * 500f + 400f at xp and 2 * 500f at xn, and the y integrator nothing
    assert loads["o"] == pytest.approx((1.4e-12 + 1.0e-12) / 4)
    assert loads["z"] == pytest.approx(2 * 2 * 0.5e-12 / 4)
    assert loads["s"] == 0


def test_drawn_ota_maps_the_wiring_onto_its_own_nets():
    lines = model.drawn_ota(model.layout_capacitors(NETLIST), NETLIST)
    assert lines[0].startswith(".subckt ota_drawn vdd vss")
    assert lines[-1] == ".ends ota_drawn"
    assert "XM1 o1p inp t1 t1 sg13_hv_pmos w=120u l=1u ng=12 m=1" in lines
    assert "cw3 o1p inp 6e-15" in lines
    assert "cw4 o1p vss 3e-15" in lines
    assert not any(line.startswith("cw0") for line in lines)

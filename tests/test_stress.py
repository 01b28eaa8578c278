import pytest

from risbi import stress

CELLS = """* cells
.subckt inv vdd vss a y
xmp y a vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
xmn y a vss vss sg13_hv_nmos
+ w=0.5u l=0.6u ng=1 m=1
.ends
.subckt pair vdd vss a y
xi1 vdd vss a mid inv
xi2 vdd vss mid y inv
xr1 y vss vss rppd w=1u l=10u b=0 m=1
.ends
"""

DECK = """* two inverters and a lone switch
.lib /kit/models/cornerMOShv.lib mos_tt
.include cells.spice
vsup vdd 0 3.6
xdut vdd 0 in out pair
xsw out en 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
.control
xnever a b c d sg13_hv_nmos
.endc
.end
"""


@pytest.fixture
def deck(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    path = tmp_path / "run.sp"
    path.write_text(DECK)
    return path


def test_flatten(deck):
    devices = {device.name: device for device in stress.flatten(stress.logical_lines(deck))}
    assert sorted(devices) == ["xdut.xi1.xmn", "xdut.xi1.xmp", "xdut.xi2.xmn", "xdut.xi2.xmp", "xsw"]
    assert devices["xdut.xi1.xmp"] == stress.Device("xdut.xi1.xmp", "sg13_hv_pmos", "xdut.mid", "in", "vdd", "vdd")
    assert devices["xdut.xi2.xmn"] == stress.Device("xdut.xi2.xmn", "sg13_hv_nmos", "out", "xdut.mid", "0", "0")
    assert devices["xsw"].gate == "en"


def test_stresses_and_worst_in_both_orders(deck):
    devices = stress.flatten(stress.logical_lines(deck))
    values = {"v(vdd)": 3.6, "v(in)": 3.6, "v(xdut.mid)": 0.0, "v(out)": 3.6, "v(en)": 3.4}
    result = {each.device.name: each for each in stress.stresses(devices, values)}

    # input high: the first NMOS is on, the first PMOS holds the whole supply from gate to drain
    assert result["xdut.xi1.xmn"].vgs == pytest.approx(3.6)
    assert result["xdut.xi1.xmp"].vgd == pytest.approx(3.6)
    assert result["xdut.xi1.xmp"].vgs == pytest.approx(0.0)
    assert result["xdut.xi2.xmn"].vds == pytest.approx(3.6)
    assert result["xsw"].vgd == pytest.approx(-0.2)
    assert result["xsw"].terminals == "VDS"

    listed = stress.over(list(result.values()), 3.3)
    assert [each.device.name for each in listed] == ["xdut.xi1.xmn", "xdut.xi1.xmp", "xdut.xi2.xmn", "xdut.xi2.xmp",
                                                      "xsw"]
    assert listed[0].worst == pytest.approx(3.6)
    assert stress.over(list(reversed(list(result.values()))), 3.3) == listed
    assert stress.over(list(result.values()), 3.6) == []


def test_unequal_values_either_way():
    device = stress.Device("xm", "sg13_hv_nmos", "d", "g", "s", "0")
    low = stress.stresses([device], {"d": 0.0, "g": 3.5, "s": 0.0})[0]
    high = stress.stresses([device], {"d": 3.45, "g": 0.0, "s": 0.0})[0]
    assert low.terminals == "VGS" and high.terminals == "VGD"
    assert [each.vgs for each in stress.over([low, high], 3.3)] == [3.5, 0.0]
    assert [each.vgs for each in stress.over([high, low], 3.3)] == [3.5, 0.0]


def test_missing_voltage_fails(deck):
    devices = stress.flatten(stress.logical_lines(deck))
    with pytest.raises(KeyError, match="xdut.mid"):
        stress.stresses(devices, {"v(vdd)": 3.6, "v(in)": 0.0, "v(out)": 0.0, "v(en)": 0.0})


def test_missing_include_fails(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text(DECK)
    with pytest.raises(FileNotFoundError):
        stress.logical_lines(path)


@pytest.mark.parametrize("text, message", [
    ("x1 a b d c\n", "nodes to"),
    ("xm1 a b c sg13_hv_nmos w=1u l=1u\n", "not drain"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "bad.sp"
    path.write_text(".subckt c x y\nr1 x y 1k\n.ends\n" + text)
    with pytest.raises(ValueError, match=message):
        stress.flatten(stress.logical_lines(path))

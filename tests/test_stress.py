import csv
import importlib.util
import os
import re
from pathlib import Path

import numpy as np
import pytest

import make_cases as known
from risbi import records, spice, stress, testbench

ROOT = Path(__file__).resolve().parents[1]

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


# Netlist

def test_flatten(deck):
    devices = {device.name: device for device in stress.flatten(stress.logical_lines(deck))}
    assert sorted(devices) == ["xdut.xi1.xmn", "xdut.xi1.xmp", "xdut.xi2.xmn", "xdut.xi2.xmp", "xsw"]
    assert devices["xdut.xi1.xmp"] == stress.Device("xdut.xi1.xmp", "sg13_hv_pmos", "xdut.mid", "in", "vdd", "vdd")
    assert devices["xdut.xi2.xmn"] == stress.Device("xdut.xi2.xmn", "sg13_hv_nmos", "out", "xdut.mid", "0", "0")
    assert devices["xsw"].gate == "en"


def test_deck_text_reads_its_includes(deck):
    devices = stress.flatten(stress.text_lines(DECK, deck.parent))
    assert stress.nodes(devices) == ["en", "in", "out", "vdd", "xdut.mid"]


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


# Counting

NMOS = stress.Device("xn", "sg13_hv_nmos", "d", "g", "s", "0")
PMOS = stress.Device("xp", "sg13_hv_pmos", "d", "g", "s", "vdd")


def largest(device, values):
    """Each kind's peak over a record of made-up levels, constants or lists of equal length."""
    points = max(np.size(value) for value in values.values())
    time = np.arange(points, dtype=float)
    values = {name: np.broadcast_to(np.asarray(value, dtype=float), points)
              for name, value in {"vdd": 3.6, **values}.items()}
    return {peak.kind: peak for peak in stress.peaks([device], time, values, -1.0, float(points))}


@pytest.mark.parametrize("device, channel, counted", [
    # PMOS gate at vss, bulk at vdd: its channel at 0.2 V is off, at 3.0 V on
    (PMOS, {"d": 0.2, "s": 0.2, "g": 0.0}, True),
    (PMOS, {"d": 3.0, "s": 3.0, "g": 0.0}, False),
    # NMOS gate near vdd, bulk at vss: off with its channel at 3.2 V, on at 1.0 V
    (NMOS, {"d": 3.2, "s": 3.2, "g": 3.5}, True),
    (NMOS, {"d": 1.0, "s": 1.0, "g": 3.5}, False),
    # the lower of drain and source is the NMOS's source, so a low drain turns it on
    (NMOS, {"d": 3.0, "s": 3.4, "g": 3.5}, True),
    (NMOS, {"d": 2.6, "s": 3.4, "g": 3.5}, False),
])
def test_gate_to_bulk_only_while_off(device, channel, counted):
    peak = largest(device, channel)["gate-bulk"]
    assert stress.exceeds(peak.volts) == counted
    if counted:
        assert abs(peak.volts) == pytest.approx(3.5 if device.nmos else 3.6)


def test_gate_to_bulk_counts_at_the_moment_the_device_is_off():
    # on at first, then off with the same gate: only the second point counts
    peak = largest(NMOS, {"d": [1.0, 3.2, 1.0], "s": [1.0, 3.2, 1.0], "g": 3.5})["gate-bulk"]
    assert peak.volts == pytest.approx(3.5) and peak.time == 1.0


def test_peak_mid_record_counts():
    drain = [1.0, 1.0, 3.5, 1.0, 1.0]
    peaks = largest(NMOS, {"d": drain, "s": 0.0, "g": 2.0})
    assert peaks["drain-source"].volts == pytest.approx(3.5) and peaks["drain-source"].time == 2.0
    assert stress.over(peaks.values()) == [peaks["drain-source"]]

    # the window holds the points after its start up to its stop
    time = np.arange(5, dtype=float)
    values = {"d": np.array(drain), "g": np.full(5, 2.0), "s": np.zeros(5)}
    inside = {peak.kind: peak for peak in stress.peaks([NMOS], time, values, 1.0, 2.0)}
    after = {peak.kind: peak for peak in stress.peaks([NMOS], time, values, 2.0, 4.0)}
    assert stress.exceeds(inside["drain-source"].volts) and not stress.exceeds(after["drain-source"].volts)


def test_rating_and_resolution():
    assert not stress.exceeds(3.3000001) and not stress.exceeds(-3.3)
    assert stress.exceeds(3.30001) and stress.exceeds(-3.4)


def test_every_kind_in_both_signs():
    peaks = largest(PMOS, {"d": 3.6, "s": 0.0, "g": [3.5, -0.2]})
    assert peaks["gate-source"].volts == pytest.approx(3.5)
    assert peaks["gate-drain"].volts == pytest.approx(-3.8)
    assert peaks["drain-source"].volts == pytest.approx(3.6)
    assert [peak.kind for peak in stress.over(peaks.values())] == ["gate-drain", "drain-source", "gate-source"]


def test_missing_voltage_fails():
    with pytest.raises(KeyError, match="no voltage saved for node d"):
        stress.peaks([NMOS], np.arange(2.0), {"g": np.zeros(2), "s": np.zeros(2)}, -1, 2)


def test_empty_window_fails():
    with pytest.raises(ValueError, match="no time point"):
        stress.peaks([NMOS], np.arange(2.0), {"d": np.zeros(2), "g": np.zeros(2), "s": np.zeros(2)}, 5, 6)


# The bench, on a stand-in pdctl inside the real top level

PDCTL = """.subckt pdctl vdd vss en pbias enb rstb
xmp enb en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
xmn enb en vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xsw rstb enb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xkeep pbias en pbias vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
.ends
"""


def bench():
    specification = importlib.util.spec_from_file_location("bench_stress", ROOT / "benches" / "stress.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def levels(module, release=True):
    """en, enb and rstb over a record with points inside each edge, and one spike of rstb while settled."""
    enable, disable, stop = module.ENABLE_S, module.DISABLE_S, module.STOP_S
    edge = testbench.EDGE_S / 2
    spike = (module.SETTLED_S + disable) / 2
    time = np.array(sorted({0.0, enable / 2, enable, enable + edge, enable + 5e-6, enable + 10e-6, module.SETTLED_S,
                            spike - 10e-6, spike, spike + 10e-6, disable, disable + edge, disable + 20e-6, stop}))
    high = (time > enable) & (time <= disable)
    en = np.where(high, 3.6, 0.0)
    en[np.isin(time, [enable + edge, disable + edge])] = 1.8
    rstb = np.where(high & (time >= enable + 10e-6), 2.0 if release else 0.0, 0.0)
    rstb[time == spike] = 3.5
    return time, {"v(vdd)": np.full(time.size, 3.6), "v(en)": en, "v(xdut.enb)": 3.6 - en, "v(xdut.rstb)": rstb,
                  "v(xdut.pbias)": np.full(time.size, 0.4)}


@pytest.fixture
def simulated(monkeypatch, tmp_path):
    tool = tmp_path / "tool"
    tool.mkdir()
    (tool / "header.spice").write_text("* stand-in\n")
    (tool / "cells.spice").write_text(PDCTL)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tool / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tool / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    module = bench()
    runs = []

    def run(deck, folder, name, minutes=20, retry=True):
        runs.append((name, deck, retry))
        time, values = levels(module, release=run.release)
        saved = sorted(re.findall(r"v\([^)]+\)", " ".join(re.findall(r"(?m)^\.save (.*)$", deck))))
        assert saved == sorted(values)
        path = Path(folder) / f"{name}.raw"
        known.write_raw(path, [("Transient Analysis", "real", [("time", "time")] + [(node, "voltage") for node in values],
                                [time, *values.values()])], binary=True)
        return "Doing analysis\n", path

    run.release = True
    monkeypatch.setattr(spice, "run", run)
    return module, runs


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_bench_counts_each_state_and_kind(simulated, tmp_path, capsys):
    module, runs = simulated
    module.main()

    # en low: the inverter across the supply, the switch on and the keeper's gate at vss against its bulk.
    # en high: the inverter, and the switch only at the spike of rstb.
    found = figures(capsys.readouterr().out)
    cpu = found.pop("ngspice_cpu_s")
    assert cpu >= 0
    assert found == {"mos_count": 4, "off_over_count": 4, "off_worst_v": pytest.approx(3.6), "on_over_count": 3,
                     "on_worst_v": pytest.approx(3.6), "standby_over_count": 4, "enable_edge_over_count": 2,
                     "settled_over_count": 3, "disable_edge_over_count": 4, "gate_source_over_count": 3,
                     "gate_drain_over_count": 3, "drain_source_over_count": 3, "gate_bulk_over_count": 1,
                     "retried_runs": 0}
    assert [name for name, _, _ in runs] == ["stress_00", "stress_63"]
    assert not any(retry for _, _, retry in runs)
    assert all(re.search(r"(?m)^\.tran .*$", deck) and ".options klu" not in deck for _, deck, _ in runs)

    with open(tmp_path / "run" / "stress.csv", newline="") as file:
        rows = list(csv.DictReader(file))
    assert {(row["state"], row["kind"], row["device"].split(".")[-1]) for row in rows if row["state"] == "settled"} == {
        ("settled", "gate-drain", "xmp"), ("settled", "drain-source", "xmp"), ("settled", "gate-source", "xmn"),
        ("settled", "gate-drain", "xmn"), ("settled", "gate-drain", "xsw"), ("settled", "drain-source", "xsw")}
    spike = next(row for row in rows if row["state"] == "settled" and row["device"] == "xdut.xpdctl.xsw"
                 and row["kind"] == "drain-source")
    assert spike["volts"] == "3.5000" and spike["code"] == "0"
    assert float(spike["time_us"]) == pytest.approx((module.SETTLED_S + module.DISABLE_S) / 2 * 1e6)
    keeper = [row for row in rows if row["device"] == "xdut.xpdctl.xkeep"]
    assert {(row["state"], row["kind"]) for row in keeper} == {("standby", "gate-bulk"), ("disable edge", "gate-bulk")}


def test_bench_refuses_a_filter_held_in_reset(simulated, capsys):
    module, _ = simulated
    spice.run.release = False
    with pytest.raises(RuntimeError, match=r"rstb rose at [0-9.]+ us at code 0, outside the enable edge"):
        module.main()
    assert figures(capsys.readouterr().out) == {}


def test_bench_without_devices(simulated, capsys):
    module, _ = simulated
    Path(os.environ["SIGNOFF_NETLIST"]).write_text("* no cells\n")
    with pytest.raises(RuntimeError, match="no MOS"):
        module.main()
    assert figures(capsys.readouterr().out) == {}


def test_record_by_state_kind_and_cell(simulated, tmp_path, monkeypatch, capsys):
    module, _ = simulated
    out = tmp_path / "out"
    leaf = out / "spec" / "stress" / "ff_3v6_70"
    monkeypatch.setenv("SIGNOFF_DIR", str(leaf))
    module.main()
    (leaf / "command.log").write_text(capsys.readouterr().out)
    (leaf / "cells.spice").write_text(PDCTL)
    records.stamp(out, "signoff sim signoff/risbi.toml stress --corner ff_3v6_70", "abc1234")

    arguments = ["stress", str(out), "--to", str(tmp_path / "stress.csv")]
    record = records.read(records.stress_record(out, tmp_path / "stress.csv", arguments))
    rows = {(row["state"], row["kind"], row["cell"]): (int(row["devices_over"]), float(row["worst_v"]))
            for row in record.rows}
    assert rows[("off", "all", "all")] == (4, 3.6) and rows[("on", "all", "all")] == (3, 3.6)
    assert rows[("off", "all", "pdctl")] == (4, 3.6) and rows[("on", "all", "pdctl")] == (3, 3.6)
    assert rows[("standby", "gate-bulk", "all")] == (1, 3.6)
    assert rows[("settled", "drain-source", "all")] == (2, 3.6)
    assert ("enable edge", "gate-bulk", "all") not in rows
    assert record.get("off below vgs v") == "0.75" and record.get("run commit") == "abc1234"

    # one line gone from the listing no longer adds up to the counts in the log
    listing = (leaf / "stress.csv").read_text().splitlines()
    (leaf / "stress.csv").write_text("\n".join(line for line in listing if "xkeep" not in line) + "\n")
    with pytest.raises(records.RecordError, match="devices listed for off_over_count"):
        records.stress_record(out, tmp_path / "stress.csv", arguments)

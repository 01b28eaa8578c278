import json
import math
import struct

import numpy as np
import pytest

from risbi import datasheet, records
from risbi.records import RecordError

CORNERS = datasheet.CORNERS


def png_size(path):
    with open(path, "rb") as file:
        head = file.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def bandpass_db(freq_hz, f0_hz=100e3, bandwidth_hz=10e3):
    x = (freq_hz / f0_hz - f0_hz / freq_hz) * f0_hz / bandwidth_hz
    return -10 * np.log10(1 + x ** 6)


def synthetic(folder, leave_out=()):
    """Every record that the datasheet reads, with made-up but well-formed data."""
    run = [("run folder", "build/signoff/x"), ("run", "signoff sim signoff/risbi.toml trim"), ("run commit", "0000000")]
    files = {}
    freq = np.geomspace(35e3, 260e3, 50)
    for corner in CORNERS:
        files[f"ac_{corner}.csv"] = (
            [("source", "extracted"), ("code", "31"), ("f0 khz", "100.1"), ("bandwidth khz", "9.97"),
             ("gain db", "-0.32"), *run],
            ["frequency_hz", "gain_db", "phase_deg"], [(f, g, 0.0) for f, g in zip(freq, bandpass_db(freq))])
        files[f"thd_{corner}.csv"] = (
            [], ["vin_mvpp", "thd_dbc", "phase_deg", "source"],
            [(vin, -90 + vin / 10, 1.0, source) for vin in (100, 300, 600) for source in ("model", "transistor")])
        files[f"thd_freq_{corner}.csv"] = ([], ["f_khz", "thd_dbc"], [(f, -80.0) for f in (90, 100, 110)])
    files["f0_code.csv"] = (
        [("source", "extracted"), *run], ["corner", "temp_c", "code", "f0_khz", "role"],
        [(corner, temp, code, 60 + code * 1.3, "") for corner in CORNERS for temp in (0, 27, 70) for code in (0, 31, 63)])
    files["model_f0_code.csv"] = (
        [], ["corner", "temp_c", "code", "f0_khz"],
        [(corner, temp, code, 60 + code * 1.3) for corner in CORNERS for temp in (0, 70) for code in range(64)])
    files["model_fit.csv"] = ([], ["corner", "parameter", "value", "unit"],
                              [(corner, "gm", 1.0, "uS") for corner in CORNERS])
    files["model_points.csv"] = (
        [], ["corner", "temp_c", "code", "f0_error_pct", "bw_error_pct", "gain_error_db"],
        [(corner, temp, code, 0.1, 0.5, 0.05) for corner in CORNERS for temp in (0, 27, 70) for code in (0, 31, 63)])
    files["thd_summary.csv"] = (
        [], ["corner", "vin_46dbc_mvpp", "vin_1db_mvpp", "noise_uvrms", "dynamic_range_db", "phase_change_deg",
             "transistor_phase_change_deg", "transistor_thd_dbc", "model_thd_dbc", "transistor_phase_deg",
             "model_phase_deg"],
        [(corner, "not reached", 1100, 204, 55, 0.5, 0.7, -75, -76, 1.0, 1.1) for corner in CORNERS])
    time = np.arange(0, 640, 2.0)
    files["wake_tt_3v3_27.csv"] = (
        [("source", "extracted"), ("en us", "20"), ("rstb us", "30"), ("wake us", "320"), *run],
        ["time_us", "envelope_mv", "ideal_mv"],
        [(t, 150 * (1 - math.exp(-max(t - 30, 0) / 60)), 150 * (1 - math.exp(-max(t - 30, 0) / 40))) for t in time])
    files["noise_tt_3v3_27.csv"] = (
        [("source", "extracted"), ("noise uvrms", "204.1"), *run], ["f_khz", "total_nv_rthz", "ota_nv_rthz"],
        [(f, 2000.0, 1300.0) for f in range(94, 107)])
    files["stress_ff_3v6_70.csv"] = (
        [("source", "extracted"), ("devices", "748"), *run], ["state", "kind", "cell", "devices_over", "worst_v"],
        [("off", "all", "all", 148, 3.6), ("on", "all", "all", 71, 3.6), ("off", "all", "pdctl", 148, 3.6),
         ("on", "all", "pdctl", 71, 3.6), ("standby", "all", "all", 140, 3.6), ("standby", "gate-bulk", "all", 12, 3.6),
         ("enable edge", "all", "all", 71, 3.6)])
    files["rows.csv"] = (
        [("report", "build/signoff/risbi/report.json")],
        ["row", "corner", "figure", "value", "unit", "limit", "status", "source"],
        [("f0", "tt_3v3_27", "trim.f0_khz", 100.17, "kHz", "at least 98, at most 102", "met", "extracted"),
         ("overstress_off", "ff_3v6_70", "stress.off_over_count", 148, "MOS", "at most 0", "missed (stretch)",
          "extracted"),
         ("model_f0", "", "model.f0_error_pct", "", "%", "at least -1, at most 1", "not measured (open)", "model")])
    for name, (meta, columns, rows) in files.items():
        if name not in leave_out:
            records.write(folder / name, meta, columns, rows)
    return folder


# Reading and writing

def test_record_round_trip(tmp_path):
    path = records.write(tmp_path / "a.csv", [("what", "a test"), ("temp c", "27")], ["x", "y"], [(1, 2.5), (2, 1e-9)])
    text = path.read_text()
    assert text.startswith("# what: a test\n# temp c: 27\n# generated: by risbi/records.py")
    record = records.read(path)
    assert record.get("what") == "a test" and record.get("temp c") == "27"
    assert record.columns == ["x", "y"]
    assert list(record.column("y")) == [2.5, 1e-9]
    assert record.where(x=2)[0]["y"] == "1e-09"


def test_record_without_header_lines(tmp_path):
    path = tmp_path / "thd_tt_3v3_27.csv"
    path.write_text("vin_mvpp,thd_dbc,phase_deg,source\n300,-75.2,12.5,model\n300,-74.8,12.6,transistor\n")
    record = records.read(path)
    assert record.meta == []
    assert [row["source"] for row in record.rows] == ["model", "transistor"]


def test_record_faults_name_the_file(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        records.read(tmp_path / "missing.csv")
    (tmp_path / "short.csv").write_text("# what: x\na,b\n1\n")
    with pytest.raises(RecordError, match="short.csv: data line 2 has 1 fields for 2 columns"):
        records.read(tmp_path / "short.csv")
    (tmp_path / "empty.csv").write_text("# what: x\n")
    with pytest.raises(RecordError, match="no header row"):
        records.read(tmp_path / "empty.csv")
    record = records.read(records.write(tmp_path / "b.csv", [], ["a"], [("x",)]))
    with pytest.raises(RecordError, match="no column 'b'"):
        record.column("b")
    with pytest.raises(RecordError, match="column 'a'"):
        record.column("a")


def test_decimate_keeps_both_ends():
    kept = records.decimate(10000, 300)
    assert kept[0] == 0 and kept[-1] == 9999 and len(kept) <= 300
    assert list(records.decimate(5)) == [0, 1, 2, 3, 4]


# Run folders

def test_run_folder_and_netlists(tmp_path):
    leaf = tmp_path / "spec" / "trim" / "ss_3v0_0_temp_70.0"
    leaf.mkdir(parents=True)
    (leaf / "command.log").write_text("code = 52\nf0_khz = 100.16\nnoise\n")
    (leaf / "cells.spice").write_text("* The cells of bench trim\n* resonator, extracted by Magic\n"
                                      ".subckt resonator a b\n.ends\n* bias\n.subckt bias a b\n.ends\n")
    found = records.run(tmp_path, "trim")
    assert (found.corner, found.temp_c, found.figures["code"]) == ("ss_3v0_0", 70.0, 52.0)
    assert records.netlists(leaf) == {"resonator": "extracted by Magic", "bias": "schematic"}
    meta = dict(records.source_meta(found))
    assert meta["source"] == "extracted"
    assert meta["netlist"] == "resonator extracted by Magic (capacitance only); bias schematic"
    with pytest.raises(RecordError, match="no run.txt"):
        records.run_meta(tmp_path)
    records.stamp(tmp_path, "signoff sim x", "abc1234")
    assert dict(records.run_meta(tmp_path))["run commit"] == "abc1234"
    with pytest.raises(RecordError, match="no run of bench wake"):
        records.run(tmp_path, "wake")


def test_ideal_envelope_settles_at_unity_gain():
    t = np.arange(0, 800e-6, 1e-8)
    output = records.ideal_output(t, 100e-6)
    assert np.all(output[t < 100e-6] == 0)
    _, amplitude = records.envelope(t, output)
    assert amplitude[-1] == pytest.approx(records.TONE_VPP / 2, rel=1e-3)


# Sign-off rows

def test_rows_from_report(tmp_path):
    report = {"name": "risbi", "verdict": "OPEN", "version": "1",
              "checks": {"spec": {"status": "open", "notes": [], "items": [
                  {"name": "f0", "status": "pass", "text": ""},
                  {"name": "model_f0", "status": "fail", "text": "no bench", "pending": "not built"}]}}}
    (tmp_path / "report.json").write_text(json.dumps(report))
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nf0,tt_3v3_27,100.17,kHz,schematic\nf0,ff_3v6_70,102.5,kHz,schematic\n"
        "noise,tt_3v3_27,204.1,uVrms,schematic\n")
    rows = [{"name": "f0", "figure": "trim.f0_khz", "min": 98.0, "max": 102.0, "unit": "kHz"},
            {"name": "noise", "figure": "noise.vn_uvrms", "max": 150.0, "unit": "uVrms", "stretch": True},
            {"name": "ota_pm", "figure": "ota.pm_deg", "min": 55.0, "unit": "deg"},
            {"name": "model_f0", "figure": "model.f0_error_pct", "min": -1.0, "max": 1.0, "unit": "%"}]
    found = records.report_rows(report, records.report_values(tmp_path / "report.json"), rows)
    assert [(row[0], row[1], row[6], row[7]) for row in found] == [
        ("f0", "tt_3v3_27", "met", "extracted"), ("f0", "ff_3v6_70", "missed", "extracted"),
        ("noise", "tt_3v3_27", "missed (stretch)", "extracted"), ("ota_pm", "", "not measured", "schematic"),
        ("model_f0", "", "not measured (open)", "model")]
    assert found[0][5] == "at least 98, at most 102"
    with pytest.raises(RecordError, match="no spec check"):
        records.report_rows({"checks": {}}, [], rows)


def test_rows_carry_retried_runs(tmp_path):
    for leaf, count in (("tt_3v3_27", 0), ("tt_3v3_27_sample_2", 1), ("ss_3v0_0_temp_70.0", 0)):
        (tmp_path / "spec" / "wake" / leaf).mkdir(parents=True)
        (tmp_path / "spec" / "wake" / leaf / "command.log").write_text(f"wake_us = 300\nretried_runs = {count}\n")
    report = tmp_path / "report.json"
    commands = {"wake"}
    assert records.retried_runs(report, "wake.wake_us", "tt_3v3_27 sample 2", commands) == 1
    assert records.retried_runs(report, "wake.wake_us", "ss_3v0_0 temp=70.0", commands) == 0
    assert records.retried_runs(report, "ota.pm_deg", "tt_3v3_27", commands) == ""

    # a command bench that printed no count is an error, not a blank
    (tmp_path / "spec" / "wake" / "tt_3v3_27" / "command.log").write_text("wake_us = 300\n")
    with pytest.raises(RecordError, match="no retried_runs"):
        records.retried_runs(report, "wake.wake_us", "tt_3v3_27", commands)
    assert {"trim", "wake", "held", "model"} <= records.command_benches()


def test_project_rows_have_figures():
    rows = records.spec_rows()
    names = [row["name"] for row in rows]
    assert "f0" in names and "overstress_on" in names and len(names) == len(set(names))
    assert all(row.get("figure") for row in rows)


# The datasheet

def test_missing_records_are_named(tmp_path):
    synthetic(tmp_path, leave_out=("thd_ss_3v0_0.csv", "rows.csv"))
    with pytest.raises(datasheet.MissingRecords) as caught:
        datasheet.load(tmp_path)
    text = str(caught.value)
    assert "2 of" in text and "thd_ss_3v0_0.csv" in text and "rows.csv (made by make record-rows" in text
    assert "ac_tt_3v3_27.csv" not in text


def test_missing_records_fail_the_command(tmp_path, capsys):
    synthetic(tmp_path, leave_out=("model_fit.csv",))
    assert datasheet.main(["--records", str(tmp_path), "--out", str(tmp_path / "doc")]) == 1
    assert "model_fit.csv" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "datasheet.rst").exists()


def test_model_record_in_another_form_fails(tmp_path):
    synthetic(tmp_path)
    (tmp_path / "thd_freq_ff_3v6_70.csv").write_text("freq_khz,thd_dbc\n100,-80\n")
    with pytest.raises(RecordError, match="thd_freq_ff_3v6_70.csv: no column f_khz"):
        datasheet.load(tmp_path)


def test_stress_counts_must_agree(tmp_path):
    synthetic(tmp_path)
    found = datasheet.load(tmp_path)
    assert datasheet.stress_counts(found["stress_ff_3v6_70.csv"], found["rows.csv"]) == {"off": 148, "on": 71}
    records.write(tmp_path / "rows.csv", [], ["row", "corner", "figure", "value", "unit", "limit", "status", "source"],
                  [("overstress_on", "ff_3v6_70", "stress.on_over_count", 70, "MOS", "at most 0", "missed", "x")])
    with pytest.raises(RecordError, match="overstress_on reads 70"):
        datasheet.stress_counts(found["stress_ff_3v6_70.csv"], records.read(tmp_path / "rows.csv"))


def test_pins_match_the_top_level():
    header, rows = datasheet.pins()
    assert header[0] == "Pin"
    assert datasheet.names_in("code0 to code5") == [f"code{index}" for index in range(6)]


def test_build_from_synthetic_records(tmp_path):
    synthetic(tmp_path / "records")
    path = datasheet.build(tmp_path / "records", tmp_path / "doc")
    text = path.read_text()
    assert text.startswith(".. Generated by risbi/datasheet.py") and "\nRISBI datasheet\n===" in text
    for name in ("response", "f0_code", "wake", "thd_amplitude", "thd_frequency", "noise"):
        plot = tmp_path / "doc" / "plots" / f"{name}.png"
        assert f"plots/{name}.png" in text
        width, height = png_size(plot)
        assert 700 <= width <= 900 and 400 <= height <= 600
        assert plot.stat().st_size < 80_000
    assert "148 of 748" in text and "not measured (open)" in text

import os
from pathlib import Path

import numpy as np
import pytest

from risbi import raw, spice

DIVIDER = """resistor divider
v1 in 0 dc 0.4 ac 1 sin(0.4 0.2 10k)
r1 in out 1k
r2 out 0 3k
.ac dec 10 1k 1meg
.tran 1u 200u
.control
set num_threads=1
.endc
.end
"""


@pytest.fixture
def outside(monkeypatch):
    """As a person runs a bench, without the sign-off tool's environment."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SPICE_USERINIT_DIR"):
        monkeypatch.delenv(name, raising=False)


def test_divider(tmp_path, outside):
    log, path = spice.run(DIVIDER, tmp_path, "divider")
    assert path == tmp_path / "divider.raw"
    assert (tmp_path / "divider.sp").read_text() == DIVIDER
    assert (tmp_path / ".spiceinit").exists()
    assert "Transient" in log or "Data Rows" in log

    ac = raw.read(path, "ac")
    np.testing.assert_allclose(ac["v(out)"], 0.75, rtol=1e-9)
    tran = raw.read(path)
    assert tran.name == "Transient Analysis"
    assert tran["time"][-1] == pytest.approx(200e-6)
    np.testing.assert_allclose(tran["v(out)"], 0.75 * tran["v(in)"], rtol=1e-9)
    assert tran["v(in)"].max() == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("body, message", [
    ("v1 in 0 1\nr1 in out 1k\nr2 out 0 foo\n.op\n", "unknown parameter"),
    (".include /nowhere/cells.spice\nv1 in 0 1\nr1 in 0 1k\n.op\n", "Could not find include file"),
    ("v1 in 0 1\nx1 in 0 nothere\n.op\n", "unknown subckt"),
    ("b1 0 n i = 1m*v(n)*v(n)\nc1 n 0 1p\n.ic v(n)=1\n.tran 1n 1u uic\n", "(?i)timestep too small"),
])
def test_errors(tmp_path, outside, body, message):
    with pytest.raises(RuntimeError, match=message):
        spice.run(f"broken\n{body}.end\n", tmp_path, "broken")


def test_no_analysis(tmp_path, outside):
    with pytest.raises(RuntimeError, match="no broken.raw"):
        spice.run("idle\nv1 in 0 1\nr1 in 0 1k\n.end\n", tmp_path, "broken")


def test_timeout(tmp_path, outside):
    deck = "slow\nv1 in 0 sin(0 1 1meg)\nr1 in out 1k\nc1 out 0 1n\n.tran 1p 1\n.end\n"
    with pytest.raises(RuntimeError, match="more than"):
        spice.run(deck, tmp_path, "slow", minutes=0.02)


def test_stale_raw_is_not_returned(tmp_path, outside):
    spice.run(DIVIDER, tmp_path, "again")
    with pytest.raises(RuntimeError):
        spice.run("again\nv1 in 0 1\nr1 in 0 1k\n.end\n", tmp_path, "again")
    assert not (tmp_path / "again.raw").exists()


def test_kit_models_by_hand(tmp_path, outside):
    deck = "\n".join(["nmos diode", spice.header(), "vd d 0 1.5", "xm1 d d 0 0 sg13_hv_nmos w=1u l=1u ng=1", ".op", ".end"])
    _, path = spice.run(deck, tmp_path, "diode")
    current = -raw.read(path)["i(vd)"][0]
    assert 1e-6 < current < 1e-3


def test_header_by_hand(tmp_path, outside):
    first = tmp_path / "first.spice"
    first.write_text("** sch_path: first.sch\n**.subckt first a b\nr1 a b 1k\n**.ends\n.subckt inner x\nr2 x 0 1k\n.ends\n.end\n")
    second = tmp_path / "second.spice"
    second.write_text("**.subckt second a\nx1 a inner\n**.ends\n.subckt inner x\nr3 x 0 2k\n.ends\n.end\n")

    text = spice.header([first, second])
    lines = text.splitlines()
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    assert f".lib {models}/cornerMOShv.lib mos_tt" in lines
    assert f".lib {models}/cornerRES.lib res_typ" in lines
    assert f".lib {models}/cornerCAP.lib cap_typ" in lines
    assert ".temp 27" in lines and ".param vdd=3.3" in lines
    assert ".subckt first a b" in lines and ".subckt second a" in lines
    assert ".end" not in lines
    assert lines.count(".subckt inner x") == 1 and "r3 x 0 2k" not in lines
    assert not any(line.startswith("**.") for line in lines)


def test_header_missing_netlist(tmp_path, outside):
    with pytest.raises(FileNotFoundError):
        spice.header([tmp_path / "absent.spice"])


def test_under_signoff(tmp_path, monkeypatch):
    tool = tmp_path / "tool"
    tool.mkdir()
    (tool / ".spiceinit").write_text("echo started by the tool\nset num_threads=1\n")
    (tool / "header.spice").write_text("* header\n")
    (tool / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tool))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tool / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tool / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_3v0_0")
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    monkeypatch.setenv("SIGNOFF_TEMP", "70")

    assert spice.header(["ignored.spice"]) == f'.include "{tool}/header.spice"\n.include "{tool}/cells.spice"\n'
    assert spice.corner() == spice.Corner("ss_3v0_0", 3.0, 70.0)

    work = tmp_path / "work"
    log, _ = spice.run(DIVIDER.replace("resistor divider\n", "resistor divider\n" + spice.header()), work, "divider")
    assert "started by the tool" in log
    assert not (work / ".spiceinit").exists()


def test_corner_outside(outside):
    assert spice.corner() == spice.Corner("tt_3v3_27", 3.3, 27.0)


def test_step_failure_is_retried_on_a_finer_grid(tmp_path, outside, monkeypatch):
    decks = []

    def once(text, folder, name, minutes):
        decks.append(text)
        if len(decks) < 2:
            raise spice.StepFailure("ngspice failed on x.sp: doAnalyses: TRAN:  Timestep too small")
        return "done", tmp_path / "x.raw"

    monkeypatch.setattr(spice, "_run_once", once)
    monkeypatch.setattr(spice, "RETRIED", [])
    assert spice.run("retry\nr1 a 0 1k\n.tran 1u 1m 0 1u\n.end\n", tmp_path, "x") == ("done", tmp_path / "x.raw")
    assert decks == ["retry\nr1 a 0 1k\n.tran 1u 1m 0 1u\n.end\n", "retry\nr1 a 0 1k\n.tran 1u 1m 0 7e-07\n.end\n"]
    assert spice.retried_count() == 1


def test_step_failure_without_a_transient_is_not_retried(tmp_path, outside, monkeypatch):
    calls = []

    def once(text, folder, name, minutes):
        calls.append(text)
        raise spice.StepFailure("ngspice failed on x.sp: transient op failed")

    monkeypatch.setattr(spice, "_run_once", once)
    monkeypatch.setattr(spice, "RETRIED", [])
    with pytest.raises(spice.StepFailure):
        spice.run("op\nr1 a 0 1k\n.op\n.end\n", tmp_path, "x")
    assert len(calls) == 1 and spice.retried_count() == 0


@pytest.mark.parametrize("line, shorter", [
    (".tran 1e-07 0.00072 0 1e-07", ".tran 1e-07 0.00072 0 7e-08"),
    (".tran 1u 700u", ".tran 1u 700u 0 7e-07"),
    (".tran 10n 2u 1u 50n uic", ".tran 10n 2u 1u 3.5e-08 uic"),
    (".TRAN 1n 1u UIC", ".TRAN 1n 1u 0 7e-10 uic"),
])
def test_shorter_step(line, shorter):
    assert spice._with_shorter_step(f"t\nr1 a 0 1k\n{line}\n.end\n") == f"t\nr1 a 0 1k\n{shorter}\n.end\n"


def test_other_failures_are_not_retried(tmp_path, outside, monkeypatch):
    calls = []

    def once(text, folder, name, minutes):
        calls.append(text)
        raise RuntimeError("ngspice failed on x.sp: unknown subckt")

    monkeypatch.setattr(spice, "_run_once", once)
    with pytest.raises(RuntimeError, match="unknown subckt"):
        spice.run("other\nx1 a nothere\n.op\n.end\n", tmp_path, "x")
    assert len(calls) == 1


def test_step_failure_on_every_try(tmp_path, outside):
    deck = "broken\nb1 0 n i = 1m*v(n)*v(n)\nc1 n 0 1p\n.ic v(n)=1\n.tran 1n 1u uic\n.end\n"
    with pytest.raises(spice.StepFailure, match="(?i)timestep too small"):
        spice.run(deck, tmp_path, "broken")

    # the kept deck is the finer grid's, with no other option
    kept = (tmp_path / "broken.sp").read_text()
    assert ".tran 1n 1u 0 7e-10 uic" in kept and ".options" not in kept

"""Bench inputs that copy something from a cell, held against that cell."""

import re
import tomllib

import pytest

from risbi import raw, spice, testbench
from risbi.testbench import ROOT

NETLISTS = ROOT / "build" / "netlist"


def nets(cell):
    """Every net that the cell's devices name, its sub-cells' included, as the whole-filter runs save them."""
    subcircuits, body = {}, None
    for line in (NETLISTS / f"{cell}.spice").read_text().splitlines():
        words = re.sub(r"^\*\*(\.subckt|\.ends)\b", r"\1", line).lower().split()
        if words and words[0] == ".subckt":
            body = []
            subcircuits[words[1]] = ([word for word in words[2:] if "=" not in word], body)
        elif words and words[0] == ".ends":
            body = None
        elif words and body is not None and words[0][0] in "xrcm":
            body.append(words)

    found = set()

    def expand(name, prefix, mapping):
        ports, lines = subcircuits[name]
        for words in lines:
            plain = [word for word in words[1:] if "=" not in word]
            named = [mapping.get(node, prefix + node) for node in plain[:-1]]
            if plain[-1] in subcircuits:
                expand(plain[-1], f"{prefix}{words[0]}.", dict(zip(subcircuits[plain[-1]][0], named)))
            else:
                found.update(named[:4])

    expand(cell, "", {})
    return {f"v(xdut.x{cell}.{net})" for net in found}


def test_code_rules_name_the_dacs_nodes():
    """The starting values moved to another code follow the DAC's node names, so a renamed node shows here."""
    dac = nets("dac")
    assert {f"v(xdut.xdac.tap[{tap}])" for tap in range(64)} <= dac
    assert {f"v(xdut.xdac.offset[{unit}])" for unit in range(1, 50)} <= dac
    assert all(testbench.STRING_NODE.fullmatch(name) for name in dac if "tap[" in name or "offset[" in name)
    trees = {name for name in dac if testbench.TREE_NODE.fullmatch(name)}
    assert {int(testbench.TREE_NODE.fullmatch(name)[1]) for name in trees} == {1, 2, 3, 4, 5}
    assert len(trees) == 32 + 16 + 8 + 4 + 2
    lines = {name for name in dac if testbench.CODE_LINE.fullmatch(name)}
    assert lines == {f"v(xdut.xdac.{line})" for bit in range(6)
                     for line in (f"sel[{bit}]", f"selb[{bit}]", f"codeb[{bit}]", f"xsel[{bit}].mid", f"xselb[{bit}].mid")}
    assert all(name.startswith(testbench.CODE_DEPENDENT) for name in trees | lines)

    # every node of the DAC has a rule, since one left to Newton costs an AC run many iterations
    rules = (testbench.STRING_NODE, testbench.CODE_LINE, testbench.TREE_NODE, testbench.ENABLE_NODE)
    ports = {f"v(xdut.xdac.{port})" for port in ("vdd", "vss", "en", "enb", "pbias", "vc2", "vtap",
                                                  *(f"code{bit}" for bit in range(6)))}
    assert [name for name in sorted(dac - ports) if not any(rule.fullmatch(name) for rule in rules)] == []


CORNERS = tomllib.loads((ROOT / "signoff" / "resonator.toml").read_text())["corner"]


@pytest.mark.parametrize("corner", CORNERS, ids=[corner["name"] for corner in CORNERS])
def test_resonator_bench_bias_is_the_bias_cells(corner, tmp_path, monkeypatch):
    """The resonator bench sets pbias, vcm and vc2 from corner parameters; they must be the bias cell's."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"):
        monkeypatch.delenv(name, raising=False)
    models = spice._kit_folder() / "models"
    process = corner["process"]
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    deck = "\n".join([
        f"* bias cell at {corner['name']}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".option {spice._project_options()}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        spice.cells_text([NETLISTS / "bias.spice"]),
        "vdd vdd 0 {vdd}",
        "vens ens 0 {vdd}",
        "ren ens en 1k",
        "venb enb 0 0",
        "xbias vdd 0 en enb pbias vcm vc2 bias",
        testbench.SHUNT,
        ".op",
        ".end",
    ])
    log, path = spice.run(deck, tmp_path, "bias")
    testbench.check_operating_point(log, "the bias cell")
    point = raw.read(path, "operating point")
    for node in ("pbias", "vcm", "vc2"):
        assert point[f"v({node})"][0].real == pytest.approx(corner["params"][f"{node}_v"], abs=3e-3), node

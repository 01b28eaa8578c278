#!/usr/bin/env python3
"""VC1 buffer bench: the buffer's loop gain in the whole filter, at codes 0 and 63 and the trimmed code."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from risbi import measure, raw, spice, testbench  # noqa: E402
from risbi.testbench import figure  # noqa: E402

# vtap is the DAC's tap, a node of about 100 kohm behind the tree, and the buffer's own input pair couples the
# loop signal onto it. So the loop is broken inside a copy of the buffer, at the gates of its feedback-side
# input devices (every MOS gated by vc1), and a series source between vc1 and those gates injects the signal.
# The gates draw no current, so T = -v(vc1)/v(vc1fb) with vtap, vc2, pbias and the load all as built.
BUFFER_LINE = re.compile(r"^(xvbuf\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+)vc1(\s+)vbuf\s*$", re.IGNORECASE | re.MULTILINE)
SUBCKT = re.compile(r"^\.subckt\s+vbuf\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*$", re.IGNORECASE | re.MULTILINE | re.DOTALL)
CODES = (0, 63)


def open_buffer(cells):
    """The buffer's subcircuit from the cell netlists as vbuf_open, its feedback gates on a port fb of their own."""
    match = SUBCKT.search(cells)
    if not match:
        raise RuntimeError("the cell netlists hold no vbuf subcircuit")
    ports, body = match[1].split(), match[2].splitlines()
    if "vc1" not in (port.lower() for port in ports):
        raise RuntimeError("the vbuf subcircuit has no port vc1")

    moved, lines = 0, []
    for line in body:
        words = line.split()
        if len(words) > 4 and words[0].lower().startswith("x") and "mos" in line.lower() and words[2].lower() == "vc1":
            words[2] = "fb"
            line = " ".join(words)
            moved += 1
        lines.append(line)
    if moved == 0:
        raise RuntimeError("no MOS in the vbuf subcircuit is gated by vc1, so the loop has no gate to break")
    return moved, "\n".join([f".subckt vbuf_open {' '.join(ports)} fb", *lines, ".ends vbuf_open"])


def open_top(folder):
    """A copy of the top level whose buffer is vbuf_open, with the injection between vc1 and its feedback gates."""
    text = testbench.TOP.read_text()
    if len(BUFFER_LINE.findall(text)) != 1:
        raise RuntimeError(f"{testbench.TOP} has no single vbuf instance driving vc1, so the loop can't be broken")
    moved, subckt = open_buffer(testbench.cell_text())
    text = BUFFER_LINE.sub(r"\1vc1 vc1fb\2vbuf_open\nvloop vc1fb vc1 dc 0 ac 1", text)
    path = Path(folder) / "risbi_open_buffer.spice"
    path.write_text(f"{text}\n{subckt}\n")
    return moved, path


# The load that the buffer drives: a copy of the top level whose buffer regulates a node of its own, with vc1
# held at its operating level by a source that carries the load's current.
LOAD_HZ = 1e6


def load_top(folder, vc1_v):
    text = testbench.TOP.read_text()
    _, subckt = open_buffer(testbench.cell_text())
    text = BUFFER_LINE.sub(rf"\1vc1x vc1fbx\2vbuf_open\nvloop vc1fbx vc1x dc 0\nvload vc1 vss dc {vc1_v:.6g} ac 1", text)
    path = Path(folder) / "risbi_buffer_load.spice"
    path.write_text(f"{text}\n{subckt}\n")
    return path


def load_pf(folder, code, vc1_v):
    """The capacitance on vc1 outside the buffer at LOAD_HZ, at the operating point of the loop run."""
    text = testbench.deck(f"RISBI VC1 load at code {code}", [
        *testbench.harness(code, top=load_top(folder, vc1_v)), ".save i(v.xdut.vload) v(vdd) v(xdut.rstb) i(vsup)",
        *testbench.operating_point(folder, target=code), testbench.KLU, f".ac lin 1 {LOAD_HZ:g} {LOAD_HZ:g}"])
    log, path = spice.run(text, folder, f"load_{code:02d}", retry=False)
    testbench.check_operating_point(log, f"the load run at code {code}")
    testbench.check_running(raw.read(path, "operating"), f"the load run at code {code}")
    current = complex(raw.read(path, "ac")["i(v.xdut.vload)"][0])
    return -current.imag / (2 * math.pi * LOAD_HZ) * 1e12


def loop_gain(folder, code, top):
    """The buffer's loop margins at a code, and the operating point's vc1 and vtap."""
    text = testbench.deck(f"RISBI VC1 buffer loop at code {code}", [
        *testbench.harness(code, top=top), ".save v(xdut.vc1) v(xdut.vc1fb) v(xdut.vtap) v(vdd) v(xdut.rstb) i(vsup)",
        *testbench.operating_point(folder, target=code), testbench.KLU, ".ac dec 40 0.1 300meg"])
    log, path = spice.run(text, folder, f"loop_{code:02d}", retry=False)
    testbench.check_operating_point(log, f"the loop run at code {code}")

    point = raw.read(path, "operating")
    testbench.check_running(point, f"the loop run at code {code}")

    sweep = raw.read(path, "ac")
    loop = -sweep["v(xdut.vc1)"] / sweep["v(xdut.vc1fb)"]
    margins = measure.loop_margins(sweep.scale.real, loop)
    return margins, float(point["v(xdut.vc1)"][0]), float(point["v(xdut.vtap)"][0])


def main():
    folder = testbench.run_folder("vbuf")
    moved, top = open_top(folder)

    responses = {code: testbench.ac_response(code, folder) for code in CODES}
    chosen = testbench.search(folder, responses=responses)

    results = {code: loop_gain(folder, code, top) for code in sorted({*CODES, chosen.code})}
    load = load_pf(folder, chosen.code, results[chosen.code][1])
    for code, (margins, vc1, vtap) in results.items():
        print(f"code {code}: unity {margins.unity_hz / 1e6:.3f} MHz, phase margin {margins.pm_deg:.2f} deg, "
              f"gain margin {margins.gm_db:.1f} dB, vc1 {vc1:.4f} V, vc1 - vtap {(vc1 - vtap) * 1e3:.3f} mV", flush=True)

    figure("code", chosen.code)
    figure("broken_gates", moved)
    figure("pm_code0_deg", results[0][0].pm_deg)
    figure("pm_code63_deg", results[63][0].pm_deg)
    figure("pm_trimmed_deg", results[chosen.code][0].pm_deg)
    figure("pm_deg", min(margins.pm_deg for margins, _, _ in results.values()))
    crossed = [margins.gm_db for margins, _, _ in results.values() if not math.isnan(margins.gm_db)]
    if crossed:
        figure("gm_db", min(crossed))
    figure("unity_mhz", max(margins.unity_hz for margins, _, _ in results.values()) / 1e6)
    figure("offset_mv", max(abs(vc1 - vtap) for _, vc1, vtap in results.values()) * 1e3)
    figure("load_pf", load)
    figure("idd_op_ua", chosen.idd_a * 1e6)
    figure("retried_runs", spice.retried_count())


if __name__ == "__main__":
    main()

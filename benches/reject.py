#!/usr/bin/env python3
"""Rejection bench: code search, then a 100 kHz signal on the supply and on vcm and vc2, inputs at rest."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from risbi import raw, spice, testbench  # noqa: E402
from risbi.testbench import TONE_HZ, figure  # noqa: E402

# The bias cell drives vcm and vc2 straight onto the filter's lines. A copy of the top level puts a 1 V AC
# source in series with each, so that the lines and everything on them (the DAC string and so vc1, the input
# common mode) move together as they would with noise from the bias.
BIAS_LINE = re.compile(r"^(xbias\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+)vcm\s+vc2(\s+bias\s*)$", re.IGNORECASE | re.MULTILINE)


def injected_top(folder):
    text = testbench.TOP.read_text()
    if len(BIAS_LINE.findall(text)) != 1:
        raise RuntimeError(f"{testbench.TOP} has no single bias instance driving vcm and vc2, so nothing can be injected")
    text = BIAS_LINE.sub(r"\1vcm_bias vc2_bias\2\nvjcm vcm vcm_bias dc 0 ac 1\nvjvc2 vc2 vc2_bias dc 0 ac 1", text)
    path = Path(folder) / "risbi_injected.spice"
    path.write_text(text)
    return path


def rejection_db(folder, code, name, supply_ac, top):
    """How far below the injected 1 V the differential output lies at 100 kHz, in dB."""
    text = testbench.deck(f"RISBI rejection ({name}) at code {code}", [
        *testbench.harness(code, supply_ac=supply_ac, top=top), ".save v(outp) v(outn) i(vsup)",
        *testbench.operating_point(folder, target=code), testbench.KLU,
        f".ac lin 1 {TONE_HZ:g} {TONE_HZ:g}"])
    log, path = spice.run(text, folder, name, retry=False)
    testbench.check_operating_point(log, f"the {name} run")
    sweep = raw.read(path, "ac")
    output = abs(complex(sweep["v(outp)"][0] - sweep["v(outn)"][0]))
    if not np.isfinite(output):
        raise RuntimeError(f"the {name} run gave no finite output")
    # An exactly mirrored netlist gives zero, which the figure shows as a floor rather than as infinity.
    return -20 * np.log10(max(output, 1e-15))


def main():
    folder = testbench.run_folder("reject")
    chosen = testbench.search(folder)

    supply = rejection_db(folder, chosen.code, "supply", True, testbench.TOP)
    bias = rejection_db(folder, chosen.code, "vcm_vc2", False, injected_top(folder))

    figure("code", chosen.code)
    figure("supply_db", supply)
    figure("vcm_vc2_db", bias)
    figure("idd_op_ua", chosen.idd_a * 1e6)
    figure("retried_runs", spice.retried_count())


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Noise bench: code search, then output noise from 95 to 105 kHz by .noise, an estimate."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from risbi import measure, raw, spice, testbench  # noqa: E402
from risbi.testbench import figure  # noqa: E402

BAND_HZ = (95e3, 105e3)


def main():
    folder = testbench.run_folder("noise")
    chosen = testbench.search(folder)

    # The default solver: KLU breaks .noise.
    text = testbench.deck(f"RISBI output noise at code {chosen.code}", [
        *testbench.harness(chosen.code, ac=True),
        ".op",
        ".noise v(outp,outn) vinp lin 201 94k 106k 1",
    ])
    log, path = spice.run(text, folder, "noise")
    density = raw.read(path, "noise spectral")
    frequency = density.scale.real
    total = measure.integrate_noise(frequency, density["onoise_spectrum"].real, *BAND_HZ)

    figure("code", chosen.code)
    figure("vn_uvrms", total * 1e6)
    figure("idd_op_ua", chosen.idd_a * 1e6)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Low common-mode tone bench: the wake bench with the input at vcm - 50 mV from a stiff source.

The code search and the transient from enable both drive the input this way, so the tone gain is the one that
a part trimmed in the same system shows at the low end of the input's common-mode range.
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

from risbi import testbench  # noqa: E402
import wake  # noqa: E402


def main():
    testbench.drive(testbench.LOW_CM_OFFSET_V, testbench.STIFF_OHM)
    wake.main("lowtone")


if __name__ == "__main__":
    main()

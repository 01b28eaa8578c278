import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent

# The generator holds the known answers of its cases
sys.path.insert(0, str(HERE / "cases"))
import make_cases  # noqa: E402

# Raw files are waveforms, so they are written for each session rather than kept in the repository.
CASES = Path(tempfile.mkdtemp(prefix="risbi-cases-"))
make_cases.synthetic(CASES)
make_cases.divider(CASES)

import shutil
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


def pytest_sessionfinish(session, exitstatus):
    shutil.rmtree(CASES, ignore_errors=True)


def pytest_configure(config):
    # List the slip tests' expected misses, with their reasons, in every summary
    if "x" not in config.option.reportchars and "a" not in config.option.reportchars.lower():
        config.option.reportchars += "x"

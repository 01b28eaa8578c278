import os
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
SLIPS = ["settle_first_entry", "gain_at_peak"]
SELECTION = ["tests/test_measure.py", "tests/test_benches.py"]

CAUGHT = {
    "settle_first_entry": ["test_measure::test_settling_time_rings[rings_under_slow]",
                           "test_measure::test_settling_time_rings[rings_over]",
                           "test_benches::test_wake",
                           "test_benches::test_wake_report"],
    "gain_at_peak": ["test_measure::test_bandpass_tilted[rising]",
                     "test_measure::test_bandpass_tilted[falling]",
                     "test_benches::test_ac_response",
                     "test_benches::test_trim"],
}

# Cases that pass with the slip in place. They stay, as a record of what they can't see.
MISSED = {
    "settle_first_entry": {
        "test_measure::test_settling_time_rings[rings_under]": "between overshoot and undershoot the envelope is in "
                                                                "the band for 8 us, less than a period, so no period's envelope lands inside",
        "test_measure::test_settling_time_enters_once": "the envelope enters the band once, so its first entry is its last exit",
        "test_measure::test_settling_time_rising": "a rising exponential enters the band once",
        "test_measure::test_settling_time_falling": "a falling exponential enters the band once",
    },
    "gain_at_peak": {
        "test_measure::test_bandpass6": "the sixth-order case is symmetric, so its peak is at f0",
        "test_measure::test_bandpass2": "the second-order case is symmetric, so its peak is at f0",
    },
}


class Missed(AssertionError):
    """The test passed on the copy with the slip in it."""


def outcomes_of(report):
    found = {}
    for case in ElementTree.parse(report).getroot().iter("testcase"):
        name = f"{case.get('classname').split('.')[-1]}::{case.get('name')}"
        kinds = {child.tag for child in case}
        found[name] = "failed" if "failure" in kinds else "error" if "error" in kinds else "skipped" if "skipped" in kinds else "passed"
    return found


@pytest.fixture(scope="module")
def patched():
    """Runs the selected tests once for each slip on a copy of the tree with that slip applied."""
    results = {}

    def run(slip):
        if slip in results:
            return results[slip]
        with tempfile.TemporaryDirectory(prefix="risbi-slip-") as scratch:
            copy = Path(scratch)
            for folder in ("risbi", "benches", "tests"):
                shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__", "slips"))
            shutil.copy(ROOT / "pyproject.toml", copy)
            applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(HERE / f"{slip}.patch")],
                                     cwd=copy, capture_output=True, text=True)
            assert applied.returncode == 0, f"{slip}.patch no longer applies:\n{applied.stdout}{applied.stderr}"

            # The copy's own package must be the one under test, never this tree's.
            environment = {name: value for name, value in os.environ.items()
                           if name != "PYTHONPATH" and not name.startswith("SIGNOFF_")}
            report = copy / "report.xml"
            tests = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", f"--junitxml={report}",
                                    *SELECTION], cwd=copy, env=environment, capture_output=True, text=True)
            assert tests.returncode == 1, f"pytest on the copy with {slip} exited {tests.returncode}:\n{tests.stdout[-3000:]}"
            results[slip] = outcomes_of(report)
        errors = [name for name, outcome in results[slip].items() if outcome == "error"]
        assert not errors, f"errors on the copy with {slip}: {errors}"
        return results[slip]

    return run


@pytest.mark.parametrize("slip", SLIPS)
def test_patch_says_it_is_a_test_bug(slip):
    first = (HERE / f"{slip}.patch").read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug")


CASES = [pytest.param(slip, test, id=f"{slip}-{test}") for slip in SLIPS for test in CAUGHT[slip]]
CASES += [pytest.param(slip, test, id=f"{slip}-{test}", marks=pytest.mark.xfail(reason=reason, raises=Missed, strict=True))
          for slip in SLIPS for test, reason in MISSED[slip].items()]


@pytest.mark.parametrize("slip, test", CASES)
def test_slip_is_caught(patched, slip, test):
    outcomes = patched(slip)
    assert test in outcomes, f"{test} did not run on the copy"
    if outcomes[test] == "passed":
        raise Missed(f"{test} passes with {slip} applied")
    assert outcomes[test] == "failed"

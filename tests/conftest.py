"""Shared test fixtures"""

from pathlib import Path

import pytest

EXTRACTED_CORE = Path(__file__).parent.parent / "build" / "extracted" / "dac_core_merged.spice"


def pytest_addoption(parser):
    parser.addoption("--fail-on-skip", action="store_true",
                     help="exit non-zero when any test is skipped")


def pytest_configure(config):
    config.addinivalue_line(
        "markers", "extracted: needs the extracted dac_core of make extract (run by make pytest-extracted)")


@pytest.fixture
def extracted_core():
    """Path of the merged extraction of dac_core, which must exist."""
    if not EXTRACTED_CORE.exists():
        pytest.fail(f"{EXTRACTED_CORE} is missing; run make layout extract before the extracted tests")
    return EXTRACTED_CORE


# A skipped test is a check that did not run, so make test counts it as a failure.
@pytest.hookimpl(trylast=True)
def pytest_sessionfinish(session, exitstatus):
    if not session.config.getoption("--fail-on-skip"):
        return
    reporter = session.config.pluginmanager.get_plugin("terminalreporter")
    skipped = len(reporter.stats.get("skipped", [])) if reporter else 0
    if skipped and exitstatus == pytest.ExitCode.OK:
        reporter.write_line(f"conftest: {skipped} skipped, and --fail-on-skip allows none", red=True)
        session.exitstatus = pytest.ExitCode.TESTS_FAILED

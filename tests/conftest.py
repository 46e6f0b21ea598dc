"""Shared test fixtures"""

from pathlib import Path

import pytest

EXTRACTED_CORE = Path(__file__).parent.parent / "build" / "extracted" / "dac_core_merged.spice"


def pytest_configure(config):
    config.addinivalue_line(
        "markers", "extracted: needs the extracted dac_core of make extract (run by make pytest-extracted)")


@pytest.fixture
def extracted_core():
    """Path of the merged extraction of dac_core, which must exist."""
    if not EXTRACTED_CORE.exists():
        pytest.fail(f"{EXTRACTED_CORE} is missing; run make layout extract before the extracted tests")
    return EXTRACTED_CORE


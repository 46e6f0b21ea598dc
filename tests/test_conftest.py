"""Tests of the shared test options"""

from pathlib import Path

pytest_plugins = ["pytester"]

CONFTEST = Path(__file__).parent / "conftest.py"

SKIPPED = "import pytest\n\ndef test_skipped():\n    pytest.skip('no input')\n"


def run(pytester, test, *options):
    print(f"conftest: running a copy of the shared conftest with {' '.join(options) or 'no options'}")
    pytester.makeconftest(CONFTEST.read_text())
    pytester.makepyfile(test)
    return pytester.runpytest(*options)


def test_a_skip_fails_the_run(pytester):
    result = run(pytester, SKIPPED, "--fail-on-skip")
    result.assert_outcomes(skipped=1)
    assert result.ret == 1
    result.stdout.fnmatch_lines(["*1 skipped, and --fail-on-skip allows none*"])


def test_a_skip_passes_without_the_option(pytester):
    assert run(pytester, SKIPPED).ret == 0


def test_a_clean_run_passes_with_the_option(pytester):
    result = run(pytester, "def test_passes():\n    assert True\n", "--fail-on-skip")
    result.assert_outcomes(passed=1)
    assert result.ret == 0


def test_a_missing_extraction_fails_and_does_not_skip(pytester):
    # The copy's folder holds no build, so the fixture finds no extraction
    test = ("import pytest\n\n@pytest.mark.extracted\n"
            "def test_core(extracted_core):\n    assert extracted_core.exists()\n")
    result = run(pytester, test, "--fail-on-skip", "-m", "extracted")
    result.assert_outcomes(errors=1)
    assert result.ret == 1
    result.stdout.fnmatch_lines(["*dac_core_merged.spice is missing; run make layout extract*"])


def test_the_extracted_marker_is_registered(pytester):
    test = "import pytest\n\n@pytest.mark.extracted\ndef test_marked():\n    pass\n"
    result = run(pytester, test, "--strict-markers", "-m", "extracted")
    result.assert_outcomes(passed=1)

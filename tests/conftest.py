"""Shared fixtures of the measurement tests."""

import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run_case(deck, folder, network=None):
    """Run a deck of tests/cases in a folder and return that folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    environment = dict(os.environ, ROOT=ROOT)
    if network:
        environment["CASE_NETWORK"] = os.path.join(CASES, network)
    result = subprocess.run(
        ["ngspice", "-b", os.path.join(CASES, deck)],
        cwd=folder, env=environment, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower():
        pytest.fail(f"ngspice failed on {deck}:\n{log}")
    return str(folder)


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck of tests/cases in a fresh folder and return that folder."""

    def run(deck, network=None):
        return run_case(deck, tmp_path, network)

    return run

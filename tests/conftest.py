"""Fixtures of the crave tests"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def built():
    """Build the cell netlist and the benches once a session"""
    for tool in ("make", "xschem", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found on PATH, the tests cannot run without it")
    print("\nbuilding: make netlists benches", flush=True)
    done = subprocess.run(["make", "-C", str(ROOT), "netlists", "benches"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"make netlists benches failed:\n{done.stdout}{done.stderr}")
    return ROOT


@pytest.fixture
def report(capsys):
    """Print progress past pytest's capture"""
    def say(text):
        with capsys.disabled():
            print(f"\n  {text}", end="", flush=True)
    return say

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


@pytest.fixture(scope="session")
def device_sweeps(built, tmp_path_factory, pytestconfig):
    """Sweep the cell's devices once a session at each corner asked for, at 0.4 V"""
    from crave import device, sizing

    devices = sizing.read_devices(built / "build/netlist/crave8t.spice")
    folder = tmp_path_factory.mktemp("device")
    found = {}

    def sweep(corner, temp):
        if (corner, temp) not in found:
            with pytestconfig.pluginmanager.getplugin("capturemanager").global_and_fixture_disabled():
                print(f"\n  sweeping {len(devices)} devices at {corner}, {temp} C in one ngspice run", end="", flush=True)
            found[corner, temp] = device.measure(devices, corner, temp, (0.4,), folder=folder)[0.4]
        return found[corner, temp]
    return sweep

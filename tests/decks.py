"""Deck edits and waveforms shared by the bench tests"""

import subprocess

import numpy as np
import pytest


def sed(root, case, path):
    """Return a file's text edited by a sed case of tests/cases"""
    done = subprocess.run(["sed", "-f", str(root / "tests/cases" / case), str(path)],
                          capture_output=True, text=True, check=True)
    return done.stdout


def with_lines(text, extra):
    """Return a deck's text with lines added after its title"""
    lines = text.splitlines()
    return "\n".join(lines[:1] + extra + lines[1:]) + "\n"


def crossing(time, signal, level, falling):
    """Return the first time a sampled signal crosses a level, by linear interpolation"""
    above = signal > level
    steps = np.flatnonzero(above[:-1] & ~above[1:]) if falling else np.flatnonzero(~above[:-1] & above[1:])
    if not steps.size:
        return None
    first = steps[0]
    share = (level - signal[first]) / (signal[first + 1] - signal[first])
    return time[first] + share * (time[first + 1] - time[first])


def waveform(path):
    """Read a wrdata file written with a single scale and vector names"""
    if not path.is_file():
        pytest.fail(f"waveform {path} not written")
    names = path.read_text().splitlines()[0].split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 10:
        pytest.fail(f"waveform {path} holds {data.shape} values for the columns {names}")
    return dict(zip(names, data.T))

"""Retention voltage against sleep bitline level"""

import sys
from pathlib import Path

import numpy as np

from crave import snm, spice

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "build/netlist/crave8t.spice"
CORNERS = [("tt", 27), ("ss", -40), ("ff", 85), ("sf", -40), ("sf", 85), ("fs", -40), ("fs", 85)]
STEP = 0.001
OPEN = 0.5e-3

DECK = """* crave8t butterfly with both sides forced
vdd vdd 0 {vdd}
vbl bl 0 {vbl}
vin in 0 0
xforward 0 bl bl 0 vdd vdd 0 crave8t
xbackward 0 bl bl 0 vdd vdd 0 crave8t
rforward in xforward.q 1m
rbackward in xbackward.qb 1m
.control
dc vin 0 {vdd} {step}
wrdata butterfly.txt v(xforward.qb) v(xbackward.q)
.endc
.end
"""


def margin(corner, temp, vdd, vbl):
    """Run the butterfly at one supply and bitline level"""
    deck = DECK.format(vdd=vdd, vbl=vbl, step=STEP)
    result = spice.run(deck, corner=corner, temp=temp, cells=[CELL])
    data = np.loadtxt(result.folder / "butterfly.txt")
    return snm.lobes((data[:, 0], data[:, 1]), (data[:, 0], data[:, 3])).snm


def retention(corner, temp, low_bitlines):
    """Bisect the supply at which the smaller lobe closes"""
    low, high = 0.02, 0.45
    for _ in range(10):
        middle = (low + high) / 2
        vbl = 0.0 if low_bitlines else middle
        if margin(corner, temp, middle, vbl) > OPEN:
            high = middle
        else:
            low = middle
    return high


def main():
    print("corner  temp  DRV, bitlines at VDD  DRV, bitlines at VSS  shift")
    for corner, temp in CORNERS:
        high = retention(corner, temp, False) * 1e3
        low = retention(corner, temp, True) * 1e3
        print(f"{corner:6s} {temp:5d}  {high:17.1f} mV  {low:17.1f} mV  {low - high:+5.1f} mV", flush=True)


if __name__ == "__main__":
    sys.exit(main())

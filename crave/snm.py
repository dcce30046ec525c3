"""Seevinck SNM extraction"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

SCALE = np.sqrt(0.5)
GRID = 2e-5
POINTS = 10
RISE = 1e-4


class SnmError(ValueError):
    """A butterfly that gives no trustworthy SNM"""


@dataclass
class Lobes:
    """Signed SNM of each lobe in volts, negative where the lobe is closed"""

    high: float
    low: float

    @property
    def snm(self):
        return min(self.high, self.low)


def read_vtc(path):
    """Read a swept VTC written by wrdata as input and output columns"""
    path = Path(path)
    if not path.is_file():
        raise SnmError(f"VTC file {path} not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SnmError(f"{path}:{number}: cannot read {line.strip()!r}") from None
    if not rows:
        raise SnmError(f"VTC file {path} is empty")
    if len({len(row) for row in rows}) != 1 or len(rows[0]) < 2:
        raise SnmError(f"VTC file {path} has rows of unequal length or a single column")
    data = np.array(rows)
    return vtc(data[:, 0], data[:, 1], str(path))


def vtc(sweep, output, name="VTC"):
    """Check one swept VTC and return it as arrays"""
    sweep = np.asarray(sweep, dtype=float)
    output = np.asarray(output, dtype=float)
    if sweep.shape != output.shape or sweep.ndim != 1:
        raise SnmError(f"{name}: input and output differ in shape")
    if len(sweep) < POINTS:
        raise SnmError(f"{name}: {len(sweep)} points, at least {POINTS} needed")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(output))):
        raise SnmError(f"{name}: holds a value that is not a finite number")
    if np.any(np.diff(sweep) <= 0):
        raise SnmError(f"{name}: the swept input does not rise at every step")
    rise = np.max(np.diff(output))
    if rise > RISE:
        raise SnmError(f"{name}: not monotonic, the output rises by {rise * 1e3:.3f} mV in one step")
    return sweep, output


def rotate(x, y):
    """Turn points of the Q-QB plane into u along (1, -1) and v along (1, 1)"""
    return (x - y) * SCALE, (x + y) * SCALE


def lobes(forward, backward):
    """Return both lobes of a butterfly

    forward holds Q swept and QB recorded, backward holds QB swept and Q recorded.
    """
    u, gap, split = diagonals(forward, backward)
    low, _ = lobe(gap[u < split][::-1])
    high, _ = lobe(-gap[u >= split])
    return Lobes(high=high * SCALE, low=low * SCALE)


def squares(forward, backward):
    """Return the largest square of each lobe as (lower-left Q, lower-left QB, side)

    A closed lobe has no square and gives None.
    """
    u, gap, split = diagonals(forward, backward)
    found = {}
    for name, part, sense in (("low", u < split, 1), ("high", u >= split, -1)):
        ordered = np.nonzero(part)[0]
        if sense > 0:
            ordered = ordered[::-1]
        size, index = lobe(sense * gap[ordered])
        if size <= 0:
            found[name] = None
            continue

        # Turn the diagonal at this u back into the Q-QB plane
        at = ordered[index]
        lower = np.interp(u[at], *upper_and_lower(forward, backward, sense))
        x0 = (lower + u[at]) * SCALE
        y0 = (lower - u[at]) * SCALE
        found[name] = (x0, y0, size * SCALE)
    return found


def upper_and_lower(forward, backward, sense):
    """Return the rotated curve that bounds a lobe from below, as (u, v)"""
    q, qb_of_q = vtc(*forward, name="forward VTC")
    qb, q_of_qb = vtc(*backward, name="backward VTC")
    if sense > 0:
        u, v = rotate(q_of_qb, qb)
        return u[::-1], v[::-1]
    return rotate(q, qb_of_q)


def diagonals(forward, backward):
    """Return the rotated axis, the gap between the curves along it, and the split"""
    q, qb_of_q = vtc(*forward, name="forward VTC")
    qb, q_of_qb = vtc(*backward, name="backward VTC")

    # Rotate both curves by 45 degrees
    u_forward, v_forward = rotate(q, qb_of_q)
    u_backward, v_backward = rotate(q_of_qb, qb)
    u_backward, v_backward = u_backward[::-1], v_backward[::-1]

    # Interpolate both onto one u axis
    start = max(u_forward[0], u_backward[0])
    stop = min(u_forward[-1], u_backward[-1])
    if stop - start < POINTS * GRID:
        raise SnmError("the two VTCs share no range of the rotated axis")
    u = np.arange(start, stop, GRID)
    gap = np.interp(u, u_forward, v_forward) - np.interp(u, u_backward, v_backward)

    # Split at the metastable crossing
    return u, gap, middle_crossing(u, gap)


def middle_crossing(u, gap):
    """Return the middle zero of the gap where there are three, else zero"""
    signs = np.sign(gap)
    changes = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    if len(changes) < 3:
        return 0.0
    index = changes[len(changes) // 2]
    return u[index] - gap[index] * (u[index + 1] - u[index]) / (gap[index + 1] - gap[index])


def lobe(gap):
    """Return the largest diagonal of one lobe and its index, ordered from the split outwards

    Drop the outer tail first, where the curves run together towards a rail, because
    it climbs to zero from below and would mask a closed lobe as an empty one.
    """
    if len(gap) == 0:
        raise SnmError("a lobe lies wholly outside the shared range of the VTCs")
    end = len(gap) - 1
    while end > 0 and gap[end - 1] < gap[end]:
        end -= 1
    index = int(np.argmax(gap[: end + 1]))
    return float(gap[index]), index


def butterfly(forward_file, backward_file):
    """Return the lobes of a butterfly from two wrdata files"""
    return lobes(read_vtc(forward_file), read_vtc(backward_file))

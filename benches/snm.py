# ------------------------------------------------------------------
# snm.py: hold margin from the bitcell butterfly curves
# ------------------------------------------------------------------
"""Largest square inside the smaller lobe of a butterfly plot.

Each curve is turned by 45 degrees, so that a square's diagonal between
the two curves becomes a vertical distance at one abscissa. The side is
that distance over root two, and the margin is the smaller lobe's best.
A cell that holds only one state has no lobes to speak of, so its loop is
checked for a metastable point first.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np


class ButterflyError(ValueError):
    pass


def rotated(x, y):
    """Curve points (x, y) as (u, w), with u along the anti-diagonal."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    u = (x - y) / math.sqrt(2)
    w = (x + y) / math.sqrt(2)
    order = np.argsort(u)
    return u[order], w[order]


def bistable(q_forced, qb_answer, qb_forced, q_answer, points=4001):
    """Whether the loop Q to QB to Q has a point where it regenerates.

    Between its two stable points a bistable latch has a metastable one,
    where the loop's return rises through the line Q = Q.
    """
    order_q, order_qb = np.argsort(q_forced), np.argsort(qb_forced)
    q = np.linspace(q_forced.min(), q_forced.max(), points)
    qb = np.interp(q, q_forced[order_q], qb_answer[order_q])
    back = np.interp(qb, qb_forced[order_qb], q_answer[order_qb])
    excess = back - q
    return bool(np.any((excess[:-1] < 0) & (excess[1:] > 0)))


def hold_margin(q_forced, qb_answer, qb_forced, q_answer, points=4001):
    """Side in volts of the largest square in the smaller lobe.

    The first curve is QB against a forced Q, the second Q against a
    forced QB, both drawn in the (Q, QB) plane. A cell that is not
    bistable has a margin of zero.
    """
    curves = [np.asarray(part, float) for part in (q_forced, qb_answer, qb_forced, q_answer)]
    if len({len(part) for part in curves}) != 1 or len(curves[0]) < 3:
        raise ButterflyError("the four columns must have one length of at least 3 points")
    if not all(np.all(np.isfinite(part)) for part in curves):
        raise ButterflyError("a curve holds a value that is not a number")

    if not bistable(*curves):
        return 0.0

    u1, w1 = rotated(curves[0], curves[1])
    u2, w2 = rotated(curves[3], curves[2])
    low, high = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if not low < high:
        raise ButterflyError("the two curves do not overlap")

    grid = np.linspace(low, high, points)
    gap = np.interp(grid, u1, w1) - np.interp(grid, u2, w2)
    return min(gap.max(), (-gap).max()) / math.sqrt(2)


def read_butterfly(path):
    """The four curves of an ngspice wrdata file with four vectors."""
    path = Path(path)
    if not path.is_file():
        raise ButterflyError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise ButterflyError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != 8:
            raise ButterflyError(f"{path}:{number}: {len(values)} columns, where wrdata of four vectors gives 8")
        rows.append(values)
    if not rows:
        raise ButterflyError(f"{path} is empty")
    table = np.array(rows)
    return table[:, 1], table[:, 3], table[:, 5], table[:, 7]


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else folder / "butterfly.txt"
    try:
        margin = hold_margin(*read_butterfly(path))
    except ButterflyError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1
    print(f"snm_mv = {margin * 1000:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

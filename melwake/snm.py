"""Read static noise margin from the two halves of a bitcell butterfly."""

import os
import sys

import numpy as np

FORWARD_FILE = "rsnm_forward.txt"
REVERSE_FILE = "rsnm_reverse.txt"


class ButterflyError(Exception):
    pass


def load_curve(path):
    """Return (vin, vout) from a two-column wrdata file."""
    if not os.path.isfile(path):
        raise ButterflyError(f"missing butterfly file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ButterflyError(f"unreadable butterfly file {path}: {error}") from error
    if data.shape[0] < 10 or data.shape[1] != 2:
        raise ButterflyError(
            f"butterfly file {path} has shape {data.shape}, expected at least 10 rows of 2 columns"
        )
    if not np.all(np.isfinite(data)):
        raise ButterflyError(f"butterfly file {path} holds values that are not finite")
    vin, vout = data[:, 0], data[:, 1]
    if not np.all(np.diff(vin) > 0):
        raise ButterflyError(f"butterfly file {path} has a sweep column that does not rise")
    return vin, vout


def _rotate(x, y):
    # u across the diagonal x = y, v along it
    u = (y - x) / np.sqrt(2.0)
    v = (x + y) / np.sqrt(2.0)
    order = np.argsort(u)
    return u[order], v[order]


def lobe_sides(q_in, qb_out, qb_in, q_out):
    """Sides of the largest squares in the two lobes, (q low lobe, q high lobe).

    The forward curve is qb as a function of q, the reverse curve q as a function of qb,
    both drawn in the (q, qb) plane. A lobe that does not exist has side 0.
    """
    u_forward, v_forward = _rotate(np.asarray(q_in, float), np.asarray(qb_out, float))
    u_reverse, v_reverse = _rotate(np.asarray(q_out, float), np.asarray(qb_in, float))

    low = max(u_forward[0], u_reverse[0])
    high = min(u_forward[-1], u_reverse[-1])
    if not high > low:
        raise ButterflyError("the two butterfly curves do not overlap")

    # both curves are piecewise linear, so their distance peaks at a vertex of one of them
    grid = np.union1d(u_forward, u_reverse)
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, u_forward, v_forward) - np.interp(grid, u_reverse, v_reverse)

    # the metastable point is where the gap turns from negative to positive; a rail-side
    # sliver can add a spurious turn, so keep the split that leaves both lobes largest
    rising = np.nonzero((gap[:-1] < 0) & (gap[1:] >= 0))[0] + 1
    q_low_lobe, q_high_lobe = 0.0, 0.0
    for split in rising:
        high_side = max(0.0, float(np.max(-gap[:split])))
        low_side = max(0.0, float(np.max(gap[split:])))
        if min(low_side, high_side) > min(q_low_lobe, q_high_lobe):
            q_low_lobe, q_high_lobe = low_side, high_side
    return q_low_lobe / np.sqrt(2.0), q_high_lobe / np.sqrt(2.0)


def read_snm(q_in, qb_out, qb_in, q_out):
    """Seevinck noise margin in volts: the side of the square in the smaller lobe."""
    return min(lobe_sides(q_in, qb_out, qb_in, q_out))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        q_in, qb_out = load_curve(os.path.join(folder, FORWARD_FILE))
        qb_in, q_out = load_curve(os.path.join(folder, REVERSE_FILE))
        snm = read_snm(q_in, qb_out, qb_in, q_out)
    except ButterflyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"rsnm_mv = {snm * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

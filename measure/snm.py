import os
import sys

import numpy as np

from columns import load_columns

Q = "v(xdut.q)"
QB = "v(xdut.qb)"
SUPPLY = "v(vdd)"


def load_sweep(path, forced, driven):
    columns = load_columns(path, [forced, driven, SUPPLY])
    sweep = columns[forced]
    supply = np.median(columns[SUPPLY])
    if np.any(np.diff(sweep) <= 0):
        raise ValueError(f"{path}: {forced} does not rise steadily")
    if sweep[0] > 0.01 * supply or sweep[-1] < 0.99 * supply:
        raise ValueError(f"{path}: {forced} does not sweep from 0 to {supply:g} V")
    return np.column_stack([sweep, columns[driven]])


def extend(curve, span):
    # Flat ends past the rails keep a stable point inside the overlap of both curves.
    start = [curve[0, 0] - span, curve[0, 1]]
    end = [curve[-1, 0] + span, curve[-1, 1]]
    return np.vstack([start, curve, end])


def along_diagonals(q, qb):
    offset = qb - q
    order = np.argsort(offset)
    if np.any(np.diff(offset[order]) <= 0):
        raise ValueError("a transfer curve is not monotonic")
    return offset[order], q[order]


def read_snm(q_of_qb, qb_of_q):
    """Smaller lobe of the butterfly in mV; each curve is an array of (input, output) rows in volts."""
    q_of_qb = np.asarray(q_of_qb, dtype=float)
    qb_of_q = np.asarray(qb_of_q, dtype=float)
    span = max(np.ptp(q_of_qb), np.ptp(qb_of_q))

    # Along each line qb = q + offset, the square between the curves has the side of their q distance.
    qb_of_q = extend(qb_of_q, span)
    q_of_qb = extend(q_of_qb, span)
    offset_a, q_a = along_diagonals(qb_of_q[:, 0], qb_of_q[:, 1])
    offset_b, q_b = along_diagonals(q_of_qb[:, 1], q_of_qb[:, 0])
    low = max(offset_a[0], offset_b[0])
    high = min(offset_a[-1], offset_b[-1])
    offsets = np.union1d(offset_a, offset_b)
    offsets = offsets[(offsets >= low) & (offsets <= high)]
    distance = np.interp(offsets, offset_b, q_b) - np.interp(offsets, offset_a, q_a)

    # a lobe lies between two crossings, so runs that reach either end are open
    lobes = {1: 0.0, -1: 0.0}
    sign = np.sign(distance)
    start = 0
    for index in range(1, len(sign) + 1):
        if index == len(sign) or sign[index] != sign[start]:
            if sign[start] != 0 and start > 0 and index < len(sign):
                largest = np.max(np.abs(distance[start:index]))
                lobes[sign[start]] = max(lobes[sign[start]], largest)
            start = index
    if min(lobes.values()) == 0:
        raise ValueError("the butterfly has fewer than two lobes")
    return 1000 * min(lobes.values())


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        qb_of_q = load_sweep(os.path.join(folder, "snm_q_forced.txt"), Q, QB)
        q_of_qb = load_sweep(os.path.join(folder, "snm_qb_forced.txt"), QB, Q)
        margin = read_snm(q_of_qb, qb_of_q)
    except (OSError, ValueError) as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"read_snm_mv = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

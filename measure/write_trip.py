import os
import sys

import numpy as np

from columns import load_columns

BL = "v(bl)"
Q = "v(xdut.q)"
QB = "v(xdut.qb)"


def trip_voltage(bl, q, qb):
    """Bitline voltage in mV at which q first falls through qb."""
    bl = np.asarray(bl, dtype=float)
    held = np.asarray(q, dtype=float) - np.asarray(qb, dtype=float)
    if held[0] <= 0:
        raise ValueError("the cell does not start with q high")
    flipped = np.flatnonzero(held <= 0)
    if flipped.size == 0:
        raise ValueError("the cell never flips")
    after = flipped[0]
    before = after - 1
    fraction = held[before] / (held[before] - held[after])
    return 1000 * (bl[before] + fraction * (bl[after] - bl[before]))


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "write_trip.txt")
    try:
        columns = load_columns(path, [BL, Q, QB])
        trip = trip_voltage(columns[BL], columns[Q], columns[QB])
    except (OSError, ValueError) as error:
        print(f"write_trip: {error}", file=sys.stderr)
        return 1
    print(f"trip_mv = {trip:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

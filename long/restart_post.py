#!/usr/bin/env python3
"""Samples after a clock restart until the held error is steady (the restart bench's post script).

Reads $SIGNOFF_DIR/restart_holds.txt, which long/restart.sp writes: a line a hold, with its
index, held error (output minus input, differential, volts) and output common mode (volts),
for the last hold before the stop (index 0) and the holds after the restart (1, 2, ...).
The steady error is the mean of the last ten holds; a hold is valid when it lies within half
an LSB of it. samples_to_valid is the number of holds a converter must discard: the last
hold outside that band (0 when none is).
"""

import os
import sys
from pathlib import Path

import numpy as np

HOLDS_FILE = "restart_holds.txt"
LSB = 1.2 / 1024          # V: +-0.6 V differential full scale, 10 bits
BAND = 0.5 * LSB          # valid within half an LSB of the steady error
STEADY_HOLDS = 10         # the last ten holds give the steady error
STEADY_SPREAD = 0.05 * LSB  # and must agree within a twentieth of an LSB


class RestartError(ValueError):
    """Errors that give no figure."""


def read_holds(path):
    """Held errors and output common modes by hold index, 0 (before the stop) first."""
    path = Path(path)
    if not path.is_file():
        raise RestartError(f"{path}: no held errors")
    rows = [line.split() for line in path.read_text().splitlines() if line.split()]
    index = [int(round(float(row[0]))) for row in rows]
    if index != list(range(len(rows))):
        raise RestartError(f"{path}: holds not numbered 0, 1, 2, ...")
    if any(len(row) != 3 for row in rows):
        raise RestartError(f"{path}: a line without index, error and common mode")
    values = np.array([[float(row[1]), float(row[2])] for row in rows])
    if not np.all(np.isfinite(values)):
        raise RestartError(f"{path}: a value is not a finite number")
    if len(rows) < STEADY_HOLDS + 2:
        raise RestartError(f"{path}: {len(rows) - 1} holds after the restart, too few for a steady value")
    return values[:, 0], values[:, 1]


def samples_to_valid(after, steady, band=BAND):
    """Number of leading holds to discard: the last one outside the band around steady."""
    outside = np.flatnonzero(np.abs(after - steady) >= band)
    return int(outside[-1]) + 1 if outside.size else 0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        errors, common = read_holds(folder / HOLDS_FILE)
        before, after = errors[0], errors[1:]
        tail = after[-STEADY_HOLDS:]
        if np.ptp(tail) > STEADY_SPREAD:
            raise RestartError(f"the last {STEADY_HOLDS} holds spread over {np.ptp(tail) * 1e6:.1f} uV: not steady yet")
    except RestartError as error:
        print(f"restart_post: {error}; no figure", file=sys.stderr)
        return 1
    steady = float(np.mean(tail))
    print(f"held error before the stop: {before * 1e6:+.2f} uV; steady after the restart: {steady * 1e6:+.2f} uV")
    print("hold  held error (uV)  from steady (uV)  from steady (LSB)  output CM (V)")
    for number, (value, cm) in enumerate(zip(after, common[1:]), start=1):
        print(f"{number:4d}  {value * 1e6:+15.2f}  {(value - steady) * 1e6:+16.2f}  {(value - steady) / LSB:+17.4f}"
              f"  {cm:13.5f}")
    print(f"prestop_err_mv = {before * 1e3:.5f}")
    print(f"steady_err_mv = {steady * 1e3:.5f}")
    print(f"first_err_mv = {after[0] * 1e3:.5f}")
    print(f"first_dev_mv = {(after[0] - steady) * 1e3:.4f}")
    print(f"worst_dev_lsb = {np.max(np.abs(after - steady)) / LSB:.3f}")
    print(f"samples_to_valid = {samples_to_valid(after, steady)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Least-squares split of held output against input into offset, gain error and residual."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LEVELS = 17
PAIRS_FILE = "dc_pairs.txt"

# two levels closer than this are one level sampled twice
SAME_LEVEL_V = 1e-6


class FitError(ValueError):
    """Input that the fit refuses."""


@dataclass
class Split:
    offset: float          # input-referred: held = slope * (input + offset) + residual
    slope: float
    gain_error_pct: float  # signed, 100 (slope - 1)
    residual: np.ndarray   # at each level, in volts
    worst: float           # largest |residual|, in volts


def split(levels, held):
    """Fit held = a + b input by least squares, as a converter calibration would."""
    x = np.asarray(levels, dtype=float)
    y = np.asarray(held, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise FitError(f"{x.size} levels against {y.size} held outputs")
    if x.size < 3:
        raise FitError(f"{x.size} levels: a line and its residual need at least 3")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("a level or a held output is not a finite number")
    spacing = np.diff(np.sort(x))
    if np.min(spacing) < SAME_LEVEL_V:
        k = int(np.argmin(spacing))
        raise FitError(f"repeated level near {np.sort(x)[k]:.6g} V")

    # b = S_xy / S_xx, a = mean(y) - b mean(x)
    dx = x - x.mean()
    dy = y - y.mean()
    slope = np.sum(dx * dy) / np.sum(dx * dx)
    intercept = y.mean() - slope * x.mean()
    if not slope > 0:
        raise FitError(f"gain of the wrong sign (slope {slope:.6g})")

    residual = y - (intercept + slope * x)
    return Split(offset=intercept / slope,
                 slope=slope,
                 gain_error_pct=100 * (slope - 1),
                 residual=residual,
                 worst=float(np.max(np.abs(residual))))


def read_pairs(path, count=LEVELS):
    """Input and held output, one pair a line, as the dc bench writes them."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no pairs file (the bench wrote none)")
    levels, held = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue  # blank, or a comment line (a generated file's header)
        if len(fields) != 2:
            raise FitError(f"{path}:{number}: expected two numbers, got {line.strip()!r}")
        try:
            pair = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in pair):
            raise FitError(f"{path}:{number}: not a finite number in {line.strip()!r}")
        levels.append(pair[0])
        held.append(pair[1])
    if len(levels) != count:
        raise FitError(f"{path}: {len(levels)} levels, expected {count}")
    return levels, held


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pairs", nargs="?",
                        help=f"pairs file (default: $SIGNOFF_DIR/{PAIRS_FILE})")
    parser.add_argument("--levels", type=int, default=LEVELS)
    args = parser.parse_args(argv)

    path = args.pairs
    if path is None:
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            print("fit: no pairs file named and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = Path(run_dir) / PAIRS_FILE

    try:
        levels, held = read_pairs(path, args.levels)
        fit = split(levels, held)
    except FitError as error:
        print(f"fit: {error}; no figure", file=sys.stderr)
        return 1

    for level, output, residual in zip(levels, held, fit.residual):
        print(f"level {level:+.6f} V: held error {1e6 * (output - level):+9.2f} uV,"
              f" residual {1e6 * residual:+8.2f} uV")
    print(f"slope = {fit.slope:.9f}")
    print(f"residual_uv = {1e6 * fit.worst:.4g}")
    print(f"gain_error_pct = {abs(fit.gain_error_pct):.4g}")
    print(f"offset_mv = {1e3 * fit.offset:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

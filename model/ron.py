#!/usr/bin/env python3
"""Switch on-resistance figures from the ron bench's tables (benches/ron.sp)."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402

AC_FILE = "ron_ac.txt"
BAND = (0.6, 1.2)       # V a side, the rows' range
S2_AT = 0.9             # S2 reported at VCM as well as at its worst
LEVEL_MATCH = 1e-6


def s1_figures(level, ron):
    """Mean, highest and peak-to-edge spread of Ron over the band."""
    inside = (level >= BAND[0] - LEVEL_MATCH) & (level <= BAND[1] + LEVEL_MATCH)
    if not np.any(np.abs(level - BAND[0]) < LEVEL_MATCH) or not np.any(np.abs(level - BAND[1]) < LEVEL_MATCH):
        raise measure.MeasureError(f"track table: no level at {BAND[0]} or {BAND[1]} V")
    band = ron[inside]
    return {"ron_points": int(band.size),
            "ron_mean_ohm": float(np.mean(band)),
            "ron_max_ohm": float(np.max(band)),
            "ron_var_ohm": float(np.max(band) - np.min(band))}


def ac_figures(path):
    """S2 at VCM and at its worst over the band, S4 at VCM, from the AC table."""
    level, columns = measure.read_table(path, ["ron_s2", "ron_s4"], least_rows=3)
    s2, s4 = columns["ron_s2"], columns["ron_s4"]
    at = np.nonzero(np.abs(level - S2_AT) < LEVEL_MATCH)[0]
    if at.size != 1:
        raise measure.MeasureError(f"{path}: no level at {S2_AT} V")
    if np.any(s2 <= 0) or np.any(s4 <= 0):
        raise measure.MeasureError(f"{path}: an on-resistance is not positive")
    return level, s2, {"ron_s2_ohm": float(s2[at[0]]),
                       "ron_s2_max_ohm": float(np.max(s2)),
                       "ron_s4_ohm": float(s4[at[0]])}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ron: no run folder named and SIGNOFF_DIR is not set; no figure", file=sys.stderr)
        return 2
    folder = Path(folder)

    try:
        level, ron, c_track, c_s = measure.track_sweep(folder / measure.TRACK_FILE)
        s1 = s1_figures(level, ron)
        s2_level, s2, others = ac_figures(folder / AC_FILE)
    except measure.MeasureError as error:
        print(f"ron: {error}; no figure", file=sys.stderr)
        return 1

    print("input switch in track, a side (S1 with Msw beside it):")
    for row in zip(level, ron, c_track, c_s):
        print("  level {:.3f} V: Ron {:8.2f} Ohm, C_track {:8.2f} fF, Cs {:8.2f} fF".format(
            row[0], row[1], 1e15 * row[2], 1e15 * row[3]))
    print("S2 in hold:")
    for row in zip(s2_level, s2):
        print("  level {:.3f} V: Ron {:8.1f} Ohm".format(*row))
    for name, value in {**s1, **others}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

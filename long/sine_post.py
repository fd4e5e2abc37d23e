#!/usr/bin/env python3
"""SNDR and harmonics of the held samples that long/sine.sp wrote (the sine bench's post script).

Reads $SIGNOFF_DIR/sine_held.txt (input at the sampling instant, then the held output, a
line a sample) and sine_tone.txt (the record's samples and cycles), and prints the figures
of model/spectrum.py for the held output. The transistor transient has no device noise, so
the SNDR is distortion and settling only.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spectrum  # noqa: E402  (model/spectrum.py)

HELD_FILE = "sine_held.txt"
TONE_FILE = "sine_tone.txt"


def read_columns(path):
    """Rows of numbers, '#' lines skipped."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("#"):
            rows.append([float(field) for field in fields])
    return np.array(rows)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not (folder / HELD_FILE).is_file() or not (folder / TONE_FILE).is_file():
        print(f"sine_post: no {HELD_FILE} or {TONE_FILE} in {folder}; the deck wrote no samples", file=sys.stderr)
        return 1
    count, cycles = (int(round(value)) for value in read_columns(folder / TONE_FILE)[:, -1])
    try:
        held = spectrum.read_samples(folder / HELD_FILE, count)
        result = spectrum.analyse(held, cycles)
    except spectrum.SpectrumError as error:
        print(f"sine_post: {error}; no figure", file=sys.stderr)
        return 1

    # the input read at each hold's sampling edge: its tone, for the gain (the effective
    # sampling instant lags the edge by a few ns, so the pairs differ, not the amplitudes)
    sent_rms = float(np.sqrt(spectrum.bin_power(read_columns(folder / HELD_FILE)[:, 0])[cycles]))
    power = spectrum.bin_power(held)
    others = [index for index in range(1, power.size) if index != cycles]
    spur = max(others, key=lambda index: power[index])
    orders = {spectrum.folded_bin(order, cycles, count): order for order in range(9, 1, -1)}
    print(f"record: {count} samples, {cycles} cycles, tone {spectrum.tone_frequency(count, cycles):.4f} Hz")
    print(f"input at the sampling edges: {math.sqrt(2) * sent_rms * 1e3:.4f} mV peak")
    print(f"largest other bin: {spur}" + (f" (harmonic {orders[spur]})" if spur in orders else ""))
    print(f"sine_amplitude_mv = {math.sqrt(2) * result.signal_rms * 1e3:.4f}")
    print(f"sine_gain = {result.signal_rms / sent_rms:.7f}")
    print(f"sine_dc_uv = {np.mean(held) * 1e6:.2f}")
    for order, level in result.harmonics_dbc.items():
        print(f"sine_hd{order}_dbc = {level:.2f}")
    print(f"sine_thd_db = {result.thd_db:.2f}")
    print(f"sine_spur_dbc = {10 * math.log10(power[spur] / power[cycles]):.2f}")
    print(f"sine_nd_rms_uv = {result.noise_distortion_rms * 1e6:.3f}")
    print(f"sine_enob = {(result.sndr_db - 1.76) / 6.02:.2f}")
    print(f"sine_sndr_db = {result.sndr_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
